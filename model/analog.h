// Analog model of sixteen data lanes
#pragma once

#include <deque>
#include <functional>
#include <random>
#include <vector>

#include "figures.h"

namespace culvo {

constexpr double kBitTime = 500e-12;

// Per-lane departures from the transistor slice, drawn from fixed seeds.
struct LaneSpread {
    double amp_offset = 0;      // V, referred to the amplifier input
    double slicer_rise = 0;     // V at the slicer input, rising-edge slicer
    double slicer_fall = 0;     // V at the slicer input, falling-edge slicer
    double skew = 0;            // s, data arrival against the strobe
};

std::vector<LaneSpread> draw_spread(int lanes, unsigned seed, int exact_lane);

struct Impairments {
    double jitter = 3e-12;      // s rms, on every decision instant
    double noise = 2e-3;        // V rms at the slicer input, on every decision
    unsigned seed = 1;
};

// Bit n of every lane leaves the memory at n * kBitTime + phase. The source is asked
// for bits in order, each (lane, n) once.
using BitSource = std::function<int(int lane, long n)>;

// Pad waveforms are superposed from the measured edge responses. The amplifier switches where
// its pad crosses the lane's threshold, and its output is the measured slicer-input response
// launched at that instant, so VREF, trim and crosstalk move the crossings as they do on silicon.
class DataPath {
public:
    DataPath(const BlockFigures &figures, std::vector<LaneSpread> spread, Impairments impairments, double phase,
             BitSource source);

    // Threshold of every lane's amplifier, from the shared VREF code, each lane's trim and a
    // bench offset added to the memory's levels (0 in normal runs).
    void set_codes(int vref_code, const std::vector<int> &trims, double memory_offset);

    // Slicer clocks: clk crosses mid-rail at clk_phase plus whole strobe periods. Until this is
    // set, the slicer inputs carry no kickback.
    void set_clock(double clk_phase);

    // decision of one slicer of one lane at time t (rising: the slicer on clk)
    int decide(int lane, bool rising, double t);

    // with cal asserted: both amplifier inputs on VREF
    int decide_calibration(int lane, bool rising, int trim);

    // noiseless slicer input, for eyes
    double slicer_input(int lane, double t);

    int lanes() const { return static_cast<int>(spread_.size()); }
    const LaneSpread &spread(int lane) const { return spread_[lane]; }
    double threshold(int lane) const { return threshold_[lane]; }

private:
    struct Event {
        double time;
        int direction;
    };
    struct Lane {
        std::deque<int> bits;      // bits first_bit ...
        long first_bit = 0;
        long next_bit = 0;         // next bit to ask of the source
        long next_crossing = 1;    // next transition to search for pad crossings
        int pad_state = 0;         // settled victim level before the kept bits
        int amp_state = 0;         // amplifier output side after the last event
        int folded = 0;            // events older than the response, as a level
        std::deque<Event> events;
    };

    void advance(double t);
    void find_crossings(int lane, long n);
    double pad(int lane, double t) const;
    int bit(int lane, long n) const;
    double crosstalk(int lane, double t, bool at_slicer) const;
    double slicer_level(int lane, double t) const;
    double kickback(double level, double t) const;
    void fold(int lane, double t);

    const BlockFigures &f_;
    std::vector<LaneSpread> spread_;
    Impairments impairments_;
    double phase_;
    BitSource source_;
    std::vector<Lane> lane_;
    std::vector<double> threshold_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};

    // shapes normalised from 0 to 1, and the levels they move between
    Response pad_up_, pad_down_, amp_up_, amp_down_;
    double pad_low_ = 0, pad_swing_ = 0, amp_low_ = 0, amp_swing_ = 0;
    double pad_cross_rise_ = 0, pad_cross_fall_ = 0;  // run's pad crossing of VREF after the source edge
    double cross_nominal_rise_ = 0, cross_nominal_fall_ = 0;
    long history_ = 0;  // bits that a pad waveform still feels
    bool clocked_ = false;
    double clk_phase_ = 0;
};

// Crossing of a rising (or falling) normalised shape through share, found by bisection
// on the samples. Throws when the shape never reaches it.
double shape_crossing(const Response &shape, double share);

// Normalised copy of a response: 0 at its start, 1 at its end.
Response normalised(const Response &response);

// The strobe copy's level at the slice's pin with cal_stb high: high from the level run's rising
// code up, low from its falling code down, and between them as it was.
int strobe_copy_level(const BlockFigures &figures, int code, int previous);

}  // namespace culvo
