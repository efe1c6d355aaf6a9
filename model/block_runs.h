// Block runs at one corner: ngspice decks of the slice's blocks and their measurement
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "figures.h"

namespace culvo {

struct RunSetup {
    std::string root;     // project root, absolute
    std::string header;   // models, corner, temperature and vdd
    std::string netlist;  // leaf cells
    std::string dir;      // run folder, absolute
    std::string corner;
    double vdd = 1.8;
    int jobs = 2;
    bool reuse = false;   // measure the waveforms of an earlier run without running ngspice
};

// Writes the decks, runs them and measures every figure. Throws when a run fails or a
// figure cannot be measured.
BlockFigures run_blocks(const RunSetup &setup);

// Stimulus of the strobe run: en and the seven code bits as (time, level) steps, and for each
// delay code the window whose last slicer clock edge is taken for it. Windows are a little longer
// than the strobe period because the line's delay still creeps after a step, and a fine window
// opens 1.1 ns after its step because at ss_hot an edge takes 0.9 ns from the fine stage to clk.
struct StrobePlan {
    struct Window {
        int code;
        double start, end;
    };
    std::vector<std::pair<double, double>> en;
    std::vector<std::vector<std::pair<double, double>>> code_bits = std::vector<std::vector<std::pair<double, double>>>(7);
    std::vector<Window> windows;
    double stop = 0;
};

StrobePlan strobe_plan(double vdd);

// measurement steps, kept apart so that the tests can feed them known waveforms

// Input of a slicer's flip on a slow ramp: levels in the order applied, one decision each.
// Returns the level midway between the last decision before and the first after the flip.
double flip_level(const std::vector<double> &levels, const std::vector<int> &decisions, int wanted);

// Trim table of all 128 codes from the slicer input at the codes of trim_probe: 64 with each of
// bits 0 to 5 set, 63 with each of bits 0 to 5 cleared, then 64 and 63.
constexpr int kTrimProbes = 14;
std::vector<double> trim_table(const std::vector<double> &probes);

// Level run: the strobe copy's calibration level at kLevelCodes trim codes from the window's first,
// which sits about the data amplifier's balance in the trim table, read going up and then down.
int level_window_first(const std::vector<double> &trim_table);

// Where the level turns high on the way up and low on the way down, from its 0/1 readings in the
// order taken. Codes outside the window read as the nearer end of it, so rise is 0 when the level
// is high throughout the upward pass and kTrimCodes when it never turns high, and fall is
// kTrimCodes - 1 or -1 likewise. Throws on a level that changes more than once in a pass or on
// passes that contradict each other (fall at or above rise).
struct StrobeFlips {
    int rise = 0, fall = 0;
};
StrobeFlips strobe_flips(int first, const std::vector<int> &up, const std::vector<int> &down);

// Every delay code from the coarse codes at fine 0 and the fine codes at coarse 0 and 15. The fine
// stage sits after the tap mux, so its steps are taken between those two rows by coarse code.
std::vector<double> compose_delays(const std::map<int, double> &measured);

// Delays that wrap at the strobe period, unwrapped so that each lies nearest the one before.
std::vector<double> unwrap(const std::vector<double> &delays, double first, double period);

}  // namespace culvo
