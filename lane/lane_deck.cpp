// Lane decks: the transistor slice with its channel and the memory-end bench
#include "lane_deck.h"

#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

constexpr double kMemoryEdge = 60e-12;
constexpr double kMemoryOhms = 40.0;
constexpr double kBenchPad = 200e-15;
constexpr int kAggressorShift1 = 43;
constexpr int kAggressorShift2 = 86;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::vector<int> rotated(const std::vector<int> &bits, int shift) {
    std::vector<int> out(bits.size());
    for (std::size_t i = 0; i < bits.size(); ++i) out[i] = bits[(i + shift) % bits.size()];
    return out;
}

void code_bits(std::map<std::string, int> &levels, const std::string &prefix, int value, int width) {
    if (value < 0 || value >= (1 << width))
        throw std::runtime_error("code " + prefix + " = " + std::to_string(value) + " is out of range");
    for (int bit = 0; bit < width; ++bit) levels[prefix + std::to_string(bit)] = (value >> bit) & 1;
}

const std::vector<std::string> &slice_ports() {
    static const std::vector<std::string> ports = {
        "dq_pad", "rdqs_t_pad", "rdqs_c_pad", "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck1g",
        "rst_n_tx", "ck250_tx", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck250_rx", "rst_n_rx",
        "slew0", "slew1", "oe", "cal", "cal_stb", "vref0", "vref1", "vref2", "vref3", "vref4", "vref5",
        "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6", "strim0", "strim1", "strim2",
        "strim3", "strim4", "strim5", "strim6", "coarse0", "coarse1", "coarse2", "coarse3", "fine0",
        "fine1", "fine2", "swap", "en", "vdd_tx", "vdd_rx", "vdd_stb", "0"};
    return ports;
}

void preamble(std::ostringstream &deck, const DeckSetup &setup, const char *title) {
    deck << title << "\n";
    deck << ".include " << setup.header << "\n";
    deck << ".include " << setup.netlist << "\n";
    for (const auto &file : setup.extra_includes) deck << ".include " << file << "\n";
    for (const char *parent : {"circuits/culvo_ser.sp", "circuits/culvo_des.sp", "circuits/culvo_slice.sp",
                               "benches/culvo_channel.sp"})
        deck << ".include " << setup.root << "/" << parent << "\n";
    deck << "\n* supplies, one net a path for the energy split\n";
    deck << "vtx vdd_tx 0 " << number(setup.vdd) << "\n";
    deck << "vrx vdd_rx 0 " << number(setup.vdd) << "\n";
    deck << "vstb vdd_stb 0 " << number(setup.vdd) << "\n";
    deck << "vhi code_hi 0 " << number(setup.vdd) << "\n";
}

// static code inputs, each through 1 kohm from a rail, as a logic output would hold them
void static_levels(std::ostringstream &deck, std::map<std::string, int> levels) {
    deck << "\n* static codes and modes\n";
    for (const auto &[port, level] : levels)
        deck << "rc_" << port << " " << port << (level ? " code_hi" : " 0") << " 1k\n";
}

std::map<std::string, int> code_levels(const Codes &codes) {
    std::map<std::string, int> levels;
    code_bits(levels, "vref", codes.vref, 6);
    code_bits(levels, "trim", codes.trim, 7);
    code_bits(levels, "strim", codes.strobe_trim, 7);
    code_bits(levels, "coarse", codes.coarse, 4);
    code_bits(levels, "fine", codes.fine, 3);
    code_bits(levels, "slew", codes.slew, 2);
    levels["swap"] = codes.swap ? 1 : 0;
    levels["cal"] = 0;
    levels["cal_stb"] = 0;
    return levels;
}

void slice_instance(std::ostringstream &deck) {
    deck << "\nxs";
    int column = 3;
    for (const auto &port : slice_ports()) {
        if (column + port.size() > 100) {
            deck << "\n+";
            column = 1;
        }
        deck << " " << port;
        column += port.size() + 1;
    }
    deck << " culvo_slice\n";
}

// a slow step on a control input, through a logic output's impedance
void control_step(std::ostringstream &deck, const std::string &node, double at, double vdd) {
    deck << "v_" << node << " " << node << "_src 0 pwl(0 0 " << number(at) << " 0 " << number(at + 100e-12) << " "
         << number(vdd) << ")\n";
    deck << "r_" << node << " " << node << "_src " << node << " 1k\n";
}

void control_block(std::ostringstream &deck, double stop, const std::string &wave_file,
                   const std::vector<std::string> &vectors) {
    deck << "\n.control\nset num_threads=1\n";
    deck << "option method=gear maxord=2 klu\n";
    deck << "tran 10p " << number(stop) << "\n";
    deck << "linearize";
    for (const auto &vector : vectors) deck << " " << vector;
    deck << "\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n";
    deck << "wrdata " << wave_file;
    for (const auto &vector : vectors) deck << " " << vector;
    deck << "\nquit\n.endc\n.end\n";
}

}  // namespace

std::string pwl_source(const std::string &name, const std::string &node, const std::vector<int> &bits, double t0,
                       double ui, double edge, double high) {
    std::ostringstream line;
    line << name << " " << node << " 0 pwl(0 " << (bits.empty() || !bits[0] ? "0" : number(high));
    int previous = bits.empty() ? 0 : bits[0];
    int column = 0;
    for (std::size_t k = 1; k < bits.size(); ++k) {
        if (bits[k] == previous) continue;
        double t = t0 + k * ui;
        line << " " << number(t) << " " << (previous ? number(high) : "0") << " " << number(t + edge) << " "
             << (bits[k] ? number(high) : "0");
        previous = bits[k];
        if (++column % 4 == 0) line << "\n+";
    }
    line << ")\n";
    return line.str();
}

std::string write_deck(const DeckSetup &setup, const WritePlan &plan, const std::vector<int> &bits,
                       const std::string &wave_file) {
    std::ostringstream deck;
    preamble(deck, setup, "* culvo lane, write");
    const double vdd = setup.vdd;

    deck << "\n* 1 GHz bench clock, 30 ps edges through 50 ohm\n";
    deck << "vck ck1g_src 0 pulse(0 " << number(vdd) << " 0.5n 30p 30p 470p 1n)\n";
    deck << "rck ck1g_src ck1g 50\n";
    control_step(deck, "rst_n_tx", plan.reset_release, vdd);

    // words launched by the logic a launch delay after each ck250_tx edge, d0 first on the line
    deck << "\n* logic outputs, 60 ps edges through 2 kohm\n";
    const double first_launch = plan.first_capture - kWordPeriod + plan.launch_delay;
    for (int lane_bit = 0; lane_bit < 8; ++lane_bit) {
        std::vector<int> column;
        for (int word = 0; word < plan.words; ++word)
            column.push_back(bits[(word * 8 + lane_bit) % bits.size()]);
        std::string node = "d" + std::to_string(lane_bit);
        deck << pwl_source("vd" + std::to_string(lane_bit), node + "_src", column, first_launch, kWordPeriod, 60e-12,
                           vdd);
        deck << "rd" << lane_bit << " " << node << "_src " << node << " 2k\n";
    }

    std::map<std::string, int> levels = code_levels(setup.codes);
    levels["oe"] = 1;
    levels["en"] = 0;
    levels["rst_n_rx"] = 0;
    static_levels(deck, levels);

    deck << "\n* channel, memory end with its pads, aggressors driven by neighbouring host lanes\n";
    deck << "xch agg1_near dq_pad agg2_near agg1_far dq_far agg2_far culvo_channel\n";
    deck << "cpad_mem dq_far 0 " << number(kBenchPad) << "\n";
    deck << "cpad_a1 agg1_far 0 " << number(kBenchPad) << "\n";
    deck << "cpad_a2 agg2_far 0 " << number(kBenchPad) << "\n";
    deck << "cpad_a1n agg1_near 0 " << number(kBenchPad) << "\n";
    deck << "cpad_a2n agg2_near 0 " << number(kBenchPad) << "\n";
    const double aggressor_start = plan.first_capture;
    const int aggressor_bits = static_cast<int>((plan.stop - aggressor_start) / kUi) + 1;
    std::vector<int> line_bits;
    for (int k = 0; k < aggressor_bits; ++k) line_bits.push_back(bits[k % bits.size()]);
    deck << pwl_source("va1", "agg1_src", rotated(line_bits, kAggressorShift1), aggressor_start, kUi, kMemoryEdge, vdd);
    deck << "ra1 agg1_src agg1_near " << number(kMemoryOhms) << "\n";
    deck << pwl_source("va2", "agg2_src", rotated(line_bits, kAggressorShift2), aggressor_start, kUi, kMemoryEdge, vdd);
    deck << "ra2 agg2_src agg2_near " << number(kMemoryOhms) << "\n";

    deck << "\n* strobe inputs idle\n";
    deck << "rst rdqs_t_pad 0 40\nrsc rdqs_c_pad code_hi 40\n";
    for (const char *unused : {"q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck250_rx"})
        deck << "cl_" << unused << " " << unused << " 0 5f\n";
    deck << "cl_ck250_tx ck250_tx 0 20f\n";

    slice_instance(deck);
    control_block(deck, plan.stop, wave_file, {"v(dq_far)", "v(dq_pad)", "v(ck250_tx)", "i(vtx)", "i(vrx)", "i(vstb)"});
    return deck.str();
}

std::string read_deck(const DeckSetup &setup, const ReadPlan &plan, const std::vector<int> &bits,
                      const std::string &wave_file) {
    std::ostringstream deck;
    preamble(deck, setup, "* culvo lane, read");
    const double vdd = setup.vdd;

    deck << "\n* write side idle\n";
    deck << "rck ck1g 0 1k\nrrt rst_n_tx 0 1k\n";
    for (int lane_bit = 0; lane_bit < 8; ++lane_bit) deck << "rd" << lane_bit << " d" << lane_bit << " 0 1k\n";
    deck << "cl_ck250_tx ck250_tx 0 20f\n";

    std::map<std::string, int> levels = code_levels(setup.codes);
    levels["oe"] = 0;
    static_levels(deck, levels);
    control_step(deck, "rst_n_rx", plan.reset_release, vdd);
    control_step(deck, "en", plan.enable, vdd);

    deck << "\n* memory end: 40 ohm Thevenin sources with 60 ps edges into their own pads\n";
    std::vector<int> line_bits;
    for (int k = 0; k < plan.bits; ++k) line_bits.push_back(bits[k % bits.size()]);
    deck << pwl_source("vdq", "dq_src", line_bits, plan.data_start, kUi, kMemoryEdge, vdd);
    deck << "rdq dq_src dq_far " << number(kMemoryOhms) << "\n";
    deck << pwl_source("va1", "agg1_src", rotated(line_bits, kAggressorShift1), plan.data_start, kUi, kMemoryEdge, vdd);
    deck << "ra1 agg1_src agg1_far " << number(kMemoryOhms) << "\n";
    deck << pwl_source("va2", "agg2_src", rotated(line_bits, kAggressorShift2), plan.data_start, kUi, kMemoryEdge, vdd);
    deck << "ra2 agg2_src agg2_far " << number(kMemoryOhms) << "\n";
    for (const char *node : {"dq_far", "agg1_far", "agg2_far", "agg1_near", "agg2_near", "rdqs_t_far", "rdqs_c_far"})
        deck << "cpad_" << node << " " << node << " 0 " << number(kBenchPad) << "\n";

    // RDQS is edge-aligned with DQ: rising at the start of every even bit
    std::vector<int> strobe_bits, strobe_complement;
    for (int k = 0; k < plan.bits; ++k) {
        strobe_bits.push_back(k % 2 == 0);
        strobe_complement.push_back(k % 2 != 0);
    }
    deck << pwl_source("vrt", "rdqs_t_src", strobe_bits, plan.data_start, kUi, kMemoryEdge, vdd);
    deck << "rrt_src rdqs_t_src rdqs_t_far " << number(kMemoryOhms) << "\n";
    deck << pwl_source("vrc", "rdqs_c_src", strobe_complement, plan.data_start, kUi, kMemoryEdge, vdd);
    deck << "rrc_src rdqs_c_src rdqs_c_far " << number(kMemoryOhms) << "\n";

    deck << "\n* channel and strobe lines\n";
    deck << "xch agg1_near dq_pad agg2_near agg1_far dq_far agg2_far culvo_channel\n";
    deck << "xlt rdqs_t_pad rdqs_t_far culvo_strobe_line\n";
    deck << "xlc rdqs_c_pad rdqs_c_far culvo_strobe_line\n";
    deck << "\n* logic inputs\n";
    for (const char *load : {"q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck250_rx"})
        deck << "cl_" << load << " " << load << " 0 5f\n";

    slice_instance(deck);
    control_block(deck, plan.stop, wave_file,
                  {"v(xs.amp_p)", "v(xs.amp_n)", "v(xs.clk)", "v(xs.clkb)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
                   "v(q4)", "v(q5)", "v(q6)", "v(q7)", "v(ck250_rx)", "v(dq_pad)", "i(vtx)", "i(vrx)", "i(vstb)"});
    return deck.str();
}

}  // namespace culvo
