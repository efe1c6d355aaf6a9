// Lane decks: the transistor slice with its channel and the memory-end bench
#pragma once

#include <string>
#include <vector>

namespace culvo {

constexpr double kUi = 500e-12;
constexpr double kWordPeriod = 4e-9;

struct Codes {
    int vref = 32;
    int trim = 64;
    int strobe_trim = 64;
    int coarse = 0;
    int fine = 0;
    int swap = 0;
    int slew = 2;
};

struct DeckSetup {
    std::string root;          // project root, absolute
    std::string header;        // models, corner, temperature and vdd
    std::string netlist;       // leaf cells
    std::vector<std::string> extra_includes;
    double vdd = 1.8;
    Codes codes;
};

// write run: the slice drives DQ, the memory end is a pad and a sampler
struct WritePlan {
    // ck1g rises at 0.5 ns + k ns. culvo_ser's first ck250_tx edge is the third ck1g edge after a
    // reset released 0.2 to 0.95 ns behind a ck1g edge, so 3.0 ns puts it near 6.0 ns and the
    // capture of word 0 near 10.0 ns. The run checks this against its own ck250_tx.
    double reset_release = 3e-9;
    double first_capture = 10e-9;
    double launch_delay = 1.2e-9;
    int words = 0;
    double stop = 0;
};

// read run: the memory end drives DQ and RDQS through its own impedance
struct ReadPlan {
    double data_start = 2e-9;
    double reset_release = 4e-9;
    double enable = 6e-9;
    int bits = 0;
    double stop = 0;
};

std::string write_deck(const DeckSetup &setup, const WritePlan &plan, const std::vector<int> &bits,
                       const std::string &wave_file);
std::string read_deck(const DeckSetup &setup, const ReadPlan &plan, const std::vector<int> &bits,
                      const std::string &wave_file);

// PWL voltage source with linear edges, one value a bit
std::string pwl_source(const std::string &name, const std::string &node, const std::vector<int> &bits,
                       double t0, double ui, double edge, double high);

}  // namespace culvo
