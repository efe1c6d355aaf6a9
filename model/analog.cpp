// Analog model of sixteen data lanes
#include "analog.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace culvo {

namespace {

// spread of the lanes that are not built at transistor level
constexpr double kAmpOffsetSigma = 8e-3;
constexpr double kSlicerOffsetSigma = 5e-3;
constexpr double kSkewSigma = 5e-12;

// pad crossings are searched this far either side of a settled edge's crossing, in coarse
// steps that a glitch of the pad across the threshold would still show in, then refined
constexpr double kSearch = 150e-12;
constexpr double kSearchStep = 30e-12;
constexpr int kRefine = 12;
constexpr double kClockPeriod = 1e-9;

// bits are asked of the source this far ahead of the time being evaluated
constexpr double kLookAhead = 1.5e-9;

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

double clamped(const Response &shape, double t) {
    if (t <= shape.start)
        return 0;
    if (t >= shape.end())
        return 1;
    return shape.at(t);
}

double settled_crossing(const Response &shape, double share, double fallback) {
    if (!(share > 0 && share < 1))
        return fallback;
    return shape_crossing(shape, share);
}

}  // namespace

Response normalised(const Response &response) {
    if (response.values.size() < 2)
        fail("normalised: response has fewer than two points");
    double first = response.values.front(), last = response.values.back();
    if (!(std::fabs(last - first) > 0))
        fail("normalised: response does not move");
    Response out = response;
    for (double &v : out.values)
        v = (v - first) / (last - first);
    return out;
}

double shape_crossing(const Response &shape, double share) {
    const auto &v = shape.values;
    for (std::size_t k = 1; k < v.size(); ++k) {
        if ((v[k - 1] < share) != (v[k] < share) || v[k] == share) {
            double f = v[k] == v[k - 1] ? 0 : (share - v[k - 1]) / (v[k] - v[k - 1]);
            return shape.start + (k - 1 + f) * shape.step;
        }
    }
    fail("shape never reaches " + std::to_string(share));
}

std::vector<LaneSpread> draw_spread(int lanes, unsigned seed, int exact_lane) {
    std::mt19937_64 random(seed);
    std::normal_distribution<double> normal(0.0, 1.0);
    std::vector<LaneSpread> spread(lanes);
    for (int k = 0; k < lanes; ++k) {
        LaneSpread s;
        s.amp_offset = kAmpOffsetSigma * normal(random);
        s.slicer_rise = kSlicerOffsetSigma * normal(random);
        s.slicer_fall = kSlicerOffsetSigma * normal(random);
        s.skew = kSkewSigma * normal(random);
        if (k != exact_lane)
            spread[k] = s;
    }
    return spread;
}

DataPath::DataPath(const BlockFigures &figures, std::vector<LaneSpread> spread, Impairments impairments,
                   double phase, BitSource source)
    : f_(figures), spread_(std::move(spread)), impairments_(impairments), phase_(phase), source_(std::move(source)),
      lane_(spread_.size()), threshold_(spread_.size(), figures.vref_run), random_(impairments.seed) {
    if (spread_.empty())
        fail("DataPath: no lanes");
    pad_up_ = normalised(f_.pad_rise);
    pad_down_ = normalised(f_.pad_fall);
    amp_up_ = normalised(f_.slicer_rise);
    amp_down_ = normalised(f_.slicer_fall);
    pad_low_ = 0.5 * (f_.pad_rise.values.front() + f_.pad_fall.values.back());
    pad_swing_ = 0.5 * (f_.pad_rise.values.back() + f_.pad_fall.values.front()) - pad_low_;
    amp_low_ = 0.5 * (f_.slicer_rise.values.front() + f_.slicer_fall.values.back());
    amp_swing_ = 0.5 * (f_.slicer_rise.values.back() + f_.slicer_fall.values.front()) - amp_low_;
    if (!(pad_swing_ > 0) || !(amp_swing_ > 0))
        fail("DataPath: pad or slicer input does not rise with DQ");
    pad_cross_rise_ = shape_crossing(pad_up_, (f_.vref_run - pad_low_) / pad_swing_);
    pad_cross_fall_ = shape_crossing(pad_down_, 1 - (f_.vref_run - pad_low_) / pad_swing_);
    cross_nominal_rise_ = pad_cross_rise_;
    cross_nominal_fall_ = pad_cross_fall_;
    history_ = static_cast<long>(std::ceil(f_.pad_rise.end() / kBitTime)) + 3;
}

void DataPath::set_codes(int vref_code, const std::vector<int> &trims, double memory_offset) {
    if (vref_code < 0 || vref_code >= kVrefCodes)
        fail("VREF code " + std::to_string(vref_code) + " out of range");
    if (static_cast<int>(trims.size()) != lanes())
        fail("set_codes: one trim a lane");
    const double middle = f_.trim_table[64];
    for (int k = 0; k < lanes(); ++k) {
        if (trims[k] < 0 || trims[k] >= kTrimCodes)
            fail("trim code " + std::to_string(trims[k]) + " out of range");
        threshold_[k] = f_.vref_run + (f_.vref_table[vref_code] - f_.vref_table[32]) + spread_[k].amp_offset -
                        (f_.trim_table[trims[k]] - middle) / f_.amp_gain - memory_offset;
    }
}

int DataPath::bit(int lane, long n) const {
    const Lane &l = lane_[lane];
    if (n < l.first_bit)
        return l.pad_state;
    if (n >= l.next_bit)
        fail("bit asked ahead of the source");
    return l.bits[n - l.first_bit];
}

double DataPath::pad(int lane, double t) const {
    const Lane &l = lane_[lane];
    double level = l.pad_state;
    int previous = l.pad_state;
    const double start = phase_ + spread_[lane].skew;
    for (long n = l.first_bit; n < l.next_bit; ++n) {
        int b = l.bits[n - l.first_bit];
        if (b != previous) {
            double tau = t - (start + n * kBitTime);
            level += b ? clamped(pad_up_, tau) : -clamped(pad_down_, tau);
        }
        previous = b;
    }
    return pad_low_ + pad_swing_ * level + crosstalk(lane, t, false);
}

double DataPath::crosstalk(int lane, double t, bool at_slicer) const {
    double sum = 0;
    for (int side = 0; side < 2; ++side) {
        int other = side == 0 ? lane - 1 : lane + 1;
        if (other < 0 || other >= lanes())
            continue;
        const Response &up = side == 0 ? (at_slicer ? f_.slicer_aggressor1_rise : f_.pad_aggressor1_rise)
                                       : (at_slicer ? f_.slicer_aggressor2_rise : f_.pad_aggressor2_rise);
        const Response &down = side == 0 ? (at_slicer ? f_.slicer_aggressor1_fall : f_.pad_aggressor1_fall)
                                         : (at_slicer ? f_.slicer_aggressor2_fall : f_.pad_aggressor2_fall);
        const Lane &l = lane_[other];
        const double start = phase_ + spread_[other].skew;
        int previous = l.pad_state;
        for (long n = l.first_bit; n < l.next_bit; ++n) {
            int b = l.bits[n - l.first_bit];
            if (b != previous) {
                double tau = t - (start + n * kBitTime);
                // crosstalk settles back to nothing, so it ends with its response
                if (tau > up.start && tau < up.end()) {
                    const Response &r = b ? up : down;
                    sum += r.at(tau) - r.values.front();
                }
            }
            previous = b;
        }
    }
    return sum;
}

void DataPath::find_crossings(int lane, long n) {
    Lane &l = lane_[lane];
    int before = bit(lane, n - 1), after = bit(lane, n);
    if (before == after)
        return;
    const double u = threshold_[lane];
    const double share = (u - pad_low_) / pad_swing_;
    const double source = phase_ + spread_[lane].skew + n * kBitTime;
    const double centre = source + (after ? settled_crossing(pad_up_, share, cross_nominal_rise_)
                                          : settled_crossing(pad_down_, 1 - share, cross_nominal_fall_));

    // the amplifier side must agree with the pad at the start of the search
    double t = centre - kSearch;
    int side = pad(lane, t) > u ? 1 : 0;
    if (side != l.amp_state) {
        l.events.push_back({t, side ? 1 : -1});
        l.amp_state = side;
    }
    double value = pad(lane, t) - u;
    for (; t < centre + kSearch; t += kSearchStep) {
        double next = pad(lane, t + kSearchStep) - u;
        if ((value > 0) != (next > 0)) {
            double low = t, high = t + kSearchStep, at_low = value;
            for (int k = 0; k < kRefine; ++k) {
                double middle = 0.5 * (low + high);
                double at_middle = pad(lane, middle) - u;
                if ((at_middle > 0) == (at_low > 0)) {
                    low = middle;
                    at_low = at_middle;
                } else {
                    high = middle;
                }
            }
            l.events.push_back({0.5 * (low + high), next > 0 ? 1 : -1});
            l.amp_state = next > 0 ? 1 : 0;
        }
        value = next;
    }
}

void DataPath::fold(int lane, double t) {
    Lane &l = lane_[lane];
    const double reach = std::max(amp_up_.end() - pad_cross_rise_, amp_down_.end() - pad_cross_fall_);
    while (!l.events.empty() && t - l.events.front().time > reach + 1e-9) {
        l.folded += l.events.front().direction;
        l.events.pop_front();
    }
}

void DataPath::advance(double t) {
    const long wanted = static_cast<long>(std::floor((t + kLookAhead - phase_) / kBitTime)) + 3;
    while (lane_[0].next_bit < wanted) {
        long n = lane_[0].next_bit;
        for (int k = 0; k < lanes(); ++k) {
            int b = source_(k, n);
            if (b != 0 && b != 1)
                fail("bit source gave " + std::to_string(b));
            lane_[k].bits.push_back(b);
            lane_[k].next_bit = n + 1;
        }
        // a crossing needs the neighbours' bits two past it
        for (int k = 0; k < lanes(); ++k) {
            Lane &l = lane_[k];
            while (l.next_crossing < l.next_bit - 2) {
                find_crossings(k, l.next_crossing);
                ++l.next_crossing;
            }
        }
        for (int k = 0; k < lanes(); ++k) {
            Lane &l = lane_[k];
            while (static_cast<long>(l.bits.size()) > history_ + 4 && l.first_bit < l.next_crossing - history_) {
                l.pad_state = l.bits.front();
                l.bits.pop_front();
                ++l.first_bit;
            }
            fold(k, phase_ + (n - 2 * history_) * kBitTime);
        }
    }
    for (int k = 0; k < lanes(); ++k)
        fold(k, t - kLookAhead);
}

double DataPath::slicer_level(int lane, double t) const {
    const Lane &l = lane_[lane];
    double level = l.folded;
    for (const Event &e : l.events) {
        if (e.direction > 0)
            level += clamped(amp_up_, t - e.time + pad_cross_rise_);
        else
            level -= clamped(amp_down_, t - e.time + pad_cross_fall_);
    }
    return amp_low_ + amp_swing_ * level;
}

void DataPath::set_clock(double clk_phase) {
    clocked_ = true;
    clk_phase_ = clk_phase;
}

// the bench run's kickback at the same point of the slicer clock period, for the level's side
double DataPath::kickback(double level, double t) const {
    if (!clocked_)
        return 0;
    double phase = std::fmod(t - clk_phase_ + f_.kickback_clock, kClockPeriod);
    if (phase < 0)
        phase += kClockPeriod;
    const int bins = static_cast<int>(f_.kickback_low.size());
    int bin = std::min(bins - 1, static_cast<int>(phase / kClockPeriod * bins));
    double share = std::clamp((level - amp_low_) / amp_swing_, 0.0, 1.0);
    return (1 - share) * f_.kickback_low[bin] + share * f_.kickback_high[bin];
}

double DataPath::slicer_input(int lane, double t) {
    advance(t);
    double level = slicer_level(lane, t);
    return level + kickback(level, t) + crosstalk(lane, t, true);
}

int DataPath::decide(int lane, bool rising, double t) {
    double when = t + impairments_.jitter * normal_(random_);
    double level = slicer_input(lane, when) - (rising ? spread_[lane].slicer_rise : spread_[lane].slicer_fall) +
                   impairments_.noise * normal_(random_) - f_.slicer_offset;
    if (std::fabs(level) < 0.5 * f_.slicer_sensitivity)
        return static_cast<int>(random_() & 1);
    return (level > 0) == (f_.slicer_polarity > 0) ? 1 : 0;
}

int DataPath::decide_calibration(int lane, bool rising, int trim) {
    if (trim < 0 || trim >= kTrimCodes)
        fail("trim code " + std::to_string(trim) + " out of range");
    double level = f_.trim_table[trim] - f_.amp_gain * spread_[lane].amp_offset -
                   (rising ? spread_[lane].slicer_rise : spread_[lane].slicer_fall) - f_.slicer_offset +
                   impairments_.noise * normal_(random_);
    if (std::fabs(level) < 0.5 * f_.slicer_sensitivity)
        return static_cast<int>(random_() & 1);
    return (level > 0) == (f_.slicer_polarity > 0) ? 1 : 0;
}

int strobe_copy_level(const BlockFigures &f, int code, int previous) {
    if (code >= f.strobe_level_rise)
        return 1;
    if (code <= f.strobe_level_fall)
        return 0;
    return previous ? 1 : 0;
}

}  // namespace culvo
