// Folding an extracted netlist's transistor fingers back into multiplied devices
#pragma once

#include <string>
#include <vector>

namespace culvo {

// Takes Magic's flat C-only extraction of one cell and writes the same circuit as a subcircuit
// named and ported like the schematic's .subckt line. Transistors that share model, gate, bulk,
// the same pair of source/drain nets, w, l and every other parameter become one device with
// m = their count and the mean of their junction areas and perimeters, which keeps every sum.
// Capacitors of 0 F are dropped; nets are renamed to plain SPICE names.
std::string merge_fingers(const std::string &extracted, const std::string &schematic_subckt_line);

// the ".subckt NAME ports" line of NAME in a SPICE file, continuation lines joined
std::string subckt_line(const std::string &spice, const std::string &name);

}  // namespace culvo
