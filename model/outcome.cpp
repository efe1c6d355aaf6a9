// Outcomes of a training
#include "outcome.h"

#include <cmath>
#include <stdexcept>

namespace culvo {

namespace {

constexpr int kLanes = 16;
constexpr uint32_t kBusy = 1u << 0, kDone = 1u << 1, kFail = 1u << 2;
constexpr uint32_t kStatusDriven = 0x71F7;  // phase, flag, fail code, fail, done, busy
constexpr int kLaneCalibration = 2;

}  // namespace

std::string fail_name(int code) {
    switch (code) {
    case 1: return "strobe calibration";
    case 2: return "lane calibration";
    case 3: return "dead lane";
    case 4: return "no eye";
    case 5: return "word alignment";
    case 6: return "no read clock";
    case 7: return "strobe calibration time-out";
    case 8: return "lane calibration time-out";
    case 9: return "eye training time-out";
    case 10: return "alignment time-out";
    default: throw std::runtime_error("fail code " + std::to_string(code) + " is not one of the sequencer's");
    }
}

std::string lane_outcome(uint32_t status, uint32_t fail_lanes, int lane) {
    if (lane < 0 || lane >= kLanes)
        throw std::runtime_error("lane_outcome: lane " + std::to_string(lane) + " out of range");
    if (status & ~kStatusDriven)
        throw std::runtime_error("lane_outcome: STATUS has bits set that the registers never drive");
    if (fail_lanes >> kLanes)
        throw std::runtime_error("lane_outcome: FAIL_LANES has bits set above lane 15");
    const bool done = status & kDone, failed = status & kFail;
    if (done == failed)
        throw std::runtime_error(done ? "lane_outcome: STATUS says done and failed at once"
                                      : std::string("lane_outcome: training has not ended (") +
                                            (status & kBusy ? "busy" : "idle") + ")");

    const int code = static_cast<int>((status >> 4) & 0xF);
    if (done) {
        if (code != 0 || fail_lanes != 0)
            throw std::runtime_error("lane_outcome: a done training with a fail code or failed lanes");
        return "passed";
    }
    const std::string name = fail_name(code);
    const bool named = (fail_lanes >> lane) & 1u;
    if (code == kLaneCalibration && named)
        return "calibration fail";
    return "fail code " + std::to_string(code) + " (" + name + ")" + (named ? ", lane named in FAIL_LANES" : "");
}

FlagOnset flag_onset(const std::function<bool(double)> &flags, double clear, double flagged, int steps) {
    if (!std::isfinite(clear) || !std::isfinite(flagged) || clear == flagged)
        throw std::runtime_error("flag_onset: the clear and flagged distances must be finite and differ");
    if (steps < 1)
        throw std::runtime_error("flag_onset: at least one bisection step is needed");

    FlagOnset out;
    double low = clear, high = flagged;
    bool clear_seen = false, flag_seen = false;
    for (int k = 0; k < steps; ++k) {
        const double middle = 0.5 * (low + high);
        ++out.runs;
        if (flags(middle)) {
            high = middle;
            flag_seen = true;
        } else {
            low = middle;
            clear_seen = true;
        }
    }

    // the ends are taken on trust only while a step on their side confirms them
    if (!clear_seen) {
        ++out.runs;
        if (flags(clear))
            throw std::runtime_error("flag_onset: the flag is already set at the clear distance");
    }
    if (!flag_seen) {
        ++out.runs;
        if (!flags(flagged))
            throw std::runtime_error("flag_onset: the flag is not set at the flagged distance");
    }
    out.distance = high;
    out.resolution = std::fabs(flagged - clear) / std::ldexp(1.0, steps);
    return out;
}

}  // namespace culvo
