// Eyes of the model: one lane's eye at the slicer input and the sixteen lanes' combined eye
#pragma once

#include <functional>
#include <vector>

#include "../meas/culvo_meas.h"
#include "analog.h"
#include "figures.h"

namespace culvo {

// Q of the dual-Dirac model at a bit error rate of 1e-12
constexpr double kQ1e12 = 7.034;

// Noiseless slicer inputs of every lane from t0 to t1 on a uniform grid. The lanes are stepped
// together because the model only moves forward in time.
std::vector<Trace> lane_traces(DataPath &path, double t0, double t1, double step);

// Width of the intersection of eyes given by their left phase and width (as culvo::eye
// reports them), taken on a circle of one UI. 0 when they do not overlap.
double combined_width(const std::vector<Eye> &eyes, double ui);

// Width left at 1e-12 after random jitter and noise, both rms, the noise turned into time
// by the slope at the crossing. Never below 0.
double width_at_1e12(double width, double jitter, double noise, double slope);

// Median slope of a trace where it crosses the threshold.
double crossing_slope(const Trace &trace, double threshold);

// One slicer's decision instants at a delay code, inside (from, to): memory strobe edge k
// (rising for even k) at memory_phase + k UI, plus that edge's strobe pad and decision delays.
std::vector<double> decision_instants(const BlockFigures &figures, int code, bool rising, double memory_phase,
                                      double from, double to);

// Sampling margins of a delay code on a noiseless eye at the slicer's threshold, as the lane
// takes its own: each side's smaller margin over both slicers' decision instants in (from, to).
Margins eye_margins(const Eye &eye, const BlockFigures &figures, int code, double memory_phase, double from,
                    double to);

// Pad level at which the slicer input's rising and falling crossings come equally late after
// their memory edges, which is the eye centre as the slicer sees it. Where they never balance
// it is 2 % of the swing from the rail on the late edge's side.
double balanced_level(const BlockFigures &figures);

// Pad level at which its rising and falling edges cross, measured from the memory's edges.
double pad_crossing_level(const BlockFigures &figures);

// One delay code of a margin scan: one lane's decisions on a run of strobe edges, each
// compared with the bit at the latency that fits best.
struct ScanPoint {
    int code = 0;
    double decision = 0;  // s from the rising strobe edge at the memory to the decision
    long errors = 0;
    long bits = 0;
    long errors_rising = 0, errors_falling = 0;  // on rising and falling strobe edges
};

// Every delay code with swap at 0, the lane's own threshold and trim, and seeded jitter and noise.
std::vector<ScanPoint> margin_scan(const BlockFigures &figures, const std::vector<LaneSpread> &spread,
                                   const Impairments &impairments, int vref, const std::vector<int> &trims,
                                   int lane, long bits, double memory_phase, const BitSource &source);

// Fewest mismatches between decisions and a bit stream over lags 0 to max_lag, where the
// decision on strobe edge first_edge + k is compared with bit first_edge + k + lag (a decision
// comes after its strobe edge, so it sees a later bit).
long best_alignment_errors(const std::vector<int> &decisions, long first_edge, const std::function<int(long)> &bit,
                           int max_lag);

// The same, with the mismatches at the best lag split by the strobe edge that decided them
// (rising: even edges).
struct AlignmentErrors {
    long errors = 0, rising = 0, falling = 0;
};
AlignmentErrors best_alignment(const std::vector<int> &decisions, long first_edge, const std::function<int(long)> &bit,
                               int max_lag);

// Time from the chosen code's decision to the eye's edge on each side (early: towards smaller
// decision times), the edge lying midway between the nearest failing decision and the passing one
// next to it. Throws when the chosen code fails or no code fails on a side.
struct ScanMargins {
    double early = 0, late = 0;
};
ScanMargins scan_margins(const std::vector<ScanPoint> &scan, int chosen);

}  // namespace culvo
