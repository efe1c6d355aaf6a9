// Lane decks: each direction of the slice with its channel and the memory-end bench
#pragma once

#include <string>
#include <vector>

#include "../meas/culvo_meas.h"
#include "../meas/decision_deck.h"

namespace culvo {

constexpr double kUi = 500e-12;
constexpr double kWordPeriod = 4e-9;

struct DeckSetup {
    std::string root;          // project root, absolute
    std::string header;        // models, corner, temperature and vdd
    std::string netlist;       // leaf cells
    std::vector<std::string> extra_includes;
    double vdd = 1.8;
    Codes codes;
    int source_steps = 0;  // ngspice's srcsteps for the operating point, 0 for its default
    bool bypass = true;    // device bypass where a deck allows it
    bool dynamic_gmin = false;  // ngspice's own operating-point search instead of the older gmin stepping
};

// write run: the slice drives DQ, the memory end is a pad and a sampler
struct WritePlan {
    // ck1g rises at 0.5 ns + k ns. culvo_ser's first ck250_tx edge is the third ck1g edge after a
    // reset released 0.2 to 0.95 ns behind a ck1g edge, so 1.0 ns puts it near 4.0 ns and the
    // capture of word 0 near 8.0 ns. The run checks this against its own ck250_tx.
    double reset_release = 1e-9;
    double first_capture = 8e-9;
    double launch_delay = 1.2e-9;
    int words = 0;
    double stop = 0;
};

// read run: the memory end drives DQ and RDQS through its own impedance
// The deck starts from its operating point, so the strobe gate opens half a nanosecond after
// the deserialiser's reset is released.
struct ReadPlan {
    double data_start = 0.5e-9;
    double reset_release = 1e-9;
    double enable = 1.5e-9;
    int bits = 0;
    double stop = 0;
};

std::string write_deck(const DeckSetup &setup, const WritePlan &plan, const std::vector<int> &bits,
                       const std::string &wave_file);
std::string read_deck(const DeckSetup &setup, const ReadPlan &plan, const std::vector<int> &bits,
                      const std::string &wave_file);

// The other direction's blocks as they run beside a write or a read, for the energy
// figure only: the read half while a write drives the pad, and the write half with its
// clock running and the driver off while a read comes in.
std::string read_half_in_write_deck(const DeckSetup &setup, double stop, const std::vector<int> &bits,
                                    const std::string &wave_file);
std::string write_half_in_read_deck(const DeckSetup &setup, const WritePlan &plan, const std::string &wave_file);

// PWL voltage source with linear edges, one value a bit
std::string pwl_source(const std::string &name, const std::string &node, const std::vector<int> &bits,
                       double t0, double ui, double edge, double high);

}  // namespace culvo
