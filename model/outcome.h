// Outcomes of a training: each lane's result from the logic's registers, and the flag's onset
#pragma once

#include <cstdint>
#include <functional>
#include <string>

namespace culvo {

// Result of one lane from the STATUS and FAIL_LANES registers of culvo_regs: "passed", "calibration
// fail" for a lane named by a failed lane calibration, or the fail code with its name. Throws on a
// status that is neither done nor failed, on set bits that the registers never drive, and on a fail
// code that the sequencer does not have.
std::string lane_outcome(uint32_t status, uint32_t fail_lanes, int lane);

// The name of a sequencer fail code (1 to 10).
std::string fail_name(int code);

// Smallest distance beyond a VREF range end at which flags(distance) sets the out-of-range flag,
// by bisection between a distance that leaves it clear and one that sets it, in either order.
// The result is the flagged end of the last bracket, within |flagged - clear| / 2^steps above the
// onset. An end is tried only when no step fell on its side, and a search whose ends disagree
// with their roles throws.
struct FlagOnset {
    double distance = 0;
    double resolution = 0;
    int runs = 0;
};
FlagOnset flag_onset(const std::function<bool(double)> &flags, double clear, double flagged, int steps);

}  // namespace culvo
