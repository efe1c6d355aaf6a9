// Eyes of the model
#include "eyes.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace culvo {

std::vector<Trace> lane_traces(DataPath &path, double t0, double t1, double step) {
    if (!(step > 0) || !(t1 > t0))
        throw std::runtime_error("lane_traces: empty window");
    std::vector<Trace> traces(path.lanes());
    const long points = static_cast<long>(std::floor((t1 - t0) / step + 0.5)) + 1;
    for (long k = 0; k < points; ++k) {
        double t = t0 + k * step;
        for (int lane = 0; lane < path.lanes(); ++lane) {
            traces[lane].time.push_back(t);
            traces[lane].value.push_back(path.slicer_input(lane, t));
        }
    }
    return traces;
}

double combined_width(const std::vector<Eye> &eyes, double ui) {
    if (eyes.empty())
        throw std::runtime_error("combined_width: no eyes");
    double left = eyes[0].left;
    double right = left + eyes[0].width_ui * ui;
    for (std::size_t k = 1; k < eyes.size(); ++k) {
        // the eye's left edge on the turn nearest the first eye's
        double l = eyes[k].left + std::round((eyes[0].left - eyes[k].left) / ui) * ui;
        left = std::max(left, l);
        right = std::min(right, l + eyes[k].width_ui * ui);
    }
    return std::max(0.0, right - left) / ui;
}

double width_at_1e12(double width, double jitter, double noise, double slope) {
    if (!(slope > 0))
        throw std::runtime_error("width_at_1e12: the slope at the crossing must be positive");
    double sigma = std::sqrt(jitter * jitter + (noise / slope) * (noise / slope));
    return std::max(0.0, width - 2 * kQ1e12 * sigma);
}

double crossing_slope(const Trace &trace, double threshold) {
    std::vector<double> times = crossings(trace, threshold, Edge::Any, trace.time.front(), trace.time.back());
    std::vector<double> slopes;
    for (double t : times) {
        double dt = trace.time[1] - trace.time[0];
        if (t - dt < trace.time.front() || t + dt > trace.time.back())
            continue;
        slopes.push_back(std::fabs(sample(trace, t + dt) - sample(trace, t - dt)) / (2 * dt));
    }
    if (slopes.empty())
        throw std::runtime_error("crossing_slope: the trace never crosses its threshold");
    std::nth_element(slopes.begin(), slopes.begin() + slopes.size() / 2, slopes.end());
    return slopes[slopes.size() / 2];
}

double balanced_level(const BlockFigures &f) {
    Response pad_up = normalised(f.pad_rise), pad_down = normalised(f.pad_fall);
    Response amp_up = normalised(f.slicer_rise), amp_down = normalised(f.slicer_fall);
    double pad_low = 0.5 * (f.pad_rise.values.front() + f.pad_fall.values.back());
    double pad_swing = 0.5 * (f.pad_rise.values.back() + f.pad_fall.values.front()) - pad_low;
    double amp_low = 0.5 * (f.slicer_rise.values.front() + f.slicer_fall.values.back());
    double amp_swing = 0.5 * (f.slicer_rise.values.back() + f.slicer_fall.values.front()) - amp_low;
    double share_run = (f.vref_run - pad_low) / pad_swing;

    // slicer crossing after the pad's crossing of the threshold, from the run at vref_run
    double amp_share = -amp_low / amp_swing;
    double after_rise = shape_crossing(amp_up, amp_share) - shape_crossing(pad_up, share_run);
    double after_fall = shape_crossing(amp_down, 1 - amp_share) - shape_crossing(pad_down, 1 - share_run);

    auto lateness = [&](double share) {
        return (shape_crossing(pad_up, share) + after_rise) - (shape_crossing(pad_down, 1 - share) + after_fall);
    };
    // an amplifier whose edges differ by more than the pad's edge never balances, and its centre
    // is taken at that end of the swing
    double low = 0.02, high = 0.98;
    if (lateness(low) > 0)
        return pad_low + pad_swing * low;
    if (lateness(high) < 0)
        return pad_low + pad_swing * high;
    for (int k = 0; k < 60; ++k) {
        double middle = 0.5 * (low + high);
        (lateness(middle) > 0 ? high : low) = middle;
    }
    return pad_low + pad_swing * 0.5 * (low + high);
}

double pad_crossing_level(const BlockFigures &f) {
    const Response up = normalised(f.pad_rise), down = normalised(f.pad_fall);
    const double low_level = 0.5 * (f.pad_rise.values.front() + f.pad_fall.values.back());
    const double swing = 0.5 * (f.pad_rise.values.back() + f.pad_fall.values.front()) - low_level;
    double low = 0.02, high = 0.98;
    for (int k = 0; k < 60; ++k) {
        double share = 0.5 * (low + high);
        (shape_crossing(up, share) > shape_crossing(down, 1 - share) ? high : low) = share;
    }
    return low_level + swing * 0.5 * (low + high);
}

AlignmentErrors best_alignment(const std::vector<int> &decisions, long first_edge, const std::function<int(long)> &bit,
                               int max_lag) {
    if (decisions.empty())
        throw std::runtime_error("best_alignment_errors: no decisions");
    if (max_lag < 0 || first_edge < 0)
        throw std::runtime_error("best_alignment_errors: the first edge and the lags must not be negative");
    AlignmentErrors best{-1, 0, 0};
    for (int lag = 0; lag <= max_lag; ++lag) {
        AlignmentErrors here{0, 0, 0};
        for (std::size_t k = 0; k < decisions.size(); ++k) {
            const long edge = first_edge + static_cast<long>(k);
            if (decisions[k] == bit(edge + lag))
                continue;
            ++here.errors;
            ++(edge % 2 == 0 ? here.rising : here.falling);
        }
        if (best.errors < 0 || here.errors < best.errors)
            best = here;
    }
    return best;
}

long best_alignment_errors(const std::vector<int> &decisions, long first_edge, const std::function<int(long)> &bit,
                           int max_lag) {
    return best_alignment(decisions, first_edge, bit, max_lag).errors;
}

std::vector<double> decision_instants(const BlockFigures &f, int code, bool rising, double memory_phase,
                                      double from, double to) {
    if (code < 0 || code >= static_cast<int>(f.decision_rise.size()) ||
        code >= static_cast<int>(f.decision_fall.size()))
        throw std::runtime_error("decision_instants: delay code " + std::to_string(code) + " has no decision delay");
    const double after = rising ? f.strobe_pad_rise + f.decision_rise[code] : f.strobe_pad_fall + f.decision_fall[code];
    std::vector<double> instants;
    for (long k = rising ? 0 : 1; memory_phase + k * kBitTime + after < to; k += 2) {
        const double t = memory_phase + k * kBitTime + after;
        if (t > from)
            instants.push_back(t);
    }
    if (instants.empty())
        throw std::runtime_error("decision_instants: no decision in the window");
    return instants;
}

Margins eye_margins(const Eye &eye, const BlockFigures &f, int code, double memory_phase, double from,
                    double to) {
    return worst(decision_margins(eye, decision_instants(f, code, true, memory_phase, from, to), kBitTime),
                 decision_margins(eye, decision_instants(f, code, false, memory_phase, from, to), kBitTime));
}

std::vector<ScanPoint> margin_scan(const BlockFigures &f, const std::vector<LaneSpread> &spread,
                                   const Impairments &impairments, int vref, const std::vector<int> &trims,
                                   int lane, long bits, double memory_phase, const BitSource &source) {
    // edges before the first kept one let the channel and the kickback settle
    constexpr long kFirstEdge = 40;
    constexpr int kMaxLag = 24;
    std::vector<ScanPoint> scan;
    for (int code = 0; code < kDelayCodes; ++code) {
        Impairments seeded = impairments;
        seeded.seed = impairments.seed + static_cast<unsigned>(code);
        DataPath path(f, spread, seeded, memory_phase, source);
        path.set_codes(vref, trims, 0);
        path.set_clock(memory_phase + f.strobe_pad_rise + f.decision_rise[code] - f.decision_delay_rise);

        std::vector<int> decisions;
        for (long k = 0; k < kFirstEdge + bits; ++k) {
            const bool rising = k % 2 == 0;
            const double decision = memory_phase + k * kBitTime +
                                    (rising ? f.strobe_pad_rise + f.decision_rise[code]
                                            : f.strobe_pad_fall + f.decision_fall[code]);
            const int bit = path.decide(lane, rising, decision);
            if (k >= kFirstEdge)
                decisions.push_back(bit);
        }
        ScanPoint point;
        point.code = code;
        point.decision = f.strobe_pad_rise + f.decision_rise[code];
        point.bits = bits;
        const AlignmentErrors found =
            best_alignment(decisions, kFirstEdge, [&](long n) { return source(lane, n); }, kMaxLag);
        point.errors = found.errors;
        point.errors_rising = found.rising;
        point.errors_falling = found.falling;
        scan.push_back(point);
    }
    return scan;
}

ScanMargins scan_margins(const std::vector<ScanPoint> &scan, int chosen) {
    auto at = std::find_if(scan.begin(), scan.end(), [&](const ScanPoint &p) { return p.code == chosen; });
    if (at == scan.end())
        throw std::runtime_error("scan_margins: code " + std::to_string(chosen) + " is not in the scan");
    if (at->errors != 0)
        throw std::runtime_error("scan_margins: the chosen code " + std::to_string(chosen) + " has errors");

    // On each side the eye's edge is taken midway between the nearest failing decision and the
    // passing decision next to it, whatever the code order, so a coarse scan step biases neither side.
    double early_fail = 0, late_fail = 0;
    bool early_found = false, late_found = false;
    for (const ScanPoint &p : scan) {
        if (p.errors == 0)
            continue;
        if (p.decision < at->decision && (!early_found || p.decision > early_fail)) {
            early_fail = p.decision;
            early_found = true;
        }
        if (p.decision > at->decision && (!late_found || p.decision < late_fail)) {
            late_fail = p.decision;
            late_found = true;
        }
    }
    double early_pass = at->decision, late_pass = at->decision;
    for (const ScanPoint &p : scan) {
        if (p.errors != 0)
            continue;
        if (early_found && p.decision > early_fail && p.decision < early_pass)
            early_pass = p.decision;
        if (late_found && p.decision < late_fail && p.decision > late_pass)
            late_pass = p.decision;
    }
    const double early = early_found ? at->decision - 0.5 * (early_fail + early_pass) : -1;
    const double late = late_found ? 0.5 * (late_fail + late_pass) - at->decision : -1;
    if (early < 0 || late < 0)
        throw std::runtime_error("scan_margins: no failing code on the " + std::string(early < 0 ? "early" : "late") +
                                 " side of the scan");
    return ScanMargins{early, late};
}

}  // namespace culvo
