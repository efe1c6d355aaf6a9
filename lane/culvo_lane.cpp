// culvo_lane: PRBS7 write and read through the transistor slice and its channel
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/culvo_meas.h"
#include "lane_deck.h"

using namespace culvo;

namespace {

// word 0 is captured twice around reset, and its second copy leaves culvo_ser about 4.5 ns after
// the capture edge; the DES needs two words after the strobe gate opens
constexpr double kWriteSettle = 5e-9;
constexpr double kReadSettle = 2 * kWordPeriod;

struct Options {
    std::string header, netlist, dir, corner = "tt", codes_file = "lane/codes.txt";
    std::vector<std::string> extra_includes;
    double vdd = 1.8;
    int words = 17;
    int jobs = 2;
    bool sweep = false;
    bool write = true, read = true;
    bool reuse = false;
    int sweep_bits = 48;
};

std::string env_or(const char *name, const std::string &fallback) {
    const char *value = std::getenv(name);
    return value && *value ? value : fallback;
}

std::string absolute(const std::string &path) {
    if (path.empty() || path[0] == '/') return path;
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd)) throw std::runtime_error("getcwd failed");
    return std::string(cwd) + "/" + path;
}

void write_file(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

// ngspice runs, each with one thread, at most `jobs` at a time
void run_ngspice(const std::vector<std::string> &decks, int jobs) {
    std::vector<std::pair<pid_t, std::string>> running;
    std::vector<std::string> failed;
    auto reap = [&]() {
        int status = 0;
        pid_t pid = wait(&status);
        for (auto it = running.begin(); it != running.end(); ++it) {
            if (it->first != pid) continue;
            if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) failed.push_back(it->second);
            running.erase(it);
            break;
        }
    };
    for (const auto &deck : decks) {
        while (static_cast<int>(running.size()) >= jobs) reap();
        pid_t pid = fork();
        if (pid < 0) throw std::runtime_error("fork failed");
        if (pid == 0) {
            std::string log = deck + ".log";
            std::FILE *out = std::freopen(log.c_str(), "w", stdout);
            if (!out || dup2(fileno(stdout), 2) < 0) _exit(127);
            execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char *>(nullptr));
            _exit(127);
        }
        running.emplace_back(pid, deck);
    }
    while (!running.empty()) reap();
    if (!failed.empty()) throw std::runtime_error("ngspice failed on " + failed.front() + " (see its .log)");
}

// the log must show a finished transient: ngspice can exit 0 after a convergence failure
void check_log(const std::string &deck) {
    std::ifstream log(deck + ".log");
    std::string line;
    bool finished = false;
    while (std::getline(log, line)) {
        if (line.find("simulation(s) aborted") != std::string::npos || line.find("Error") == 0 ||
            line.find("ERROR") != std::string::npos || line.find("doAnalyses: TRAN") != std::string::npos)
            throw std::runtime_error(deck + ": ngspice reported: " + line);
        if (line.find("No. of Data Rows") != std::string::npos) finished = true;
    }
    if (!finished) throw std::runtime_error(deck + ": no finished transient in the log");
}

Codes read_codes(const std::string &path, const std::string &corner) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read codes file " + path);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string name;
        Codes codes;
        if (!(fields >> name >> codes.vref >> codes.trim >> codes.strobe_trim >> codes.coarse >> codes.fine >>
              codes.swap >> codes.slew))
            throw std::runtime_error(path + ": cannot parse '" + line + "'");
        if (name == corner) return codes;
    }
    throw std::runtime_error(path + ": no codes for corner " + corner);
}

double first_after(const std::vector<double> &times, double t) {
    for (double x : times)
        if (x > t) return x;
    throw std::runtime_error("no edge after " + std::to_string(t * 1e9) + " ns");
}

struct ReadResult {
    BitCompare compare{};
    Eye eye{};
    Margins margin_rise{}, margin_fall{};
    double energy_rx = 0, energy_stb = 0, window_bits = 0, simulated_bits = 0;
};

ReadResult measure_read(const std::string &wave_file, const ReadPlan &plan, const std::vector<int> &pattern,
                        double vdd) {
    auto traces = read_wrdata(wave_file);
    ReadResult result;
    const double settle = plan.enable + kReadSettle;
    const double stop = plan.stop - kUi;

    // words as the logic takes them, on the falling edge of ck250_rx
    std::vector<int> stream;
    const Trace &word_clock = column(traces, "v(ck250_rx)");
    for (double t : crossings(word_clock, vdd / 2, Edge::Falling, settle, stop))
        for (int bit = 0; bit < 8; ++bit)
            stream.push_back(sample(column(traces, "v(q" + std::to_string(bit) + ")"), t) > vdd / 2);
    if (stream.empty()) throw std::runtime_error("read: no ck250_rx edge after the settling time");
    result.compare = compare_prbs(pattern, stream);

    Trace slicer_input = difference(column(traces, "v(xs.amp_p)"), column(traces, "v(xs.amp_n)"));
    const double eye_start = plan.enable + kWordPeriod;
    result.eye = eye(slicer_input, 0.0, kUi, eye_start, stop, pattern);
    double rise = phase_of(crossings(column(traces, "v(xs.clk)"), vdd / 2, Edge::Rising, eye_start, stop), kUi);
    double fall = phase_of(crossings(column(traces, "v(xs.clkb)"), vdd / 2, Edge::Rising, eye_start, stop), kUi);
    result.margin_rise = sampling_margins(result.eye, rise, kUi);
    result.margin_fall = sampling_margins(result.eye, fall, kUi);

    result.window_bits = std::floor((stop - eye_start) / kUi);
    const double window_end = eye_start + result.window_bits * kUi;
    result.energy_rx = supply_energy(column(traces, "i(vrx)"), vdd, eye_start, window_end);
    result.energy_stb = supply_energy(column(traces, "i(vstb)"), vdd, eye_start, window_end);
    result.simulated_bits = std::floor(plan.stop / kUi);
    return result;
}

struct WriteResult {
    BitCompare compare{};
    Eye eye{};
    double energy_tx = 0, window_bits = 0, simulated_bits = 0;
};

WriteResult measure_write(const std::string &wave_file, const WritePlan &plan, const std::vector<int> &pattern,
                          double vdd) {
    auto traces = read_wrdata(wave_file);
    WriteResult result;
    const double start = plan.first_capture + kWriteSettle;
    const double stop = plan.stop - kUi;
    const Trace &far = column(traces, "v(dq_far)");

    // the words were placed for an assumed ck250_tx phase: hold the run to it
    const double edge = first_after(crossings(column(traces, "v(ck250_tx)"), vdd / 2, Edge::Rising, 0, plan.stop),
                                    plan.first_capture - kWordPeriod / 2);
    if (std::fabs(edge - plan.first_capture) > 0.4e-9)
        throw std::runtime_error("write: ck250_tx rose at " + std::to_string(edge * 1e9) + " ns, not near " +
                                 std::to_string(plan.first_capture * 1e9) + " ns as the words assume");

    // bench sampler at VDD/2, placed at the centre of the measured eye
    result.eye = eye(far, vdd / 2, kUi, start, stop, pattern);
    std::vector<int> bits = sample_bits(far, vdd / 2, result.eye.centre, kUi, start, stop);
    result.compare = compare_prbs(pattern, bits);

    result.window_bits = std::floor((stop - start) / kUi);
    result.energy_tx = supply_energy(column(traces, "i(vtx)"), vdd, start, start + result.window_bits * kUi);
    result.simulated_bits = std::floor(plan.stop / kUi);
    return result;
}

void print(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

int run_lane(const Options &options, const DeckSetup &setup) {
    const std::vector<int> pattern = prbs7(127);
    const std::string dir = options.dir;
    std::vector<std::string> decks;

    WritePlan write;
    write.stop = write.first_capture + kWriteSettle + options.words * kWordPeriod + kUi;
    write.words = static_cast<int>(std::ceil((write.stop - write.first_capture) / kWordPeriod)) + 4;
    if (options.write) {
        write_file(dir + "/write.sp", write_deck(setup, write, pattern, dir + "/write.txt"));
        decks.push_back(dir + "/write.sp");
    }
    ReadPlan read;
    read.stop = read.enable + kReadSettle + options.words * kWordPeriod + 3 * kUi;
    read.bits = static_cast<int>(std::ceil(read.stop / kUi));
    if (options.read) {
        write_file(dir + "/read.sp", read_deck(setup, read, pattern, dir + "/read.txt"));
        decks.push_back(dir + "/read.sp");
    }
    if (!options.reuse) run_ngspice(decks, options.jobs);
    for (const auto &deck : decks) check_log(deck);

    double energy_pj = 0;
    if (options.write) {
        WriteResult w = measure_write(dir + "/write.txt", write, pattern, setup.vdd);
        print("write_errors", w.compare.errors);
        print("write_bits", w.compare.bits);
        print("write_simulated_bits", w.simulated_bits);
        print("write_eye_height_mv", w.eye.height * 1e3);
        print("write_eye_width_ui", w.eye.width_ui);
        const double write_pj = w.energy_tx / w.window_bits * 1e12;
        print("energy_write_pj_per_bit", write_pj);
        energy_pj += write_pj;
    }
    if (options.read) {
        ReadResult r = measure_read(dir + "/read.txt", read, pattern, setup.vdd);
        print("read_errors", r.compare.errors);
        print("read_bits", r.compare.bits);
        print("read_simulated_bits", r.simulated_bits);
        print("eye_height_mv", r.eye.height * 1e3);
        print("eye_width_ui", r.eye.width_ui);
        print("margin_early_ps", std::min(r.margin_rise.left, r.margin_fall.left) * 1e12);
        print("margin_late_ps", std::min(r.margin_rise.right, r.margin_fall.right) * 1e12);
        const double read_pj = r.energy_rx / r.window_bits * 1e12;
        const double strobe_pj = r.energy_stb / r.window_bits * 1e12;
        print("energy_read_pj_per_bit", read_pj);
        print("energy_strobe_pj_per_bit", strobe_pj);
        energy_pj += read_pj + strobe_pj;
    }
    if (options.write && options.read) print("energy_pj_per_bit", energy_pj);
    return 0;
}

// fixed-code search at one corner: read runs over every coarse tap, the middle of the pass region wins
int run_sweep(const Options &options, DeckSetup setup) {
    const std::vector<int> pattern = prbs7(127);
    ReadPlan read;
    read.stop = read.enable + kReadSettle + options.sweep_bits * kUi + 3 * kUi;
    read.bits = static_cast<int>(std::ceil(read.stop / kUi));
    std::vector<std::string> decks;
    for (int coarse = 0; coarse < 16; ++coarse) {
        setup.codes.coarse = coarse;
        setup.codes.fine = 0;
        std::string base = options.dir + "/sweep_c" + std::to_string(coarse);
        write_file(base + ".sp", read_deck(setup, read, pattern, base + ".txt"));
        decks.push_back(base + ".sp");
    }
    if (!options.reuse) run_ngspice(decks, options.jobs);
    std::vector<long> errors;
    std::vector<double> margins;
    std::printf("# coarse errors bits margin_early_ps margin_late_ps\n");
    for (int coarse = 0; coarse < 16; ++coarse) {
        check_log(decks[coarse]);
        ReadResult r = measure_read(options.dir + "/sweep_c" + std::to_string(coarse) + ".txt", read, pattern,
                                    setup.vdd);
        double early = std::min(r.margin_rise.left, r.margin_fall.left);
        double late = std::min(r.margin_rise.right, r.margin_fall.right);
        std::printf("%d %ld %ld %.1f %.1f\n", coarse, r.compare.errors, r.compare.bits, early * 1e12, late * 1e12);
        errors.push_back(r.compare.errors);
        margins.push_back(std::min(early, late));
    }

    // the middle of the pass region, as training would pick it, since the slicer decides a little after its
    // clock crossing and the margins alone would put the tap too close to the late edge
    const int best = centre_of_pass_run(errors, margins);
    const Codes &c = setup.codes;
    std::printf("%s %d %d %d %d %d %d %d\n", options.corner.c_str(), c.vref, c.trim, c.strobe_trim, best, 0, c.swap,
                c.slew);
    return 0;
}

Options parse(int argc, char **argv) {
    Options options;
    options.header = env_or("SIGNOFF_HEADER", "");
    options.netlist = env_or("SIGNOFF_NETLIST", "");
    options.dir = env_or("SIGNOFF_DIR", "");
    options.corner = env_or("SIGNOFF_CORNER", "tt");
    options.vdd = std::stod(env_or("SIGNOFF_VDD", "1.8"));
    for (int i = 1; i < argc; ++i) {
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--header") options.header = value();
        else if (arg == "--netlist") options.netlist = value();
        else if (arg == "--include") options.extra_includes.push_back(absolute(value()));
        else if (arg == "--dir") options.dir = value();
        else if (arg == "--corner") options.corner = value();
        else if (arg == "--vdd") options.vdd = std::stod(value());
        else if (arg == "--codes") options.codes_file = value();
        else if (arg == "--words") options.words = std::stoi(value());
        else if (arg == "--jobs") options.jobs = std::stoi(value());
        else if (arg == "--sweep") options.sweep = true;
        else if (arg == "--read-only") options.write = false;
        else if (arg == "--reuse") options.reuse = true;
        else if (arg == "--write-only") options.read = false;
        else throw std::runtime_error("unknown argument " + arg);
    }
    if (options.header.empty() || options.netlist.empty() || options.dir.empty())
        throw std::runtime_error("header, netlist and run folder are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                                 "SIGNOFF_DIR or --header, --netlist, --dir)");
    if (options.words < 16) throw std::runtime_error("at least 16 words are needed for 127 compared bits");
    return options;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        Options options = parse(argc, argv);
        DeckSetup setup;
        setup.root = absolute(".");
        setup.header = absolute(options.header);
        setup.netlist = absolute(options.netlist);
        setup.extra_includes = options.extra_includes;
        setup.vdd = options.vdd;
        setup.codes = read_codes(options.codes_file, options.corner);
        std::string mkdir = "mkdir -p '" + options.dir + "'";
        if (std::system(mkdir.c_str()) != 0) throw std::runtime_error("cannot make " + options.dir);
        options.dir = absolute(options.dir);
        return options.sweep ? run_sweep(options, setup) : run_lane(options, setup);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "culvo_lane: %s\n", error.what());
        return 1;
    }
}
