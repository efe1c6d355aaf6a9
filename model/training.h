// Training of the Verilated culvo_phy against the analog model, bit by bit
#pragma once

#include <cstdint>
#include <vector>

#include "analog.h"
#include "figures.h"

namespace culvo {

struct TrainSetup {
    std::vector<LaneSpread> spread;
    Impairments impairments;
    double memory_offset = 0;      // V added to the memory's levels
    long word_limit = 60000;       // clk_word cycles before the bench gives up
    long check_words = 64;         // PRBS7 words a lane checked after training
    bool stop_after_grid = false;  // end once the flag is decided, with no result registers read
};

// a point of the eye search, from the word clock on which the logic set it
struct TracePoint {
    long word = 0;
    int vref = 0, delay = 0, swap = 0;
};

struct TrainResult {
    bool done = false;
    bool failed = false;
    int fail_code = 0;
    bool out_of_range = false;
    long word_clocks = 0;          // from the start write to done or fail
    int vref = 0, coarse = 0, fine = 0, swap = 0, strobe_trim = 0, slew = 0;
    std::vector<int> trims;
    std::vector<long> lane_errors; // PRBS7 bit errors a lane after training
    std::vector<long> lane_bits;
    int passing_lanes = 0;
    std::vector<TracePoint> trace;  // every change of VREF or delay code until done

    // read over the register bus after training
    bool registers_read = false;
    uint32_t status = 0;
    uint32_t fail_lanes = 0;
};

TrainResult train(const BlockFigures &figures, const TrainSetup &setup);

}  // namespace culvo
