// An IBIS driver switching bit by bit into a linear load known by its edge responses
#pragma once

#include <vector>

#include "../meas/culvo_meas.h"
#include "ibis_tables.h"

namespace culvo {

// Pull-up and pull-down switching coefficients after an input edge, on the waveform tables' times
struct Switching {
    std::vector<double> time, pullup, pulldown;
};

// Time after the input edge until either coefficient has moved by 0.02 from its start. Before
// then an edge has not yet reached the pad, so the previous edge's transition goes on.
double dead_time(const Switching &switching);

// V-I curves and switching of one model column
struct Driver {
    double vcc = 0;
    Curve pullup, pulldown, gnd_clamp, power_clamp;
    double c_comp = 0;
    Switching rise, fall;
};

// Builds the driver from the tables. Each edge needs two waveforms on one time column with
// different fixture voltages, and C_comp's current is taken out of them, because the
// load's responses hold C_comp.
Driver make_driver(const IbisModel &model);

// Current into the pin for coefficients ku and kd at pin voltage v
double pin_current(const Driver &driver, double ku, double kd, double v);

// Solves the two fixtures of one instant for the coefficients: currents of the pull-up and
// pull-down tables and the rest of the pin current in each fixture
struct Coefficients {
    double pullup, pulldown;
};
Coefficients solve_coefficients(double pullup1, double pulldown1, double rest1, double pullup2, double pulldown2,
                                double rest2);

// Near and far voltages of the load for a unit current into the near end that ramps up over
// the first step: value n at n * step, value 0 before the ramp. shunt_ohms is a resistor that
// the run put across the near end along with the source, which the drive takes out again.
struct LoadResponse {
    double step = 0, shunt_ohms = 0;
    std::vector<double> near, far;
};

// The response from a run that stepped a source of source_ohms from 0 to 1 V over one step
// starting at ramp_start, read every step from the start of the ramp for length steps
LoadResponse load_response(const Trace &near, const Trace &far, double ramp_start, double step, double source_ohms,
                           std::size_t length);

// Pin and far-end voltages for input edges at t0 + k * ui where bits change, the input low
// before t0, on the load's step from 0 to stop. An edge takes over from the one before at the
// end of its dead time, which at ss_hot is about one bit time.
struct Drive {
    Trace near, far;
};
Drive drive_load(const Driver &driver, const LoadResponse &load, const std::vector<int> &bits, double t0, double ui,
                 double stop);

}  // namespace culvo
