// Amplifier figures from ngspice wrdata output
#pragma once

#include <map>
#include <string>
#include <vector>

#include "culvo_meas.h"

namespace culvo {

// Every function reports bad input or a failed measurement as std::runtime_error.

struct AcFigures {
    double gain_db;
    double bandwidth_hz;
    double peaking_db;
};

// The response is a magnitude (V/V) against frequency. Gain is the lowest-frequency
// point, peaking the highest point above it, and the bandwidth the last fall through
// gain - 3 dB, interpolated in dB against log frequency.
AcFigures ac_figures(const Trace &response);

struct TrimRange {
    double range;  // smaller of the two ends' distances from code 64
    double step;   // largest change between neighbouring codes
};

// offsets holds the input-referred offset of every code, 0 to 127 in order
TrimRange trim_range(const std::vector<double> &offsets);

// Reads a wrdata table whose scale need not rise (a downward DC sweep). Columns are keyed
// by name, scale included. Errors read "PATH:LINE: reason".
std::map<std::string, std::vector<double>> read_table(const std::string &path);

// Joins an upward and a downward servo sweep of the 128 codes (code as the scale). A code
// whose offset is beyond the servo's sane reach (0.25 V) in one sweep takes the other's;
// codes bad in both, or sane in both but more than 0.5 mV apart, are errors.
std::vector<double> merge_trim_sweeps(const Trace &up, const Trace &down);

// Delay from each crossing of the pad through VREF to the next crossing of the
// amplifier output difference through 0 V in the same direction. run_ui counts the
// bits since the previous pad crossing (or since start for the first).
struct EdgeDelay {
    double time;
    bool rising;
    long run_ui;
    double delay;
};

std::vector<EdgeDelay> edge_delays(const Trace &pad_over_vref, const Trace &output, double ui, double t_start);

// Largest change of the output difference between a slicer's clock crossing and its
// decision, taken where its latch nodes first differ by half the supply.
double kickback(const Trace &output, const Trace &clock, const Trace &latch_p, const Trace &latch_n, double vdd,
                double t_start, double t_stop);

// Largest move of the output from each rising clock crossing in [t_start, t_stop - delay] to
// delay after it: with the two slicers on complementary clocks, what is left at the other
// slicer's sampling instant.
double disturbance_after(const Trace &output, const Trace &clock, double vdd, double delay, double t_start,
                         double t_stop);

// Decisions of one StrongARM slicer on each rising clock crossing in [t_start, t_stop - half
// period]: the side that falls through half the supply first is its decision (outn for a
// positive input). A decision is wrong when the other side falls first or neither falls within
// the half period. resolve is the latest fall after its clock crossing.
struct SlicerDecisions {
    long decisions = 0;
    long wrong = 0;
    double resolve = 0;
};
SlicerDecisions slicer_decisions(const Trace &clock, const Trace &outp, const Trace &outn, double vdd, bool positive,
                                 double half_period, double t_start, double t_stop);

}  // namespace culvo
