// Lane decks: each direction of the slice with its channel and the memory-end bench
#include "lane_deck.h"

#include <cmath>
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
constexpr double kMeteringStep = 50e-12;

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

const std::vector<std::string> &write_half_ports() {
    static const std::vector<std::string> ports = {"d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "ck1g",
                                                   "rst_n_tx", "ck250_tx", "slew0", "slew1", "oe", "dq_core",
                                                   "vdd_tx", "0"};
    return ports;
}

const std::vector<std::string> &read_half_ports() {
    static const std::vector<std::string> ports = {
        "dq_core", "rdqs_t_pad", "rdqs_c_pad", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck250_rx",
        "stb_level", "rst_n_rx", "cal", "cal_stb", "vref0", "vref1", "vref2", "vref3", "vref4", "vref5", "trim0", "trim1",
        "trim2", "trim3", "trim4", "trim5", "trim6", "strim0", "strim1", "strim2", "strim3", "strim4", "strim5",
        "strim6", "coarse0", "coarse1", "coarse2", "coarse3", "fine0", "fine1", "fine2", "swap", "en", "vdd_rx",
        "vdd_stb", "0"};
    return ports;
}

void preamble(std::ostringstream &deck, const DeckSetup &setup, const char *title,
              const std::vector<const char *> &parents) {
    deck << title << "\n";
    deck << ".include " << setup.header << "\n";
    deck << ".include " << setup.netlist << "\n";
    for (const auto &file : setup.extra_includes) deck << ".include " << file << "\n";
    for (const char *parent : parents) deck << ".include " << setup.root << "/" << parent << "\n";
    deck << "\n* supplies, one net a path for the energy split\n";
    deck << "vtx vdd_tx 0 " << number(setup.vdd) << "\n";
    deck << "vrx vdd_rx 0 " << number(setup.vdd) << "\n";
    deck << "vstb vdd_stb 0 " << number(setup.vdd) << "\n";
    deck << "vhi code_hi 0 " << number(setup.vdd) << "\n";
}

// the DQ pad, shared by both halves
void dq_pad(std::ostringstream &deck) {
    deck << "\n* DQ pad and its core net, about 100 um of metal 3 to the driver and amplifier (estimate)\n";
    deck << "xpdq dq_pad dq_core vdd_tx 0 culvo_pad\n";
    deck << "cw_dq_core dq_core 0 20f\n";
}

// static code inputs, each through 1 kohm from a rail, as a logic output would hold them
void static_levels(std::ostringstream &deck, std::map<std::string, int> levels) {
    deck << "\n* static codes and modes\n";
    for (const auto &[port, level] : levels)
        deck << "rc_" << port << " " << port << (level ? " code_hi" : " 0") << " 1k\n";
}

std::map<std::string, int> read_levels(const Codes &codes) {
    check_codes(codes);
    std::map<std::string, int> levels;
    code_bits(levels, "vref", codes.vref, 6);
    code_bits(levels, "trim", codes.trim, 7);
    code_bits(levels, "strim", codes.strobe_trim, 7);
    code_bits(levels, "coarse", codes.coarse, 4);
    code_bits(levels, "fine", codes.fine, 3);
    levels["swap"] = codes.swap;
    levels["cal"] = 0;
    levels["cal_stb"] = 0;
    return levels;
}

std::map<std::string, int> write_levels(const Codes &codes, bool output_enable) {
    check_codes(codes);
    std::map<std::string, int> levels;
    code_bits(levels, "slew", codes.slew, 2);
    levels["oe"] = output_enable ? 1 : 0;
    return levels;
}

void instance(std::ostringstream &deck, const char *name, const std::vector<std::string> &ports, const char *cell) {
    deck << "\n" << name;
    std::size_t column = std::string(name).size();
    for (const auto &port : ports) {
        if (column + port.size() > 100) {
            deck << "\n+";
            column = 1;
        }
        deck << " " << port;
        column += port.size() + 1;
    }
    deck << " " << cell << "\n";
}

void logic_loads(std::ostringstream &deck, bool read) {
    deck << "\n* logic inputs\n";
    if (read)
        for (const char *load : {"q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "ck250_rx", "stb_level"})
            deck << "cl_" << load << " " << load << " 0 5f\n";
    else
        deck << "cl_ck250_tx ck250_tx 0 20f\n";
}

void bench_clock(std::ostringstream &deck, double vdd) {
    deck << "\n* 1 GHz bench clock, 30 ps edges through 50 ohm\n";
    deck << "vck ck1g_src 0 pulse(0 " << number(vdd) << " 0.5n 30p 30p 470p 1n)\n";
    deck << "rck ck1g_src ck1g 50\n";
}

// A neighbouring host lane's serialiser output, 100 ohm into an inverter pair whose second
// stage is culvo_mux2's output inverter, as in the crosstalk bench.
void mux_output_subckt(std::ostringstream &deck) {
    deck << "\n* serialiser output stand-in for the lanes beside this one\n";
    deck << ".subckt mux_output in out vdd vss\n";
    deck << "rsource in in_r 100\n";
    deck << "xp1 mid in_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n";
    deck << "xn1 mid in_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n";
    deck << "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3\n";
    deck << "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n";
    deck << "* estimate: wire to din\n";
    deck << "cw_out out vss 5f\n";
    deck << ".ends mux_output\n";
}

// One host lane's write driver at a given slew code, from bits placed like the victim's, through
// its own pad to near_node. The lanes beside this one run from their own supply, so the
// slice's energy stays its own.
void host_driver(std::ostringstream &deck, const std::string &name, const std::string &near_node,
                 const std::string &supply, const std::vector<int> &bits, double start, int slew, double vdd) {
    deck << pwl_source("v" + name, name + "_src", bits, start, kUi, kMemoryEdge, vdd);
    deck << "x" << name << "_mux " << name << "_src " << name << "_din " << supply << " 0 mux_output\n";
    deck << "r" << name << "_slew0 " << name << "_slew0 " << (slew & 1 ? supply : "0") << " 1k\n";
    deck << "r" << name << "_slew1 " << name << "_slew1 " << (slew & 2 ? supply : "0") << " 1k\n";
    deck << "r" << name << "_oe " << name << "_oe " << supply << " 1k\n";
    deck << "x" << name << "_drv " << name << "_din " << name << "_slew0 " << name << "_slew1 " << name << "_oe "
         << name << "_core " << supply << " 0 culvo_drv\n";
    deck << "x" << name << "_pad " << near_node << " " << name << "_core " << supply << " 0 culvo_pad\n";
    deck << "cw_" << name << "_core " << name << "_core 0 20f\n";
}

// a slow step on a control input, through a logic output's impedance
void control_step(std::ostringstream &deck, const std::string &node, double at, double vdd) {
    deck << "v_" << node << " " << node << "_src 0 pwl(0 0 " << number(at) << " 0 " << number(at + 100e-12) << " "
         << number(vdd) << ")\n";
    deck << "r_" << node << " " << node << "_src " << node << " 1k\n";
}

// The eye and the strobe timing move by 10 to 15 ps with a 25 ps step limit, so the measured
// runs keep 10 ps. The runs that only meter energy may take longer steps.
// Plain Newton misses the decks' operating point (at ss_cold even with 1,000 iterations), and
// ngspice's dynamic gmin stepping then took 19,000 iterations and 165 CPU s on the read deck at
// tt. The older stepping of gminsteps reaches it in 180 to 350 iterations.
// Device bypass skips a transistor whose bias has not moved. It left the write figures within
// 0.1 ps and the energies within 1 % at tt and ss_cold, but in the read deck it moved the eye
// height by 2.2 % at tt and the early margin by 3.4 ps at ss_cold, so the read deck runs without.
void control_block(std::ostringstream &deck, const DeckSetup &setup, double stop, const std::string &wave_file,
                   const std::vector<std::string> &vectors, bool bypass, double max_step = 10e-12) {
    deck << "\n.control\nset num_threads=1\n";
    deck << "option method=gear maxord=2 klu" << (setup.dynamic_gmin ? "" : " noopiter gminsteps=20")
         << (bypass && setup.bypass ? " bypass=1" : "");
    if (setup.source_steps > 0) deck << " srcsteps=" << setup.source_steps;
    deck << "\n";
    deck << "tran 10p " << number(stop) << " 0 " << number(max_step) << "\n";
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
    preamble(deck, setup, "* culvo lane, write",
             {"circuits/culvo_ser.sp", "circuits/culvo_slice_tx.sp", "circuits/culvo_amp_in.sp",
              "benches/culvo_channel.sp"});
    const double vdd = setup.vdd;
    bench_clock(deck, vdd);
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
    static_levels(deck, write_levels(setup.codes, true));

    instance(deck, "xtx", write_half_ports(), "culvo_slice_tx");
    dq_pad(deck);
    deck << "\n* read half on the pad: the amplifier's input gate and what it drives\n";
    deck << "xain dq_core vdd_rx 0 culvo_amp_in\n";

    deck << "\n* channel and the memory end's pads\n";
    deck << "xch agg1_near dq_pad agg2_near agg1_far dq_far agg2_far culvo_channel\n";
    deck << "cpad_mem dq_far 0 " << number(kBenchPad) << "\n";
    deck << "cpad_a1 agg1_far 0 " << number(kBenchPad) << "\n";
    deck << "cpad_a2 agg2_far 0 " << number(kBenchPad) << "\n";

    // aggressors switch from the first capture edge on
    mux_output_subckt(deck);
    deck << "\n* host lanes beside DQ, culvo_drv at slew codes 2 and 3 from shifted PRBS7\n";
    deck << "vagg vdd_agg 0 " << number(vdd) << "\n";
    const double aggressor_start = plan.first_capture;
    const int aggressor_bits = static_cast<int>((plan.stop - aggressor_start) / kUi) + 1;
    std::vector<int> line_bits;
    for (int k = 0; k < aggressor_bits; ++k) line_bits.push_back(bits[k % bits.size()]);
    host_driver(deck, "agg1", "agg1_near", "vdd_agg", rotated(line_bits, kAggressorShift1), aggressor_start, 2, vdd);
    host_driver(deck, "agg2", "agg2_near", "vdd_agg", rotated(line_bits, kAggressorShift2), aggressor_start, 3, vdd);
    logic_loads(deck, false);

    control_block(deck, setup, plan.stop, wave_file, {"v(dq_far)", "v(dq_pad)", "v(ck250_tx)", "i(vtx)", "i(vrx)", "i(vstb)"},
                  true);
    return deck.str();
}

std::string read_deck(const DeckSetup &setup, const ReadPlan &plan, const std::vector<int> &bits,
                      const std::string &wave_file) {
    std::ostringstream deck;
    preamble(deck, setup, "* culvo lane, read",
             {"circuits/culvo_des.sp", "circuits/culvo_slice_rx.sp", "circuits/culvo_drv_off.sp",
              "benches/culvo_channel.sp"});
    const double vdd = setup.vdd;

    static_levels(deck, read_levels(setup.codes));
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

    instance(deck, "xrx", read_half_ports(), "culvo_slice_rx");
    dq_pad(deck);
    deck << "\n* write half on the pad: the driver's output devices, off\n";
    deck << "xdoff dq_core vdd_tx 0 culvo_drv_off\n";
    logic_loads(deck, true);

    control_block(deck, setup, plan.stop, wave_file,
                  {"v(xrx.amp_p)", "v(xrx.amp_n)", "v(xrx.clk)", "v(xrx.clkb)", "v(xrx.xslr.outp)",
                   "v(xrx.xslr.outn)", "v(xrx.xslf.outp)", "v(xrx.xslf.outn)", "v(xrx.vref)", "v(q0)", "v(q1)",
                   "v(q2)", "v(q3)", "v(q4)", "v(q5)", "v(q6)", "v(q7)", "v(ck250_rx)", "v(dq_pad)", "i(vtx)",
                   "i(vrx)", "i(vstb)"},
                  false);
    return deck.str();
}

std::string read_half_in_write_deck(const DeckSetup &setup, double stop, const std::vector<int> &bits,
                                    const std::string &wave_file) {
    std::ostringstream deck;
    preamble(deck, setup, "* culvo lane, read half beside a write",
             {"circuits/culvo_des.sp", "circuits/culvo_slice_rx.sp", "benches/culvo_channel.sp"});
    const double vdd = setup.vdd;

    // strobe gated and the deserialiser held, as the logic leaves them outside a read
    std::map<std::string, int> levels = read_levels(setup.codes);
    levels["en"] = 0;
    levels["rst_n_rx"] = 0;
    for (const auto &[port, level] : write_levels(setup.codes, true)) levels[port] = level;
    static_levels(deck, levels);

    // The serialiser is left out, so a stand-in for its output mux feeds the write driver. Only
    // the read half's supplies are metered here.
    mux_output_subckt(deck);
    deck << "\n* write data from culvo_drv at the trained slew code, into the channel and the memory pad\n";
    std::vector<int> line_bits;
    const int count = static_cast<int>(std::ceil(stop / kUi));
    for (int k = 0; k < count; ++k) line_bits.push_back(bits[k % bits.size()]);
    deck << pwl_source("vdq", "dq_src", line_bits, 1e-9, kUi, kMemoryEdge, vdd);
    deck << "xdq_mux dq_src dq_din vdd_tx 0 mux_output\n";
    deck << "xdrv dq_din slew0 slew1 oe dq_core vdd_tx 0 culvo_drv\n";
    deck << "xch agg1_near dq_pad agg2_near agg1_far dq_far agg2_far culvo_channel\n";
    for (const char *node : {"dq_far", "agg1_far", "agg2_far", "agg1_near", "agg2_near"})
        deck << "cpad_" << node << " " << node << " 0 " << number(kBenchPad) << "\n";
    deck << "\n* strobe pads idle, held by the memory end\n";
    deck << "rst rdqs_t_pad 0 " << number(kMemoryOhms) << "\nrsc rdqs_c_pad code_hi " << number(kMemoryOhms) << "\n";

    instance(deck, "xrx", read_half_ports(), "culvo_slice_rx");
    dq_pad(deck);
    logic_loads(deck, true);

    // Without bypass, which saved 5 % here at tt, and with ngspice's own dynamic gmin stepping. With
    // the older stepping both gmin and source stepping missed this deck's operating point at ff_cold
    // with the image's ngspice, and its transient operating point then ran on without an end.
    DeckSetup own = setup;
    own.dynamic_gmin = true;
    control_block(deck, own, stop, wave_file, {"v(dq_pad)", "i(vtx)", "i(vrx)", "i(vstb)"}, false, kMeteringStep);
    return deck.str();
}

std::string write_half_in_read_deck(const DeckSetup &setup, const WritePlan &plan, const std::string &wave_file) {
    std::ostringstream deck;
    preamble(deck, setup, "* culvo lane, write half beside a read", {"circuits/culvo_ser.sp", "circuits/culvo_slice_tx.sp"});
    const double vdd = setup.vdd;

    // ck250_tx keeps the logic's word clock running, so the serialiser stays clocked
    bench_clock(deck, vdd);
    control_step(deck, "rst_n_tx", plan.reset_release, vdd);
    deck << "\n* logic outputs held low\n";
    for (int lane_bit = 0; lane_bit < 8; ++lane_bit) deck << "rd" << lane_bit << " d" << lane_bit << " 0 2k\n";
    static_levels(deck, write_levels(setup.codes, false));

    instance(deck, "xtx", write_half_ports(), "culvo_slice_tx");
    deck << "\n* pad side held still, the read run meters the pad's own charge\n";
    deck << "rdq dq_core 0 1k\n";
    logic_loads(deck, false);

    control_block(deck, setup, plan.stop, wave_file, {"v(ck250_tx)", "i(vtx)", "i(vrx)", "i(vstb)"}, true, kMeteringStep);
    return deck.str();
}

}  // namespace culvo
