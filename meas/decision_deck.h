// Slicer decision delay on a replayed clock edge, shared by the lane and the model
#pragma once

#include <string>
#include <vector>

#include "culvo_meas.h"

namespace culvo {

struct DecisionDeckSetup {
    std::string header;   // models, corner, temperature and vdd
    std::string netlist;  // leaf cells, culvo_slicer among them
    std::vector<std::string> extra_includes;
    double vdd = 1.8;
};

// One slicer's decision delay, found by moving a sharp 100 mV step across one rising edge of
// its clock as recorded in another run. The step's sign follows the slicer's polarity (1, or -1
// for a slicer that decides backwards). The deck writes "decision_delay = seconds after the
// clock's mid-level crossing" to result_file.
std::string decision_delay_deck(const DecisionDeckSetup &setup, const Trace &clock, double crossing,
                                double common_mode, int polarity, const std::string &result_file);

// The delay that such a deck wrote. Throws when the file has none or the bisection ended at
// either end of its -150 to 200 ps span.
double read_decision_delay(const std::string &result_file);

}  // namespace culvo
