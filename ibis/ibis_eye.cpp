// ibis_eye: the write eye at the memory pad, from the transistors and from the IBIS file
#include <sys/resource.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/culvo_meas.h"
#include "ibis_drive.h"
#include "ibis_tables.h"

using namespace culvo;

namespace {

constexpr double kUi = 500e-12;
constexpr double kFirstEdge = 1e-9;
constexpr double kInputEdge = 40e-12;
constexpr int kLeadBits = 6;
constexpr int kEyeBits = 127;
constexpr int kBits = kLeadBits + kEyeBits + 4;
constexpr double kBenchPad = 200e-15;

// channel response: a 1 ps ramp through 50 ohm, followed for 3 ns
constexpr double kStep = 1e-12;
constexpr double kRampStart = 0.1e-9;
constexpr double kResponse = 3e-9;
constexpr double kSourceOhms = 50;

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

void write_file(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::vector<int> pattern_bits() {
    const std::vector<int> pattern = prbs7(kEyeBits);
    std::vector<int> bits;
    for (int k = 0; k < kBits; ++k) bits.push_back(pattern[k % kEyeBits]);
    return bits;
}

// PWL input with linear edges where the bits change, low before the first bit
std::string input_source(const std::vector<int> &bits, double vdd) {
    std::ostringstream line;
    line << "vpat pat 0 pwl(0 0";
    int level = 0, column = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] == level) continue;
        const double t = kFirstEdge + k * kUi;
        line << " " << number(t) << " " << (level ? number(vdd) : "0") << " " << number(t + kInputEdge) << " "
             << (bits[k] ? number(vdd) : "0");
        level = bits[k];
        if (++column % 4 == 0) line << "\n+";
    }
    line << ")\n";
    return line.str();
}

// quiet neighbours held low by idle drivers at the host, each ending on its own pad
void channel_lines(std::ostringstream &deck) {
    deck << "xch agg1_near bump agg2_near agg1_far far agg2_far culvo_channel\n";
    deck << "ragg1 agg1_near 0 40\nragg2 agg2_near 0 40\n";
    deck << "cpad_far far 0 " << number(kBenchPad) << "\ncpad_a1 agg1_far 0 " << number(kBenchPad)
         << "\ncpad_a2 agg2_far 0 " << number(kBenchPad) << "\n";
}

std::string transistor_deck(const RunPlace &place, const std::string &root, const std::vector<int> &bits,
                            double stop) {
    const std::string v = number(place.vdd);
    std::ostringstream deck;
    deck << "* culvo IBIS bench: transistor write path with PRBS7\n";
    deck << ".include " << place.header << "\n.include " << place.netlist << "\n";
    deck << ".include " << root << "/circuits/culvo_amp_in.sp\n.include " << root << "/benches/culvo_channel.sp\n";
    deck << "\nvsup vdd 0 " << v << "\nvhi code_hi 0 " << v << "\n";
    deck << "\n* slew code 2 and oe through 1 kohm, as the logic holds them\n";
    deck << "roe oe code_hi 1k\nrslew0 slew0 0 1k\nrslew1 slew1 code_hi 1k\n";
    deck << "\n* serialiser output stand-in: 100 ohm into an inverter pair, as for the IBIS waveforms\n";
    deck << input_source(bits, place.vdd);
    deck << "rpat pat pat_r 100\n";
    deck << "xpsa sa pat_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n";
    deck << "xnsa sa pat_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n";
    deck << "xpsb din sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94\n";
    deck << "xnsb din sa 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26\n";
    deck << "cw_din din 0 3f\n";
    deck << "\n* DQ pin as the IBIS file describes it\n";
    deck << "xdrv din slew0 slew1 oe core vdd 0 culvo_drv\nxpad bump core vdd 0 culvo_pad\n";
    deck << "xain core vdd 0 culvo_amp_in\n* estimate: pad to driver and amplifier, as in the lane decks\n";
    deck << "cw_core core 0 20f\n";
    deck << "\n* channel and memory-end pad\n";
    channel_lines(deck);
    deck << "\n.control\nset num_threads=1\noption method=gear maxord=2 klu\n";
    deck << "tran 1p " << number(stop) << " 0 5p\nlinearize v(far) v(bump)\n";
    deck << "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n";
    deck << "wrdata " << place.dir << "/transistor.txt v(far) v(bump)\nquit\n.endc\n.end\n";
    return deck.str();
}

std::string channel_deck(const RunPlace &place, const std::string &root, double c_comp) {
    std::ostringstream deck;
    deck << "* culvo IBIS bench: channel alone from the DQ bump, with the IBIS C_comp\n";
    deck << ".include " << root << "/benches/culvo_channel.sp\n";
    deck << "\n* 1 V ramp over one step through " << number(kSourceOhms) << " ohm\n";
    deck << "vstep src 0 pwl(0 0 " << number(kRampStart) << " 0 " << number(kRampStart + kStep) << " 1)\n";
    deck << "rsrc src bump " << number(kSourceOhms) << "\n";
    deck << "ccomp bump 0 " << number(c_comp) << "\n";
    channel_lines(deck);
    deck << "\n.control\nset num_threads=1\n";
    deck << "tran " << number(kStep) << " " << number(kRampStart + kResponse + 10 * kStep) << " 0 "
         << number(kStep) << "\nlinearize v(far) v(bump)\n";
    deck << "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n";
    deck << "wrdata " << place.dir << "/channel.txt v(far) v(bump)\nquit\n.endc\n.end\n";
    return deck.str();
}

// the IBIS-driven pin and memory pad, in wrdata's layout, for plots beside the transistor run
void write_trace(const std::string &path, const Drive &drive) {
    std::ofstream out(path);
    out << "time v(bump) v(far)\n";
    for (std::size_t k = 0; k < drive.far.time.size(); k += 5)
        out << number(drive.far.time[k]) << " " << number(drive.near.value[k]) << " " << number(drive.far.value[k])
            << "\n";
    if (!out) throw std::runtime_error("cannot write " + path);
}

std::string working_folder() {
    char path[4096];
    if (!getcwd(path, sizeof path)) throw std::runtime_error("getcwd failed");
    return path;
}

double own_cpu() {
    struct rusage usage {};
    getrusage(RUSAGE_SELF, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

void print(const char *name, double value) { std::printf("%s = %.6g\n", name, value + 0.0); }

int run(int argc, char **argv) {
    RunPlace place = run_place_from_environment();
    std::string ibis_path = "ibis/culvo.ibs";
    for (int i = 1; i < argc; ++i) {
        if (take_run_option(place, argc, argv, i)) continue;
        std::string arg = argv[i];
        if (arg == "--ibis" && i + 1 < argc) ibis_path = argv[++i];
        else throw std::runtime_error("unknown option " + arg);
    }
    if (place.header.empty() || place.netlist.empty() || place.dir.empty())
        throw std::runtime_error("needs SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR or their options");
    const std::string root = working_folder();
    place.dir = absolute_path(place.dir);

    // the driver at this corner's column
    const Column which = column_of_corner(place.corner);
    const IbisModel model = read_ibis(ibis_path, "culvo_dq", which);
    const Driver driver = make_driver(model);
    if (std::fabs(model.vcc - place.vdd) > 1e-6)
        throw std::runtime_error("the IBIS column's Vcc " + number(model.vcc) + " V differs from the corner's " +
                                 number(place.vdd) + " V");

    // transistor path and channel alone, side by side
    const std::vector<int> bits = pattern_bits();
    const double stop = kFirstEdge + kBits * kUi;
    write_file(place.dir + "/transistor.sp", transistor_deck(place, root, bits, stop));
    write_file(place.dir + "/channel.sp", channel_deck(place, root, model.c_comp));
    std::vector<Job> work = {
        {{"ngspice", "-b", place.dir + "/transistor.sp"}, place.dir + "/transistor.log", place.dir + "/transistor.err"},
        {{"ngspice", "-b", place.dir + "/channel.sp"}, place.dir + "/channel.log", place.dir + "/channel.err"}};
    double cpu = 0;
    for (const auto &[log, seconds] : run_jobs(work, 2)) {
        std::printf("%s: %.1f CPU s\n", log.substr(log.rfind('/') + 1).c_str(), seconds);
        cpu += seconds;
    }
    check_ngspice_log(place.dir + "/transistor.log");
    check_ngspice_log(place.dir + "/channel.log");

    // both eyes at VDD/2 over the same 127 bits
    const std::vector<int> pattern = prbs7(kEyeBits);
    const double start = kFirstEdge + kLeadBits * kUi;
    const double end = start + kEyeBits * kUi;
    const auto transistor = read_wrdata(place.dir + "/transistor.txt");
    const Eye reference = eye(column(transistor, "v(far)"), place.vdd / 2, kUi, start, end, pattern);

    const auto channel = read_wrdata(place.dir + "/channel.txt");
    const std::size_t length = static_cast<std::size_t>(std::llround(kResponse / kStep)) + 1;
    const LoadResponse load =
        load_response(column(channel, "v(bump)"), column(channel, "v(far)"), kRampStart, kStep, kSourceOhms, length);
    const Drive drive = drive_load(driver, load, bits, kFirstEdge, kUi, stop);
    const Eye modelled = eye(drive.far, place.vdd / 2, kUi, start, end, pattern);
    write_trace(place.dir + "/ibis_far.txt", drive);

    const char *names[] = {"typ", "min", "max"};
    std::printf("IBIS column: %s of %s\n", names[which], ibis_path.c_str());
    print("transistor_eye_height_mv", reference.height * 1e3);
    print("transistor_eye_width_ui", reference.width_ui);
    print("ibis_eye_height_mv", modelled.height * 1e3);
    print("ibis_eye_width_ui", modelled.width_ui);
    print("height_error_pct", error_pct(modelled.height, reference.height));
    print("width_error_pct", error_pct(modelled.width_ui, reference.width_ui));
    print("cpu_s", cpu + own_cpu());
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "ibis_eye: %s\n", error.what());
        return 1;
    }
}
