// Eyes of the model: one lane's eye at the slicer input and the sixteen lanes' combined eye
#pragma once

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

// Pad level at which the slicer input's rising and falling crossings come equally late after
// their memory edges, which is the eye centre as the slicer sees it. Where they never balance
// it is 2 % of the swing from the rail on the late edge's side.
double balanced_level(const BlockFigures &figures);

}  // namespace culvo
