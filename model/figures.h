// Block figures of one corner, as the block runs measure them and the model reads them
#pragma once

#include <string>
#include <vector>

namespace culvo {

constexpr int kVrefCodes = 64;
constexpr int kTrimCodes = 128;
constexpr int kDelayCodes = 128;
constexpr int kKickbackBins = 200;
constexpr int kLevelCodes = 13;  // trim codes of the strobe copy's level run

// A waveform on a uniform grid: value k is at start + k * step.
struct Response {
    double start = 0;
    double step = 0;
    std::vector<double> values;

    double at(double t) const;
    double end() const { return start + step * (values.size() - 1); }
};

// Times are in seconds from the start of the memory source's edge, voltages in volts.
// The slicer input is amp_p - amp_n.
struct BlockFigures {
    std::string corner;
    double vdd = 0;

    // data path, victim edges and each aggressor's crosstalk, with VREF at vref_run
    double vref_run = 0;
    Response pad_rise, pad_fall, slicer_rise, slicer_fall;
    Response pad_aggressor1_rise, pad_aggressor1_fall, pad_aggressor2_rise, pad_aggressor2_fall;
    Response slicer_aggressor1_rise, slicer_aggressor1_fall, slicer_aggressor2_rise, slicer_aggressor2_fall;
    double pad_to_slicer_rise = 0, pad_to_slicer_fall = 0;

    // the slicers' periodic disturbance of their input with it settled low and high, one value a
    // 5 ps step of the clock period, and where the clk crossing sits in that period
    std::vector<double> kickback_low, kickback_high;
    double kickback_clock = 0;

    // amplifier at dc: slicer input against trim with cal high, and gain with cal low
    std::vector<double> trim_table;
    double amp_gain = 0;
    double amp_offset = 0;
    double amp_output_level = 0;

    // slicer alone: +1 when it decides 1 for a positive input, -1 when it decides 0
    double slicer_offset = 0;
    double slicer_sensitivity = 0;
    double slicer_polarity = 1;

    std::vector<double> vref_table;

    // strobe path: memory source to the RDQS pads, then pads to each slicer's decision,
    // for every delay code (coarse * 8 + fine, swap 0)
    double strobe_pad_rise = 0, strobe_pad_fall = 0;
    std::vector<double> decision_rise, decision_fall;
    double decision_delay_rise = 0, decision_delay_fall = 0;
    double fine_row_difference = 0;  // largest fine step difference between coarse codes 0 and 15

    // strobe copy with cal_stb high, at the slice's stb_level pin: trim codes where the level
    // turns high going up and low going down, and stb_p - stb_n going up from the window's first code
    double strobe_window_first = 0;
    double strobe_level_rise = 0, strobe_level_fall = 0;
    std::vector<double> strobe_output;

    double cpu_seconds = 0;
};

void write_figures(const BlockFigures &figures, const std::string &path);

// Throws std::runtime_error naming the file and line for a missing file, an unknown, repeated
// or missing key, a count that does not match, or a value that is not a finite number.
BlockFigures read_figures(const std::string &path);

}  // namespace culvo
