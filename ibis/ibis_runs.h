// ngspice runs behind the IBIS file: sweeps, waveforms and pin capacitance at one corner
#pragma once

#include <string>
#include <vector>

#include "ibis_tables.h"

namespace culvo {

// A corner of signoff/culvo.limits.toml, written as the kit's own include files
struct IbisCorner {
    std::string name, process, resistors;
    double vdd, temp;
    Column column;
};

// tt, ss_hot and ff_cold, in the file's typ, min and max order
const std::vector<IbisCorner> &ibis_corners();

std::string corner_header(const IbisCorner &corner, const std::string &pdk_root);

// One deck a corner: V-I sweeps of the DQ pin driving high, low and disabled and of the
// receiver pin, both pins' admittance at 1 GHz, and four edges into 50 ohm fixtures.
// Its files land in dir.
std::string characterisation_deck(const IbisCorner &corner, const std::string &root, const std::string &header,
                                  const std::string &dir);

// the stimulus edge of every transient run and how long each runs after it
constexpr double kStimulus = 0.2e-9;
constexpr double kEdgeRun = 2.0e-9;
constexpr double kAcHertz = 1e9;

// time from the stimulus edge and pad voltage
struct Edge50 {
    std::vector<double> time, volts;
};

struct CornerRuns {
    Sweep high, low, off, receiver;
    double c_comp_dq = 0, c_comp_receiver = 0;
    Edge50 rise_gnd, rise_vdd, fall_gnd, fall_vdd;
};

CornerRuns read_corner_runs(const std::string &dir);

// the pad voltage of a DC sweep file with its current into the pin
Sweep read_sweep(const std::string &path, const std::string &volts, const std::string &source);

}  // namespace culvo
