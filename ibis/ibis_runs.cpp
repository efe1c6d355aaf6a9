// ngspice runs behind the IBIS file: sweeps, waveforms and pin capacitance at one corner
#include "ibis_runs.h"

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "../meas/culvo_meas.h"

namespace culvo {

namespace {

// The sweep source sits behind 1 ohm, like a bench supply with its sense resistor. Through the
// ESD diodes it holds the pad about 1 V beyond either rail at the sweep's ends, so the tables
// end there and not at -Vcc and 2 Vcc.
constexpr double kSweepOhms = 1.0;
constexpr double kSweepStep = 0.02;
constexpr double kFixtureOhms = 50.0;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

std::string include_line(const std::string &pdk, const std::string &file) {
    return ".include " + pdk + "/sky130A/libs.tech/combined/" + file + "\n";
}

}  // namespace

const std::vector<IbisCorner> &ibis_corners() {
    static const std::vector<IbisCorner> corners = {
        {"tt", "tt", "typical", 1.80, 27, kTyp},
        {"ss_hot", "ss", "high", 1.71, 125, kMin},
        {"ff_cold", "ff", "low", 1.89, -40, kMax},
    };
    return corners;
}

std::string corner_header(const IbisCorner &corner, const std::string &pdk_root) {
    if (pdk_root.empty()) throw std::runtime_error("PDK_ROOT is not set");
    const std::string nominal = corner.resistors == "typical" ? "nom" : corner.resistors;
    const std::string rescap = "res_" + corner.resistors + "__cap_" + corner.resistors;
    std::ostringstream text;
    text << "* " << corner.name << ": " << corner.process << ", " << number(corner.vdd) << " V, "
         << number(corner.temp) << " C, resistors and capacitors " << corner.resistors << "\n";
    text << ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
            ".param process_mc_factor=1\n.param mismatch_factor=1\n";
    text << include_line(pdk_root, "continuous/parameters_fet_" + corner.process + ".spice");
    text << include_line(pdk_root, "continuous/parameters_res_" + nominal + ".spice");
    text << include_line(pdk_root, "continuous/parameters_cap_" + nominal + ".spice");
    for (const char *part : {"global", "fet", "bjt", "diodes", "resistors", "capacitors"})
        text << include_line(pdk_root, std::string("continuous/models_") + part + ".spice");
    text << include_line(pdk_root, "corners/" + corner.process + ".spice");
    text << include_line(pdk_root, "corners/" + corner.process + "/specialized_cells.spice");
    text << include_line(pdk_root, "rescap/" + rescap + ".spice");
    text << include_line(pdk_root, "rescap/" + rescap + "__lin.spice");
    text << ".temp " << number(corner.temp) << "\n";
    return text.str();
}

std::string characterisation_deck(const IbisCorner &corner, const std::string &root, const std::string &header,
                                  const std::string &dir) {
    const std::string v = number(corner.vdd);
    std::ostringstream deck;
    deck << "* culvo IBIS runs at " << corner.name << "\n";
    deck << ".include " << header << "\n";
    for (const char *cell : {"culvo_drv", "culvo_pad", "culvo_amp_in"})
        deck << ".include " << root << "/circuits/" << cell << ".sp\n";

    deck << "\nvsup vdd 0 " << v << "\nvhi code_hi 0 " << v << "\n";
    deck << "\n* slew code 2 and oe through 1 kohm, as the logic holds them\n";
    deck << "voe oe_src 0 " << v << "\nroe oe_src oe 1k\nrslew0 slew0 0 1k\nrslew1 slew1 code_hi 1k\n";

    deck << "\n* serialiser output stand-in: 100 ohm into an inverter pair, as in the driver bench\n";
    deck << "vpat_level pat_level 0 0\n";
    deck << "vpat_edge pat pat_level pulse(0 " << v << " " << number(kStimulus) << " 40p 40p 10n 20n)\n";
    deck << "rpat pat pat_r 100\n";
    deck << "xpsa sa pat_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n";
    deck << "xnsa sa pat_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n";
    deck << "xpsb din sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n";
    deck << "xnsb din sa 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n";
    deck << "cw_din din 0 3f\n";

    deck << "\n* DQ pin: driver, pad and the read amplifier's input on the core net\n";
    deck << "xdrv din slew0 slew1 oe core vdd 0 culvo_drv\n";
    deck << "xpad bump core vdd 0 culvo_pad\n";
    deck << "xain core vdd 0 culvo_amp_in\n";
    deck << "* estimate: pad to driver and amplifier, as in the lane decks\n";
    deck << "cw_core core 0 20f\n";
    deck << "vfix fix 0 0 ac 1\nrfix fix bump " << number(kSweepOhms) << "\n";

    deck << "\n* receiver pin (RDQS): pad and one amplifier input\n";
    deck << "xpad_rx bump_rx core_rx vdd 0 culvo_pad\n";
    deck << "xain_rx core_rx vdd 0 culvo_amp_in\n";
    deck << "cw_core_rx core_rx 0 20f\n";
    deck << "vfix_rx fix_rx 0 0 ac 1\nrfix_rx fix_rx bump_rx " << number(kSweepOhms) << "\n";

    const std::string sweep = "-" + v + " " + number(2 * corner.vdd) + " " + number(kSweepStep);
    deck << "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\n";

    deck << "\n* V-I sweeps: driving high, low, then disabled\n";
    deck << "alter vpat_level dc = " << v << "\n";
    deck << "dc vfix " << sweep << "\nwrdata " << dir << "/dc_high.txt v(bump) i(vfix)\n";
    deck << "alter vpat_level dc = 0\n";
    deck << "dc vfix " << sweep << "\nwrdata " << dir << "/dc_low.txt v(bump) i(vfix)\n";
    deck << "alter voe dc = 0\n";
    deck << "dc vfix " << sweep << "\nwrdata " << dir << "/dc_off.txt v(bump) i(vfix)\n";
    deck << "dc vfix_rx " << sweep << "\nwrdata " << dir << "/dc_receiver.txt v(bump_rx) i(vfix_rx)\n";

    deck << "\n* pin admittance at mid-rail, DQ driver disabled\n";
    deck << "alter vfix dc = " << number(corner.vdd / 2) << "\n";
    deck << "alter vfix_rx dc = " << number(corner.vdd / 2) << "\n";
    deck << "ac lin 1 " << number(kAcHertz) << " " << number(kAcHertz) << "\n";
    for (const char *pin : {"", "_rx"}) {
        std::string name = *pin ? "receiver" : "dq";
        deck << "let vr = real(v(bump" << pin << "))\nlet vi = imag(v(bump" << pin << "))\n";
        deck << "let ir = -real(i(vfix" << pin << "))\nlet ii = -imag(i(vfix" << pin << "))\n";
        deck << "echo \"$&vr $&vi $&ir $&ii\" > " << dir << "/ac_" << name << ".txt\n";
    }

    deck << "\n* edges into 50 ohm to ground and to the supply\n";
    deck << "alter voe dc = " << v << "\n";
    deck << "alter rfix resistance = " << number(kFixtureOhms) << "\n";
    const std::string run = "tran 1p " + number(kStimulus + kEdgeRun) + " 0 1p\n";
    for (int edge = 0; edge < 2; ++edge) {
        const bool rising = edge == 0;
        deck << "alter vpat_level dc = " << (rising ? "0" : v) << "\n";
        deck << "alter @vpat_edge[pulse] = [ 0 " << (rising ? "" : "-") << v << " " << number(kStimulus)
             << " 40p 40p 10n 20n ]\n";
        for (int fixture = 0; fixture < 2; ++fixture) {
            deck << "alter vfix dc = " << (fixture == 0 ? "0" : v) << "\n" << run;
            deck << "linearize v(bump)\nwrdata " << dir << "/" << (rising ? "rise" : "fall")
                 << (fixture == 0 ? "_gnd" : "_vdd") << ".txt v(bump)\n";
        }
    }
    deck << "quit\n.endc\n.end\n";
    return deck.str();
}

Sweep read_sweep(const std::string &path, const std::string &volts, const std::string &source) {
    auto traces = read_wrdata(path);
    const Trace &v = column(traces, volts);
    const Trace &i = column(traces, source);
    Sweep sweep;
    sweep.volts = v.value;
    // ngspice's source current runs into its + node, so the pin's current is its negative
    for (double amps : i.value) sweep.amps.push_back(-amps);
    if (sweep.volts.size() < 2 || sweep.volts.size() != sweep.amps.size())
        throw std::runtime_error(path + ": sweep too short");
    return sweep;
}

namespace {

double capacitance_file(const std::string &path) {
    std::ifstream in(path);
    double vr, vi, ir, ii;
    if (!(in >> vr >> vi >> ir >> ii)) throw std::runtime_error(path + ": expected four numbers");
    return capacitance_from_ac(kAcHertz, vr, vi, ir, ii);
}

Edge50 read_edge(const std::string &path) {
    auto traces = read_wrdata(path);
    const Trace &pad = column(traces, "v(bump)");
    Edge50 edge;
    for (std::size_t k = 0; k < pad.time.size(); ++k) {
        if (pad.time[k] < kStimulus - 1e-15) continue;
        edge.time.push_back(pad.time[k] - kStimulus);
        edge.volts.push_back(pad.value[k]);
    }
    if (edge.time.size() < 100) throw std::runtime_error(path + ": edge run too short");
    return edge;
}

}  // namespace

CornerRuns read_corner_runs(const std::string &dir) {
    CornerRuns runs;
    runs.high = read_sweep(dir + "/dc_high.txt", "v(bump)", "i(vfix)");
    runs.low = read_sweep(dir + "/dc_low.txt", "v(bump)", "i(vfix)");
    runs.off = read_sweep(dir + "/dc_off.txt", "v(bump)", "i(vfix)");
    runs.receiver = read_sweep(dir + "/dc_receiver.txt", "v(bump_rx)", "i(vfix_rx)");
    runs.c_comp_dq = capacitance_file(dir + "/ac_dq.txt");
    runs.c_comp_receiver = capacitance_file(dir + "/ac_receiver.txt");
    runs.rise_gnd = read_edge(dir + "/rise_gnd.txt");
    runs.rise_vdd = read_edge(dir + "/rise_vdd.txt");
    runs.fall_gnd = read_edge(dir + "/fall_gnd.txt");
    runs.fall_vdd = read_edge(dir + "/fall_vdd.txt");
    return runs;
}

}  // namespace culvo
