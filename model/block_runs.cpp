// Block runs at one corner: ngspice decks of the slice's blocks and their measurement
#include "block_runs.h"

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "../meas/culvo_meas.h"
#include "../meas/decision_deck.h"

namespace culvo {

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double kUi = 500 * ps;
constexpr double kPeriod = 1 * ns;
constexpr double kGrid = 5 * ps;
constexpr double kMemoryOhms = 40;
constexpr double kMemoryEdge = 60 * ps;
constexpr double kBenchPad = 200e-15;
constexpr double kCodeEdge = 50 * ps;

// edge run: each source edge, with 6 ns for the response to settle
constexpr double kVictimRise = 3 * ns, kVictimFall = 9 * ns;
constexpr double kAggressor1Rise = 15 * ns, kAggressor1Fall = 21 * ns;
constexpr double kAggressor2Rise = 27 * ns, kAggressor2Fall = 33 * ns;
constexpr double kEdgeStop = 39 * ns;
constexpr double kResponseStart = -0.25 * ns;
constexpr double kResponseEnd = 5.5 * ns;

// strobe run: a missing RDQS pulse marks the absolute delay, then one slot a delay code with the
// clock gate open, the fine codes stepped after coarse codes 0 and 15
constexpr double kStrobeStart = 2 * ns;
constexpr double kMarker = 5 * ns;
constexpr double kFirstSlot = 9 * ns;
constexpr double kWindow = 1.1 * ns;
constexpr double kFineSlot = 2.2 * ns;
// edges within 1.6 ns of a coarse step read up to 370 ps off at ss, so its window opens at 2.0 ns
constexpr double kCoarseSlot = 3.1 * ns;
constexpr int kFineRows[] = {0, 15};

// level run: the strobe copy's calibration level over a window of trim codes about the data
// amplifier's balance, up then down, after a settling time at code 64
constexpr double kLevelStart = 6 * ns;
constexpr double kLevelSlot = 4 * ns;
constexpr double kLevelRead = 0.5 * ns;

// slicer ramp: 0.25 mV a decision over +-6 mV, up then down
constexpr int kRampSteps = 49;
constexpr double kRampStep = 0.25e-3;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

void write_file(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
    if (!out)
        fail("cannot write " + path);
}

// a level source with linear steps: (time, level) pairs in order, level held between them
std::string stepped_source(const std::string &name, const std::string &node,
                           const std::vector<std::pair<double, double>> &steps, double initial, double edge) {
    std::ostringstream line;
    line << name << " " << node << " 0 pwl(0 " << number(initial);
    double level = initial;
    int column = 0;
    for (const auto &[t, next] : steps) {
        if (next == level)
            continue;
        line << " " << number(t) << " " << number(level) << " " << number(t + edge) << " " << number(next);
        level = next;
        if (++column % 4 == 0)
            line << "\n+";
    }
    line << ")\n";
    return line.str();
}

// trim codes of the level run: the window up, then down
std::vector<int> level_codes(int first) {
    std::vector<int> codes;
    for (int k = 0; k < kLevelCodes; ++k)
        codes.push_back(first + k);
    for (int k = kLevelCodes; k-- > 0;)
        codes.push_back(first + k);
    return codes;
}

double level_stop() { return kLevelStart + 2 * kLevelCodes * kLevelSlot + 0.2 * ns; }

void preamble(std::ostringstream &deck, const RunSetup &setup, const std::string &title, bool channel) {
    deck << title << "\n";
    deck << ".include " << setup.header << "\n";
    deck << ".include " << setup.netlist << "\n";
    if (channel)
        deck << ".include " << setup.root << "/benches/culvo_channel.sp\n";
    deck << "\nvsup vdd 0 " << number(setup.vdd) << "\n";
    deck << "vhi code_hi 0 " << number(setup.vdd) << "\n";
}

// static code inputs through 1 kohm from a rail, as a logic output holds them
void code_inputs(std::ostringstream &deck, const std::string &prefix, int value, int width) {
    for (int bit = 0; bit < width; ++bit)
        deck << "rc_" << prefix << bit << " " << prefix << bit << ((value >> bit) & 1 ? " code_hi" : " 0")
             << " 1k\n";
}

std::string bits(const std::string &prefix, int width) {
    std::string text;
    for (int bit = 0; bit < width; ++bit)
        text += " " + prefix + std::to_string(bit);
    return text;
}

// code 32 of the ladder, which spans 44.2 to 55.8 % of VDD in 63 steps
double vref_level(double vdd) { return vdd * (0.442 + 0.116 * 32 / 63); }

// VREF from the ladder at code 32, decoupled at the amplifier as in culvo_slice_rx
void slice_vref(std::ostringstream &deck) {
    deck << "xvref" << bits("vref", 6) << " vref vdd 0 culvo_vref\n";
    deck << "xcvref vref 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36\n";
    deck << "cw_vref vref 0 40f\n";
    code_inputs(deck, "vref", 32, 6);
}

// the read path of culvo_slice from the DQ pad to both slicers
void read_path(std::ostringstream &deck) {
    deck << "\n* host pad, bias, VREF and the read path, as in culvo_slice\n";
    deck << "xpdq dq_pad dq_core vdd 0 culvo_pad\n";
    deck << "xbias ibias_dq ibias_stb vdd 0 culvo_bias\n";
    slice_vref(deck);
    deck << "xamp dq_core vref vref amp_p amp_n ibias_dq" << bits("trim", 7) << " cal vdd 0 culvo_amp\n";
    deck << "xslr amp_p amp_n clk d_r d_rb vdd 0 culvo_slicer\n";
    deck << "xslf amp_p amp_n clkb d_f d_fb vdd 0 culvo_slicer\n";
    deck << "* the strobe amplifier's mirror input device stands in for its bias load\n";
    deck << "xstrobe_bias ibias_stb ibias_stb 0 0 sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 "
            "pd=17.38 ps=34.76\n";
    deck << "* wire estimates of culvo_slice, and the deserialiser's first flops (estimate)\n";
    deck << "cw_dq_core dq_core 0 20f\ncw_ibias_dq ibias_dq 0 15f\ncw_ibias_stb ibias_stb 0 15f\n";
    deck << "cw_amp_p amp_p 0 10f\ncw_amp_n amp_n 0 10f\n";
    deck << "cw_d_r d_r 0 8f\ncw_d_f d_f 0 8f\n";
    code_inputs(deck, "trim", 64, 7);
    deck << "rc_cal cal 0 1k\n";
}

// slicer clocks from the bench, 1 GHz with 50 ps edges through 100 ohm, clk rising at 0.25 ns + k ns
void bench_clocks(std::ostringstream &deck, double vdd) {
    deck << "\n* slicer clocks, as culvo_clk drives them (estimate)\n";
    deck << "vclk clk_src 0 pulse(0 " << number(vdd) << " 0.25n 50p 50p 450p 1n)\n";
    deck << "vclkb clkb_src 0 pulse(" << number(vdd) << " 0 0.25n 50p 50p 450p 1n)\n";
    deck << "rclk clk_src clk 100\nrclkb clkb_src clkb 100\n";
    deck << "cw_clk clk 0 30f\ncw_clkb clkb 0 30f\n";
}

// memory end of one line: 40 ohm Thevenin source with 60 ps edges into its own pad
void memory_line(std::ostringstream &deck, const std::string &name, const std::string &far,
                 const std::vector<std::pair<double, double>> &edges) {
    deck << stepped_source("v" + name, name + "_src", edges, 0, kMemoryEdge);
    deck << "r" << name << " " << name << "_src " << far << " " << number(kMemoryOhms) << "\n";
    deck << "cpad_" << name << " " << far << " 0 " << number(kBenchPad) << "\n";
}

void channel(std::ostringstream &deck) {
    deck << "\n* channel, with the host's aggressor pads\n";
    deck << "xch agg1_near dq_pad agg2_near agg1_far dq_far agg2_far culvo_channel\n";
    deck << "cpad_agg1_near agg1_near 0 " << number(kBenchPad) << "\n";
    deck << "cpad_agg2_near agg2_near 0 " << number(kBenchPad) << "\n";
}

// The strobe run's operating point fails plain Newton even with 1,000 iterations, and ngspice's
// dynamic gmin stepping then took 17,000 iterations and 65 CPU s at tt. The older stepping of
// gminsteps reaches the same point (within 0.2 mV) in about 300.
// With reltol at 5e-3 the 10 ps step limit, not the truncation error, sets the time points, and
// the strobe run needs a third fewer iterations. Leave the step limit alone, because at 20 ps
// the clk edges moved by about 8 ps on average. The edge run keeps the default, because the model
// takes its waveforms as they are.
void control(std::ostringstream &deck, double stop, const std::string &wave, const std::vector<std::string> &vectors,
             bool relaxed = true, double step = 10 * ps) {
    deck << "\n.control\nset num_threads=1\noption klu noopiter gminsteps=20" << (relaxed ? " reltol=5e-3" : "")
         << "\n";
    deck << "save";
    for (const auto &v : vectors)
        deck << " " << v;
    deck << "\ntran " << number(step) << " " << number(stop) << "\n";
    deck << "linearize";
    for (const auto &v : vectors)
        deck << " " << v;
    deck << "\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n";
    deck << "wrdata " << wave;
    for (const auto &v : vectors)
        deck << " " << v;
    deck << "\nquit\n.endc\n.end\n";
}

std::string edge_deck(const RunSetup &s) {
    std::ostringstream deck;
    preamble(deck, s, "* culvo model block run: data edges and crosstalk at the slicer input", true);
    const double v = s.vdd;
    deck << "\n* memory end\n";
    memory_line(deck, "dq", "dq_far", {{kVictimRise, v}, {kVictimFall, 0}});
    memory_line(deck, "agg1", "agg1_far", {{kAggressor1Rise, v}, {kAggressor1Fall, 0}});
    memory_line(deck, "agg2", "agg2_far", {{kAggressor2Rise, v}, {kAggressor2Fall, 0}});
    channel(deck);
    read_path(deck);
    bench_clocks(deck, v);
    control(deck, kEdgeStop, s.dir + "/edge.txt", {"v(dq_pad)", "v(amp_p)", "v(amp_n)", "v(vref)", "v(clk)"}, false);
    return deck.str();
}

std::string strobe_deck(const RunSetup &s, const StrobePlan &plan) {
    std::ostringstream deck;
    preamble(deck, s, "* culvo model block run: strobe path over every delay code", true);
    deck << ".include " << s.root << "/circuits/culvo_des.sp\n";
    const double v = s.vdd;

    // RDQS_t rises at every whole ns from kStrobeStart, except for the marker pulse
    std::vector<std::pair<double, double>> rise, fall;
    for (double t = kStrobeStart; t < plan.stop; t += kPeriod) {
        if (std::fabs(t - kMarker) < 0.1 * ns)
            continue;
        rise.push_back({t, v});
        rise.push_back({t + kUi, 0});
        fall.push_back({t, 0});
        fall.push_back({t + kUi, v});
    }
    deck << "\n* memory end, RDQS_t and RDQS_c with one pulse left out at "
         << number(kMarker / ns) << " ns to mark the absolute delay\n";
    deck << stepped_source("vrt", "rt_src", rise, 0, kMemoryEdge);
    deck << "rrt rt_src rdqs_t_far " << number(kMemoryOhms) << "\n";
    deck << stepped_source("vrc", "rc_src", fall, v, kMemoryEdge);
    deck << "rrc rc_src rdqs_c_far " << number(kMemoryOhms) << "\n";
    deck << "cpad_t rdqs_t_far 0 " << number(kBenchPad) << "\ncpad_c rdqs_c_far 0 " << number(kBenchPad) << "\n";
    deck << "xlt rdqs_t_pad rdqs_t_far culvo_strobe_line\nxlc rdqs_c_pad rdqs_c_far culvo_strobe_line\n";

    deck << "\n* strobe path of culvo_slice\n";
    deck << "xpst rdqs_t_pad rdqs_t vdd 0 culvo_pad\nxpsc rdqs_c_pad rdqs_c vdd 0 culvo_pad\n";
    deck << "xbias ibias_dq ibias_stb vdd 0 culvo_bias\n";
    deck << "* the data amplifier's mirror input device stands in for its bias load\n";
    deck << "xdata_bias ibias_dq ibias_dq 0 0 sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 "
            "pd=17.38 ps=34.76\n";
    deck << "* vcal only matters with cal_stb high, so a bench level at mid-supply holds it\n";
    deck << "vvcal vref 0 " << number(0.5 * v) << "\n";
    deck << "xamps rdqs_t rdqs_c vref stb_p stb_n ibias_stb" << bits("strim", 7) << " cal_stb vdd 0 culvo_amp\n";
    deck << "xc2ct stb_p stb_n stb_t cal_stb stb_level vdd 0 culvo_c2c\nxc2cc stb_n stb_p stb_c 0 stb_level_c vdd 0 culvo_c2c\n";
    deck << "cl_stb_level stb_level 0 5f\n";
    deck << "xdlyt stb_t" << bits("coarse", 4) << bits("fine", 3) << " stb_dly_t vdd 0 culvo_dly\n";
    deck << "xdlyc stb_c" << bits("coarse", 4) << bits("fine", 3) << " stb_dly_c vdd 0 culvo_dly\n";
    deck << "xclk stb_dly_t stb_dly_c en swap rst_n clk clkb vdd 0 culvo_clk\n";
    deck << "* slicer clock loads, slicers deciding a fixed 100 mV\n";
    deck << "xslr slicer_p slicer_n clk d_r d_rb vdd 0 culvo_slicer\n";
    deck << "xslf slicer_p slicer_n clkb d_f d_fb vdd 0 culvo_slicer\n";
    deck << "vslp slicer_p_src 0 1.05\nvsln slicer_n_src 0 0.95\n";
    deck << "rslp slicer_p_src slicer_p 1k\nrsln slicer_n_src slicer_n 1k\n";
    deck << "* the deserialiser on both slicer clocks, as in culvo_slice_rx\n";
    deck << "xdes d_r d_f clk clkb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd 0 culvo_des\ncl_ck250_rx ck250_rx 0 5f\n";
    deck << "* wire estimates of culvo_slice\n";
    deck << "cw_rdqs_t rdqs_t 0 20f\ncw_rdqs_c rdqs_c 0 20f\ncw_ibias_dq ibias_dq 0 15f\n"
            "cw_ibias_stb ibias_stb 0 15f\ncw_stb_p stb_p 0 8f\ncw_stb_n stb_n 0 8f\n"
            "cw_stb_t stb_t 0 8f\ncw_stb_c stb_c 0 8f\ncw_stb_dly_t stb_dly_t 0 8f\ncw_stb_dly_c stb_dly_c 0 8f\ncw_clk clk 0 30f\ncw_clkb clkb 0 30f\n"
            "cw_d_r d_r 0 5f\ncw_d_f d_f 0 5f\n";
    code_inputs(deck, "strim", 64, 7);
    deck << "rc_cal_stb cal_stb 0 1k\nrc_swap swap 0 1k\n";

    deck << "\n* reset, enable and codes from the logic, 50 ps edges through 1 kohm\n";
    deck << stepped_source("vrst", "rst_src", {{1 * ns, v}}, 0, kCodeEdge) << "rrst rst_src rst_n 1k\n";
    deck << stepped_source("ven", "en_src", plan.en, 0, kCodeEdge) << "ren en_src en 1k\n";
    for (int bit = 0; bit < 7; ++bit) {
        std::string node = bit < 3 ? "fine" + std::to_string(bit) : "coarse" + std::to_string(bit - 3);
        deck << stepped_source("v" + node, node + "_src", plan.code_bits[bit], 0, kCodeEdge);
        deck << "r" << node << " " << node << "_src " << node << " 1k\n";
    }
    control(deck, plan.stop, s.dir + "/strobe.txt", {"v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(clk)", "v(clkb)"});
    return deck.str();
}

// The strobe copy's calibration level as the logic reads it, at the stb_level pin of the read half
// of culvo_slice with cal_stb high, with DQ held low and RDQS parked. The write half is left out,
// as in the lane's read decks, because ngspice's netlist expansion grows faster than the netlist
// and the whole slice took twice the CPU for nothing that the level sees.
std::string level_deck(const RunSetup &s, int first) {
    std::ostringstream deck;
    preamble(deck, s, "* culvo model block run: the strobe copy's calibration level at the slice's pin", false);
    for (const char *parent : {"culvo_des", "culvo_slice_rx"})
        deck << ".include " << s.root << "/circuits/" << parent << ".sp\n";
    const double v = s.vdd;

    deck << "\n* memory end, DQ low, RDQS_t low and RDQS_c high, each through 40 ohm, on the host pads with the\n"
            "* memory's own 200 fF, since the channel carries only static levels here\n";
    deck << "rdq dq_pad 0 " << number(kMemoryOhms) << "\n";
    deck << "rrt rdqs_t_pad 0 " << number(kMemoryOhms) << "\nrrc rdqs_c_pad code_hi " << number(kMemoryOhms) << "\n";
    deck << "cpad_dq dq_pad 0 " << number(kBenchPad) << "\ncpad_t rdqs_t_pad 0 " << number(kBenchPad)
         << "\ncpad_c rdqs_c_pad 0 " << number(kBenchPad) << "\n";

    deck << "\n* DQ pad and the read half of culvo_slice\n";
    deck << "xpdq dq_pad dq_core vdd 0 culvo_pad\ncw_dq_core dq_core 0 20f\n";
    deck << "xrx dq_core rdqs_t_pad rdqs_c_pad" << bits("q", 8) << " ck250_rx stb_level rst_n_rx cal cal_stb\n+"
         << bits("vref", 6) << bits("trim", 7) << bits("strim", 7) << bits("coarse", 4) << bits("fine", 3)
         << " swap en vdd vdd 0 culvo_slice_rx\n";
    deck << "* logic inputs (estimate)\n";
    for (const char *load : {"q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck250_rx", "stb_level"})
        deck << "cl_" << load << " " << load << " 0 5f\n";

    deck << "\n* the logic's static outputs during strobe calibration, through 1 kohm\n";
    code_inputs(deck, "vref", 32, 6);
    code_inputs(deck, "trim", 64, 7);
    code_inputs(deck, "coarse", 0, 4);
    code_inputs(deck, "fine", 0, 3);
    deck << "rc_rst_n_rx rst_n_rx 0 1k\nrc_cal cal 0 1k\nrc_cal_stb cal_stb code_hi 1k\nrc_swap swap 0 1k\nrc_en en 0 1k\n";

    deck << "\n* strobe trim: 64 while the slice settles, then codes " << first << " to " << first + kLevelCodes - 1
         << " up and back down, " << number(kLevelSlot / ns) << " ns each\n";
    const std::vector<int> codes = level_codes(first);
    for (int bit = 0; bit < 7; ++bit) {
        std::vector<std::pair<double, double>> steps;
        for (std::size_t k = 0; k < codes.size(); ++k)
            steps.push_back({kLevelStart + k * kLevelSlot, ((codes[k] >> bit) & 1) ? v : 0});
        const std::string node = "strim" + std::to_string(bit);
        deck << stepped_source("v" + node, node + "_src", steps, (64 >> bit) & 1 ? v : 0, kCodeEdge);
        deck << "r" << node << " " << node << "_src " << node << " 1k\n";
    }
    // static levels, so a 100 ps step serves
    control(deck, level_stop(), s.dir + "/level.txt", {"v(stb_level)", "v(xrx.stb_p)", "v(xrx.stb_n)"}, true,
            100 * ps);
    return deck.str();
}

// One dc sweep of the code takes about half the CPU of 64 operating points, which ngspice sets
// up again one by one. The code bits are bench levels worked out from the swept code.
std::string vref_deck(const RunSetup &s) {
    std::ostringstream deck;
    preamble(deck, s, "* culvo model block run: VREF code table", false);
    deck << "\nxvref" << bits("vref", 6) << " vref vdd 0 culvo_vref\n";
    deck << "vcode code 0 0\n";
    for (int bit = 0; bit < 6; ++bit)
        deck << "bvref" << bit << " vref" << bit << " 0 v = " << number(s.vdd) << " * (floor((v(code) + 0.25) / "
             << (1 << bit) << ") - 2 * floor((v(code) + 0.25) / " << (2 << bit) << "))\n";
    deck << "\n.control\nset num_threads=1\n";
    deck << "dc vcode 0 " << kVrefCodes - 1 << " 1\nlet table = v(vref)\n";
    for (int code = 0; code < kVrefCodes; ++code)
        deck << "let level = table[" << code << "]\necho \"figure vref_table " << code << " $&level\"\n";
    deck << "quit\n.endc\n.end\n";
    return deck.str();
}

// The trim DAC is sign and magnitude, and its two sides carry units of different weight. Codes 64
// and up add the units of bits 0 to 5 to one side, and codes below 64 add one extra unit plus the
// units of the bits that are clear to the other. Code 64, code 63 and each bit taken from them give
// every code.
int trim_probe(int index) {
    if (index < 6)
        return 64 | (1 << index);
    if (index < 12)
        return 63 & ~(1 << (index - 6));
    return index == 12 ? 64 : 63;
}

std::string dc_deck(const RunSetup &s) {
    std::ostringstream deck;
    preamble(deck, s, "* culvo model block run: trim steps and amplifier gain at dc", false);
    const double v = s.vdd;
    deck << "\nxbias ibias_dq ibias_stb vdd 0 culvo_bias\n";
    deck << "xstrobe_bias ibias_stb ibias_stb 0 0 sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 "
            "pd=17.38 ps=34.76\n";
    slice_vref(deck);
    deck << "vin dq_core 0 " << number(0.5 * v) << "\n";
    deck << "xamp dq_core vref vref amp_p amp_n ibias_dq" << bits("trim", 7) << " cal vdd 0 culvo_amp\n";
    deck << "xslr amp_p amp_n clk d_r d_rb vdd 0 culvo_slicer\n";
    deck << "xslf amp_p amp_n clkb d_f d_fb vdd 0 culvo_slicer\n";
    deck << "rclk clk 0 1k\nrclkb clkb 0 1k\n";
    for (int bit = 0; bit < 7; ++bit)
        deck << "vtrim" << bit << " trim" << bit << " 0 " << (bit == 6 ? number(v) : "0") << "\n";
    deck << "vcal cal 0 " << number(v) << "\n";

    // Under the compatibility mode that the benches run in, every point of the dc sweep falls back to
    // gmin stepping, and the older stepping reaches the same points (within 1 nV) in two thirds of
    // the time.
    deck << "\n.control\nset num_threads=1\noption klu noopiter gminsteps=20\n";
    deck << "op\nlet level = v(amp_p) - v(amp_n)\necho \"figure trim_probe " << kTrimProbes - 2 << " $&level\"\n";
    deck << "let level = (v(amp_p) + v(amp_n)) / 2\necho \"figure amp_output_level 0 $&level\"\n";
    deck << "let level = v(vref)\necho \"figure vref_run 0 $&level\"\n";
    for (int index = 0; index < kTrimProbes; ++index) {
        if (index == kTrimProbes - 2)
            continue;
        int code = trim_probe(index);
        for (int b = 0; b < 7; ++b)
            deck << "alter vtrim" << b << " dc = " << (((code >> b) & 1) ? number(v) : "0") << "\n";
        deck << "op\nlet level = v(amp_p) - v(amp_n)\necho \"figure trim_probe " << index << " $&level\"\n";
    }
    for (int b = 0; b < 7; ++b)
        deck << "alter vtrim" << b << " dc = " << (b == 6 ? number(v) : "0") << "\n";
    deck << "alter vcal dc = 0\n";
    deck << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n";
    // the amplifier limits far from VREF, where most dc points fall back to gmin stepping
    const double centre = vref_level(v);
    deck << "dc vin " << number(centre - 0.05) << " " << number(centre + 0.05) << " 1m\n";
    deck << "let slicer_input = v(amp_p) - v(amp_n)\n";
    deck << "wrdata " << s.dir << "/gain.txt slicer_input\nquit\n.endc\n.end\n";
    return deck.str();
}

std::string slicer_deck(const RunSetup &s, double level) {
    std::ostringstream deck;
    preamble(deck, s, "* culvo model block run: slicer offset and sensitivity on a slow ramp", false);
    const double v = s.vdd;
    bench_clocks(deck, v);
    std::vector<std::pair<double, double>> plus, minus;
    for (int k = 0; k < 2 * kRampSteps; ++k) {
        int step = k < kRampSteps ? k : 2 * kRampSteps - 1 - k;
        double input = (step - kRampSteps / 2) * kRampStep;
        double t = 0.8 * ns + k * kPeriod;
        plus.push_back({t, level + input / 2});
        minus.push_back({t, level - input / 2});
    }
    double first = -(kRampSteps / 2) * kRampStep;
    deck << "\n* differential ramp behind the amplifier's output resistance, moving while clk is low\n";
    deck << stepped_source("vinp", "inp_src", plus, level + first / 2, 20 * ps);
    deck << stepped_source("vinn", "inn_src", minus, level - first / 2, 20 * ps);
    deck << "rinp inp_src inp 1k\nrinn inn_src inn 1k\ncw_inp inp 0 10f\ncw_inn inn 0 10f\n";
    deck << "xslicer inp inn clk q qb vdd 0 culvo_slicer\ncw_q q 0 8f\n";
    control(deck, (2 * kRampSteps + 1) * kPeriod, s.dir + "/slicer.txt", {"v(clk)", "v(q)"});
    return deck.str();
}

// ngspice runs, one thread each, at most jobs at a time; returns their CPU seconds
double run_ngspice(const std::vector<std::string> &decks, int jobs) {
    // ngspice's notes go to stderr and would land inside the buffered figure lines
    std::vector<Job> work;
    for (const auto &deck : decks)
        work.push_back({{"ngspice", "-b", deck}, deck + ".log", deck + ".err"});
    std::map<std::string, double> by_log = run_jobs(work, jobs);
    double cpu = 0;
    for (const auto &deck : decks) {
        double seconds = by_log[deck + ".log"];
        std::printf("block run %s: %.1f CPU s\n", deck.substr(deck.rfind('/') + 1).c_str(), seconds);
        cpu += seconds;
    }
    return cpu;
}

// ngspice can exit 0 after an error, so the log must be clean
void check_log(const std::string &deck) {
    for (const char *suffix : {".log", ".err"}) {
        std::ifstream log(deck + suffix);
        if (!log && std::string(suffix) == ".log")
            fail("no log for " + deck);
        std::string line;
        while (std::getline(log, line)) {
            if (line.find("simulation(s) aborted") != std::string::npos || line.rfind("Error", 0) == 0 ||
                line.find("ERROR") != std::string::npos || line.find("doAnalyses:") != std::string::npos ||
                line.find("Timestep too small") != std::string::npos)
                fail(deck + ": ngspice reported: " + line);
        }
    }
}

// "figure NAME INDEX VALUE" lines of a log
std::map<std::string, std::map<int, double>> log_figures(const std::string &deck) {
    std::ifstream log(deck + ".log");
    std::map<std::string, std::map<int, double>> found;
    std::string line;
    while (std::getline(log, line)) {
        std::istringstream words(line);
        std::string tag, name;
        int index;
        std::string value;
        if (!(words >> tag) || tag != "figure")
            continue;
        if (!(words >> name >> index >> value))
            fail(deck + ".log: cannot read '" + line + "'");
        try {
            std::size_t used = 0;
            double number = std::stod(value, &used);
            if (used != value.size() || !std::isfinite(number))
                throw std::invalid_argument(value);
            found[name][index] = number;
        } catch (const std::exception &) {
            fail(deck + ".log: '" + value + "' of " + name + " is not a number");
        }
    }
    return found;
}

std::vector<double> table(const std::map<std::string, std::map<int, double>> &found, const std::string &name,
                          int count, const std::string &deck) {
    auto it = found.find(name);
    if (it == found.end())
        fail(deck + ": no " + name + " in its log");
    std::vector<double> values;
    for (int k = 0; k < count; ++k) {
        auto value = it->second.find(k);
        if (value == it->second.end())
            fail(deck + ": " + name + " " + std::to_string(k) + " is missing from its log");
        values.push_back(value->second);
    }
    return values;
}

double mean(const Trace &trace, double t0, double t1) {
    double sum = 0;
    int count = 0;
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] >= t0 && trace.time[i] < t1) {
            sum += trace.value[i];
            ++count;
        }
    if (count == 0)
        fail("no samples to average");
    return sum / count;
}

double first_crossing(const Trace &trace, double level, Edge edge, double t0, double t1, const std::string &what) {
    std::vector<double> times = crossings(trace, level, edge, t0, t1);
    if (times.empty())
        fail(what + ": no crossing between " + number(t0 / ns) + " and " + number(t1 / ns) + " ns");
    return times.front();
}

Response window(const Trace &trace, double edge) {
    Response r;
    r.start = kResponseStart;
    r.step = kGrid;
    int points = static_cast<int>(std::lround((kResponseEnd - kResponseStart) / kGrid)) + 1;
    for (int k = 0; k < points; ++k)
        r.values.push_back(sample(trace, edge + kResponseStart + k * kGrid));
    return r;
}

// The slicers' kickback repeats with the bench clock, and it would reach the model at the
// wrong instants, so the periodic part of each settled level is taken out of the responses.
struct Kickback {
    std::vector<double> low, high;  // one value a grid point of the clock period
    double low_level = 0, high_level = 0;
};

std::vector<double> periodic_part(const Trace &trace, double t0, int periods, double &level) {
    int bins = static_cast<int>(std::lround(kPeriod / kGrid));
    level = mean(trace, t0, t0 + periods * kPeriod);
    std::vector<double> part(bins, 0);
    for (int p = 0; p < periods; ++p)
        for (int b = 0; b < bins; ++b)
            part[b] += (sample(trace, t0 + p * kPeriod + b * kGrid) - level) / periods;
    return part;
}

Trace without_kickback(const Trace &trace, const Kickback &kick) {
    Trace clean = trace;
    int bins = static_cast<int>(kick.low.size());
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        int bin = static_cast<int>(std::lround(trace.time[i] / kGrid)) % bins;
        double share = (trace.value[i] - kick.low_level) / (kick.high_level - kick.low_level);
        share = std::clamp(share, 0.0, 1.0);
        clean.value[i] -= (1 - share) * kick.low[bin] + share * kick.high[bin];
    }
    return clean;
}

void measure_edges(const std::string &wave, BlockFigures &f) {
    auto traces = read_wrdata(wave);
    const Trace &pad = column(traces, "v(dq_pad)");
    Trace raw = difference(column(traces, "v(amp_p)"), column(traces, "v(amp_n)"));
    f.vref_run = mean(column(traces, "v(vref)"), 1 * ns, kVictimRise);

    Kickback kick;
    kick.low = periodic_part(raw, 1 * ns, 2, kick.low_level);
    kick.high = periodic_part(raw, kVictimFall - 2 * ns, 2, kick.high_level);
    if (!(kick.high_level - kick.low_level > 0.05))
        fail("edge run: the slicer input does not rise with DQ (low " + number(kick.low_level) + " V, high " +
             number(kick.high_level) + " V)");
    f.kickback_low = kick.low;
    f.kickback_high = kick.high;
    std::vector<double> clock = crossings(column(traces, "v(clk)"), 0.5 * f.vdd, Edge::Rising, 1 * ns, kVictimRise);
    if (clock.empty())
        fail("edge run: no slicer clock edge before the first DQ edge");
    f.kickback_clock = phase_of(clock, kPeriod);
    Trace slicer = without_kickback(raw, kick);

    f.pad_rise = window(pad, kVictimRise);
    f.pad_fall = window(pad, kVictimFall);
    f.slicer_rise = window(slicer, kVictimRise);
    f.slicer_fall = window(slicer, kVictimFall);
    f.pad_aggressor1_rise = window(pad, kAggressor1Rise);
    f.pad_aggressor1_fall = window(pad, kAggressor1Fall);
    f.pad_aggressor2_rise = window(pad, kAggressor2Rise);
    f.pad_aggressor2_fall = window(pad, kAggressor2Fall);
    f.slicer_aggressor1_rise = window(slicer, kAggressor1Rise);
    f.slicer_aggressor1_fall = window(slicer, kAggressor1Fall);
    f.slicer_aggressor2_rise = window(slicer, kAggressor2Rise);
    f.slicer_aggressor2_fall = window(slicer, kAggressor2Fall);

    double pad_up = first_crossing(pad, f.vref_run, Edge::Rising, kVictimRise, kVictimFall, "pad, rising DQ");
    double pad_down = first_crossing(pad, f.vref_run, Edge::Falling, kVictimFall, kAggressor1Rise, "pad, falling DQ");
    double slicer_up = first_crossing(slicer, 0, Edge::Rising, kVictimRise, kVictimFall, "slicer input, rising DQ");
    double slicer_down =
        first_crossing(slicer, 0, Edge::Falling, kVictimFall, kAggressor1Rise, "slicer input, falling DQ");
    f.pad_to_slicer_rise = slicer_up - pad_up;
    f.pad_to_slicer_fall = slicer_down - pad_down;
}

// The amplifier's mean output level under data, over the victim's high and low halves of the
// edge run, which are equally long
double output_common_mode(const std::string &wave) {
    auto traces = read_wrdata(wave);
    return 0.5 * (mean(column(traces, "v(amp_p)"), kVictimRise, kAggressor1Rise) +
                  mean(column(traces, "v(amp_n)"), kVictimRise, kAggressor1Rise));
}

// The clock edges that the decision runs replay: clk's rising edge for the strobe pulse two
// periods after the marker, and clkb's next rising edge, both while delay code 0 still holds
struct ReplayEdges {
    Trace clk, clkb;
    double clk_edge = 0, clkb_edge = 0;
};

ReplayEdges replay_edges(const std::string &wave, double vdd) {
    auto traces = read_wrdata(wave);
    ReplayEdges out;
    out.clk = column(traces, "v(clk)");
    out.clkb = column(traces, "v(clkb)");
    std::vector<double> edges = crossings(out.clk, 0.5 * vdd, Edge::Rising, 0, kFirstSlot + kCoarseSlot);
    double after_gap = -1;
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (edges[k] < kFirstSlot && edges[k] - edges[k - 1] > 1.5 * kPeriod)
            after_gap = edges[k];
    if (after_gap < 0)
        fail("strobe run: no gap in clk for the missing RDQS pulse");
    auto next = std::find_if(edges.begin(), edges.end(), [&](double t) { return t > after_gap + 1.5 * kPeriod; });
    if (next == edges.end())
        fail("strobe run: no clk edge two periods after the marker");
    out.clk_edge = *next;
    std::vector<double> later = crossings(out.clkb, 0.5 * vdd, Edge::Rising, out.clk_edge, out.clk_edge + kPeriod);
    if (later.empty())
        fail("strobe run: no clkb edge after clk's at " + number(out.clk_edge / ns) + " ns");
    out.clkb_edge = later.front();
    if (out.clkb_edge + 0.5 * ns > kFirstSlot + kCoarseSlot)
        fail("strobe run: the replayed clock edges reach past delay code 0");
    return out;
}

void measure_slicer(const std::string &wave, BlockFigures &f) {
    auto traces = read_wrdata(wave);
    const Trace &clock = column(traces, "v(clk)");
    const Trace &q = column(traces, "v(q)");
    std::vector<double> edges = crossings(clock, 0.5 * f.vdd, Edge::Rising, 0.5 * ns, (2 * kRampSteps + 1) * kPeriod);
    std::vector<double> up_levels, down_levels;
    std::vector<int> up, down;
    for (int k = 0; k < 2 * kRampSteps; ++k) {
        double nominal = 1.275 * ns + k * kPeriod;
        auto it = std::find_if(edges.begin(), edges.end(), [&](double t) { return std::fabs(t - nominal) < 0.2 * ns; });
        if (it == edges.end())
            fail("slicer run: no clock edge near " + number(nominal / ns) + " ns");
        int step = k < kRampSteps ? k : 2 * kRampSteps - 1 - k;
        double input = (step - kRampSteps / 2) * kRampStep;
        int decision = sample(q, *it + 0.6 * ns) > 0.5 * f.vdd ? 1 : 0;
        (k < kRampSteps ? up_levels : down_levels).push_back(input);
        (k < kRampSteps ? up : down).push_back(decision);
    }
    // a slicer that decides backwards is measured as it is, and the model follows it
    if (up.back() == down.back())
        fail("slicer run: the slicer decides " + std::to_string(up.back()) + " at both ends of the ramp");
    f.slicer_polarity = up.back() == 1 ? 1 : -1;
    double rising = flip_level(up_levels, up, up.back());
    double falling = flip_level(down_levels, down, down.back());
    f.slicer_offset = 0.5 * (rising + falling);
    f.slicer_sensitivity = std::max(std::fabs(rising - falling), kRampStep);
}

void measure_dc(const std::string &deck, const std::string &vref, const std::string &gain_wave, BlockFigures &f) {
    f.vref_table = table(log_figures(vref), "vref_table", kVrefCodes, vref);
    auto found = log_figures(deck);
    std::vector<double> probes = table(found, "trim_probe", kTrimProbes, deck);
    f.trim_table = trim_table(probes);
    f.amp_output_level = table(found, "amp_output_level", 1, deck)[0];
    double level = table(found, "vref_run", 1, deck)[0];

    // small-signal gain at the zero crossing, and where it sits against VREF
    auto traces = read_wrdata(gain_wave);
    const Trace &y = column(traces, "slicer_input");
    std::vector<double> zero = crossings(y, 0, Edge::Rising, y.time.front(), y.time.back());
    if (zero.size() != 1)
        fail("dc run: the slicer input crosses zero " + std::to_string(zero.size()) + " times over the input sweep");
    f.amp_offset = zero[0] - level;
    double dv = 2e-3;
    f.amp_gain = (sample(y, zero[0] + dv) - sample(y, zero[0] - dv)) / (2 * dv);
}

// Each slot's level and stb_p - stb_n over its last kLevelRead, the level a rail or an error
void measure_levels(const std::string &wave, int first, BlockFigures &f) {
    auto traces = read_wrdata(wave);
    const Trace &level = column(traces, "v(stb_level)");
    Trace output = difference(column(traces, "v(xrx.stb_p)"), column(traces, "v(xrx.stb_n)"));
    const std::vector<int> codes = level_codes(first);
    std::vector<int> up, down;
    f.strobe_output.clear();
    for (std::size_t k = 0; k < codes.size(); ++k) {
        const double end = kLevelStart + (k + 1) * kLevelSlot;
        const double pin = mean(level, end - kLevelRead, end);
        if (pin > 0.1 * f.vdd && pin < 0.9 * f.vdd)
            fail("level run: stb_level sits at " + number(pin) + " V at strobe trim " + std::to_string(codes[k]));
        const int high = pin > 0.5 * f.vdd ? 1 : 0;
        if (static_cast<int>(k) < kLevelCodes) {
            up.push_back(high);
            f.strobe_output.push_back(mean(output, end - kLevelRead, end));
        } else {
            down.push_back(high);
        }
    }
    const StrobeFlips flips = strobe_flips(first, up, down);
    f.strobe_window_first = first;
    f.strobe_level_rise = flips.rise;
    f.strobe_level_fall = flips.fall;
}

// pad crossings of the periodic strobe, nearest to t
double nearest(const std::vector<double> &times, double t) {
    if (times.empty())
        fail("strobe run: no pad crossings");
    return *std::min_element(times.begin(), times.end(),
                             [&](double a, double b) { return std::fabs(a - t) < std::fabs(b - t); });
}

void measure_strobe(const std::string &wave, const StrobePlan &plan, BlockFigures &f) {
    auto traces = read_wrdata(wave);
    Trace pad = difference(column(traces, "v(rdqs_t_pad)"), column(traces, "v(rdqs_c_pad)"));
    const double half = 0.5 * f.vdd;
    std::vector<double> pad_rise = crossings(pad, 0, Edge::Rising, 0, plan.stop);
    std::vector<double> pad_fall = crossings(pad, 0, Edge::Falling, 0, plan.stop);

    // memory source to pad, over the steady pulses after the marker
    double sum_rise = 0, sum_fall = 0;
    int count = 0;
    for (int m = 3; m < 8; ++m) {
        double source = kMarker + m * kPeriod;
        sum_rise += nearest(pad_rise, source + 0.1 * ns) - source;
        sum_fall += nearest(pad_fall, source + kUi + 0.1 * ns) - source - kUi;
        ++count;
    }
    f.strobe_pad_rise = sum_rise / count;
    f.strobe_pad_fall = sum_fall / count;

    for (int side = 0; side < 2; ++side) {
        const Trace &clock = column(traces, side == 0 ? "v(clk)" : "v(clkb)");
        const std::vector<double> &pads = side == 0 ? pad_rise : pad_fall;
        std::vector<double> edges = crossings(clock, half, Edge::Rising, 0, plan.stop);

        // the missing pulse shows as a gap, and the edge after it belongs to the pulse after the marker
        double after_gap = -1;
        for (std::size_t k = 1; k < edges.size(); ++k)
            if (edges[k] < kFirstSlot && edges[k] - edges[k - 1] > 1.5 * kPeriod)
                after_gap = edges[k];
        if (after_gap < 0)
            fail(std::string("strobe run: no gap in ") + (side == 0 ? "clk" : "clkb") +
                 " for the missing RDQS pulse (the gate may not have opened)");
        double marker_pad = nearest(pads, kMarker + kPeriod + (side == 0 ? 0 : kUi) + f.strobe_pad_rise);
        double absolute = after_gap - marker_pad;

        std::vector<double> wrapped;
        for (const auto &window : plan.windows) {
            std::vector<double> in_window = crossings(clock, half, Edge::Rising, window.start, window.end);
            if (in_window.empty())
                fail(std::string("strobe run: no ") + (side == 0 ? "clk" : "clkb") +
                     " edge in the window of delay code " + std::to_string(window.code));
            wrapped.push_back(in_window.back() - nearest(pads, in_window.back() - absolute));
        }
        std::vector<double> measured = unwrap(wrapped, absolute, kPeriod);
        std::map<int, double> at;
        for (std::size_t k = 0; k < plan.windows.size(); ++k)
            at[plan.windows[k].code] = measured[k];
        std::vector<double> delays = compose_delays(at);
        for (int fine = 1; fine < 8; ++fine) {
            double first = at[kFineRows[0] * 8 + fine] - at[kFineRows[0] * 8];
            double last = at[kFineRows[1] * 8 + fine] - at[kFineRows[1] * 8];
            f.fine_row_difference = std::max(f.fine_row_difference, std::fabs(first - last));
        }
        double decision = side == 0 ? f.decision_delay_rise : f.decision_delay_fall;
        auto &out = side == 0 ? f.decision_rise : f.decision_fall;
        out.clear();
        for (double d : delays)
            out.push_back(d + decision);
    }
}

}  // namespace

double flip_level(const std::vector<double> &levels, const std::vector<int> &decisions, int wanted) {
    if (levels.size() != decisions.size() || levels.size() < 2)
        fail("flip_level: needs one decision a level");
    std::size_t first_wanted = levels.size();
    for (std::size_t k = levels.size(); k-- > 0;) {
        if (decisions[k] != wanted)
            break;
        first_wanted = k;
    }
    if (first_wanted == levels.size() || first_wanted == 0)
        fail("flip_level: the ramp does not flip the slicer to " + std::to_string(wanted));
    return 0.5 * (levels[first_wanted - 1] + levels[first_wanted]);
}

std::vector<double> trim_table(const std::vector<double> &probes) {
    if (static_cast<int>(probes.size()) != kTrimProbes)
        fail("trim_table: needs codes 64 and 63 and the six codes with one bit taken from each");
    const double upper = probes[12], lower = probes[13];
    std::vector<double> out;
    for (int code = 0; code < kTrimCodes; ++code) {
        double level = code >= 64 ? upper : lower;
        for (int bit = 0; bit < 6; ++bit) {
            if (code >= 64 && ((code >> bit) & 1))
                level += probes[bit] - upper;
            if (code < 64 && !((code >> bit) & 1))
                level += probes[6 + bit] - lower;
        }
        out.push_back(level);
    }
    return out;
}

int level_window_first(const std::vector<double> &trim_table) {
    if (static_cast<int>(trim_table.size()) != kTrimCodes)
        fail("level_window_first: needs the trim table of all 128 codes");
    int balance = 0;
    for (int code = 1; code < kTrimCodes; ++code)
        if (std::fabs(trim_table[code]) < std::fabs(trim_table[balance]))
            balance = code;
    return std::clamp(balance - kLevelCodes / 2, 0, kTrimCodes - kLevelCodes);
}

StrobeFlips strobe_flips(int first, const std::vector<int> &up, const std::vector<int> &down) {
    if (static_cast<int>(up.size()) != kLevelCodes || static_cast<int>(down.size()) != kLevelCodes)
        fail("strobe_flips: needs " + std::to_string(kLevelCodes) + " levels each way");
    if (first < 0 || first + kLevelCodes > kTrimCodes)
        fail("strobe_flips: the window leaves the trim codes");
    for (std::size_t k = 0; k < up.size(); ++k)
        if ((up[k] != 0 && up[k] != 1) || (down[k] != 0 && down[k] != 1))
            fail("strobe_flips: a level is neither 0 nor 1");

    // the pass's own order: up from first, down from the window's last code
    auto turn = [&](const std::vector<int> &levels, int from, const char *pass) {
        int changes = 0, at = -1;
        for (std::size_t k = 1; k < levels.size(); ++k)
            if (levels[k] != levels[k - 1]) {
                ++changes;
                at = static_cast<int>(k);
            }
        if (changes > 1)
            fail(std::string("strobe_flips: the level changes ") + std::to_string(changes) + " times on the way " + pass);
        if (changes == 1 && levels[at] != from)
            fail(std::string("strobe_flips: the level turns the wrong way on the way ") + pass);
        return at;
    };
    StrobeFlips out;
    const int last = first + kLevelCodes - 1;
    const int rise_at = turn(up, 1, "up");
    out.rise = rise_at >= 0 ? first + rise_at : (up.front() == 1 ? 0 : kTrimCodes);
    const int fall_at = turn(down, 0, "down");
    out.fall = fall_at >= 0 ? last - fall_at : (down.front() == 0 ? kTrimCodes - 1 : -1);
    if (out.fall >= out.rise)
        fail("strobe_flips: the level turns low going down at code " + std::to_string(out.fall) +
             ", at or above where it turned high going up (" + std::to_string(out.rise) + ")");
    return out;
}

std::vector<double> compose_delays(const std::map<int, double> &measured) {
    const int first = kFineRows[0] * 8, last = kFineRows[1] * 8;
    for (int coarse = 0; coarse < 16; ++coarse)
        if (!measured.count(coarse * 8))
            fail("compose_delays: coarse code " + std::to_string(coarse) + " was not measured");
    std::vector<double> out(kDelayCodes);
    for (int fine = 0; fine < 8; ++fine) {
        if (!measured.count(first + fine) || !measured.count(last + fine))
            fail("compose_delays: fine code " + std::to_string(fine) + " was not measured at both coarse rows");
        double step_first = measured.at(first + fine) - measured.at(first);
        double step_last = measured.at(last + fine) - measured.at(last);
        for (int coarse = 0; coarse < 16; ++coarse) {
            double share = double(coarse - kFineRows[0]) / (kFineRows[1] - kFineRows[0]);
            out[coarse * 8 + fine] = measured.at(coarse * 8) + (1 - share) * step_first + share * step_last;
        }
    }
    return out;
}

std::vector<double> unwrap(const std::vector<double> &delays, double first, double period) {
    std::vector<double> out;
    double previous = first;
    for (double d : delays) {
        double k = std::round((previous - d) / period);
        out.push_back(d + k * period);
        previous = out.back();
    }
    return out;
}

StrobePlan strobe_plan(double vdd) {
    StrobePlan plan;
    plan.en.push_back({1.5 * ns, vdd});
    double slot = kFirstSlot;
    auto step = [&](int code, double length) {
        // fine bits are code bits 0 to 2, coarse bits 3 to 6
        for (int bit = 0; bit < 7; ++bit)
            plan.code_bits[bit].push_back({slot, ((code >> bit) & 1) ? vdd : 0});
        slot += length;
        plan.windows.push_back({code, slot - kWindow, slot});
    };
    for (int coarse = 0; coarse < 16; ++coarse) {
        step(coarse * 8, kCoarseSlot);
        if (std::find(std::begin(kFineRows), std::end(kFineRows), coarse) == std::end(kFineRows))
            continue;
        for (int fine = 1; fine < 8; ++fine)
            step(coarse * 8 + fine, kFineSlot);
    }
    plan.stop = slot + 0.2 * ns;
    return plan;
}

BlockFigures run_blocks(const RunSetup &s) {
    BlockFigures f;
    f.corner = s.corner;
    f.vdd = s.vdd;
    auto run = [&](const std::vector<std::string> &decks) {
        if (!s.reuse)
            f.cpu_seconds += run_ngspice(decks, s.jobs);
        for (const auto &deck : decks)
            check_log(deck);
    };

    // dc first, since the slicer run needs the amplifier's output level
    const std::string dc = s.dir + "/dc.sp", vref = s.dir + "/vref.sp";
    write_file(dc, dc_deck(s));
    write_file(vref, vref_deck(s));
    run({dc, vref});
    measure_dc(dc, vref, s.dir + "/gain.txt", f);

    // the edge, slicer and strobe runs stand alone
    const std::string edge = s.dir + "/edge.sp", slicer = s.dir + "/slicer.sp", strobe = s.dir + "/strobe.sp";
    StrobePlan plan = strobe_plan(s.vdd);
    write_file(edge, edge_deck(s));
    write_file(slicer, slicer_deck(s, f.amp_output_level));
    write_file(strobe, strobe_deck(s, plan));
    const std::string levels = s.dir + "/level.sp";
    const int first = level_window_first(f.trim_table);
    write_file(levels, level_deck(s, first));
    run({strobe, edge, slicer, levels});
    measure_levels(s.dir + "/level.txt", first, f);
    measure_slicer(s.dir + "/slicer.txt", f);
    measure_edges(s.dir + "/edge.txt", f);

    // Each slicer's decision delay on the strobe run's own clock edges, with the slicer input
    // stepped about the amplifier's output level under data, as the lane measures its own
    const ReplayEdges replay = replay_edges(s.dir + "/strobe.txt", s.vdd);
    const double common_mode = output_common_mode(s.dir + "/edge.txt");
    const DecisionDeckSetup cells{s.header, s.netlist, {}, s.vdd};
    const std::string rising = s.dir + "/decision_rising", falling = s.dir + "/decision_falling";
    const int polarity = f.slicer_polarity > 0 ? 1 : -1;
    write_file(rising + ".sp",
               decision_delay_deck(cells, replay.clk, replay.clk_edge, common_mode, polarity, rising + ".txt"));
    write_file(falling + ".sp",
               decision_delay_deck(cells, replay.clkb, replay.clkb_edge, common_mode, polarity, falling + ".txt"));
    run({rising + ".sp", falling + ".sp"});
    f.decision_delay_rise = read_decision_delay(rising + ".txt");
    f.decision_delay_fall = read_decision_delay(falling + ".txt");
    measure_strobe(s.dir + "/strobe.txt", plan, f);
    return f;
}

}  // namespace culvo
