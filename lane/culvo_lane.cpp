// culvo_lane: PRBS7 write and read through the transistor slice and its channel
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/culvo_meas.h"
#include "lane_deck.h"

using namespace culvo;

namespace {

// word 0 is captured twice around reset, and its second copy leaves culvo_ser about 4.5 ns after
// the capture edge
constexpr double kWriteSettle = 5e-9;

// The logic checks no word until the read latency plus two words after the strobe gate opens.
// The strobe reaches the slicers about 2 ns after the enable, and at ss_hot the word read at the
// two-word mark still held a bad first bit although every decision of the run was clean.
constexpr double kReadSettle = 3 * kWordPeriod;

// the idle half of each direction settles in a few words and draws a steady power
constexpr int kBesideWords = 2;

constexpr int kFallbackSourceSteps = 40;

struct Options {
    RunPlace place;
    std::string codes_file, model_file;
    std::vector<std::string> extra_includes;
    int words = 16;
    int jobs = 2;
    bool sweep = false;
    bool write = true, read = true;
    bool reuse = false;
    int sweep_bits = 48;
};

std::string self_path() {
    char path[4096];
    ssize_t length = readlink("/proc/self/exe", path, sizeof path - 1);
    if (length <= 0) throw std::runtime_error("cannot read /proc/self/exe");
    path[length] = 0;
    return path;
}

void write_file(const std::string &path, const std::string &text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error("cannot write " + path);
}

// ngspice runs, each with one thread; CPU seconds by deck
std::map<std::string, double> run_ngspice(const std::vector<std::string> &decks, int jobs) {
    std::vector<Job> work;
    for (const auto &deck : decks) work.push_back({{"ngspice", "-b", deck}, deck + ".log", ""});
    std::map<std::string, double> by_log = run_jobs(work, jobs);
    std::map<std::string, double> cpu;
    for (const auto &deck : decks) cpu[deck] = by_log[deck + ".log"];
    return cpu;
}

// adding 0 turns a -0 from an empty supply into 0
void print(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value + 0.0); }

// A figure that can't be measured is left out with its reason, so its row reads as missing.
void print_measured(const std::string &name, const std::function<double()> &measure) {
    try {
        print(name, measure());
    } catch (const std::exception &error) {
        std::fprintf(stderr, "culvo_lane: %s not measured: %s\n", name.c_str(), error.what());
    }
}

double first_after(const std::vector<double> &times, double t) {
    for (double x : times)
        if (x > t) return x;
    throw std::runtime_error("no edge after " + std::to_string(t * 1e9) + " ns");
}

// energy a bit of each supply
struct SupplyEnergy {
    double tx = 0, rx = 0, stb = 0;
};

SupplyEnergy supply_energies(const std::map<std::string, Trace> &traces, double vdd, const BitWindow &window) {
    return SupplyEnergy{energy_per_bit(column(traces, "i(vtx)"), vdd, window),
                        energy_per_bit(column(traces, "i(vrx)"), vdd, window),
                        energy_per_bit(column(traces, "i(vstb)"), vdd, window)};
}

struct ReadResult {
    BitCompare compare{};
    Eye eye{};
    std::optional<double> height;
    std::optional<Margins> margins;
    std::optional<EdgeDelays> delays;
    std::string margin_error, delay_error;
    SupplyEnergy energy;
    double simulated_bits = 0;
};

// where a read run's eye and decisions are judged
struct ReadWindow {
    double start, stop;
};

ReadWindow read_window(const ReadPlan &plan) { return ReadWindow{plan.enable + kWordPeriod, plan.stop - kUi}; }

// each slicer's decision delay after its own clock's crossing
struct DecisionDelays {
    double rising, falling;
};

// The decision delay decks replay a rising edge of each slicer's clock from the read run,
// with the slicer input at the amplifier's mean output level.
std::vector<std::string> write_delay_decks(const DeckSetup &setup, const std::map<std::string, Trace> &traces,
                                           const ReadWindow &window, double vdd, const std::string &base) {
    const BitWindow bits = bit_window(window.start, window.stop, kUi);
    const double end = bits.start + bits.bits * kUi;
    const double common_mode = (integrate(column(traces, "v(xrx.amp_p)"), bits.start, end) +
                                integrate(column(traces, "v(xrx.amp_n)"), bits.start, end)) /
                               (2 * (end - bits.start));
    std::vector<std::string> decks;
    for (const char *slicer : {"rising", "falling"}) {
        const Trace &clock = column(traces, std::string(slicer) == "rising" ? "v(xrx.clk)" : "v(xrx.clkb)");
        std::vector<double> edges = crossings(clock, vdd / 2, Edge::Rising, window.start, window.stop);
        if (edges.empty()) throw std::runtime_error(std::string("read: the ") + slicer + " slicer's clock never rises");
        const std::string deck = base + "_" + slicer + ".sp";
        const DecisionDeckSetup replay{setup.header, setup.netlist, setup.extra_includes, setup.vdd};
        write_file(deck, decision_delay_deck(replay, clock, edges.front(), common_mode, 1, base + "_" + slicer + ".txt"));
        decks.push_back(deck);
    }
    return decks;
}

DecisionDelays read_delays(const std::string &base) {
    return DecisionDelays{read_decision_delay(base + "_rising.txt"), read_decision_delay(base + "_falling.txt")};
}

ReadResult measure_read(const std::map<std::string, Trace> &traces, const ReadPlan &plan,
                        const std::vector<int> &pattern, double vdd, const DecisionDelays &decision) {
    ReadResult result;
    const double settle = plan.enable + kReadSettle;
    const ReadWindow window = read_window(plan);

    // words as the logic takes them, on the falling edge of ck250_rx
    std::vector<int> stream;
    const Trace &word_clock = column(traces, "v(ck250_rx)");
    for (double t : crossings(word_clock, vdd / 2, Edge::Falling, settle, window.stop))
        for (int bit = 0; bit < 8; ++bit)
            stream.push_back(sample(column(traces, "v(q" + std::to_string(bit) + ")"), t) > vdd / 2);
    if (stream.empty()) throw std::runtime_error("read: no ck250_rx edge after the settling time");
    result.compare = compare_prbs(pattern, stream);

    // eye at the slicer's threshold, judged at each slicer's own decisions on every clock edge
    Trace slicer_input = difference(column(traces, "v(xrx.amp_p)"), column(traces, "v(xrx.amp_n)"));
    result.eye = eye(slicer_input, 0.0, kUi, window.start, window.stop, pattern);
    try {
        std::vector<double> rising = sampling_instants(column(traces, "v(xrx.clk)"), vdd / 2, decision.rising,
                                                       window.start, window.stop - kUi);
        std::vector<double> falling = sampling_instants(column(traces, "v(xrx.clkb)"), vdd / 2, decision.falling,
                                                        window.start, window.stop - kUi);
        result.height = std::min(height_at_instants(slicer_input, 0.0, result.eye, pattern, rising, kUi),
                                 height_at_instants(slicer_input, 0.0, result.eye, pattern, falling, kUi));
        result.margins = worst(decision_margins(result.eye, rising, kUi), decision_margins(result.eye, falling, kUi));
    } catch (const std::exception &error) {
        result.margin_error = error.what();
    }

    // pad to slicer input, the pad taken at the VREF level the amplifier compares it with
    const BitWindow bits = bit_window(window.start, window.stop, kUi);
    try {
        const double end = bits.start + bits.bits * kUi;
        const double vref = integrate(column(traces, "v(xrx.vref)"), bits.start, end) / (end - bits.start);
        result.delays = edge_delays(column(traces, "v(dq_pad)"), vref, slicer_input, 0.0, window.start,
                                    window.stop - kUi);
    } catch (const std::exception &error) {
        result.delay_error = error.what();
    }

    result.energy = supply_energies(traces, vdd, bits);
    result.simulated_bits = std::floor(plan.stop / kUi);
    return result;
}

struct WriteResult {
    BitCompare compare{};
    Eye eye{};
    double sampler_phase = 0;
    SupplyEnergy energy;
    double simulated_bits = 0;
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

    // The bench sampler sits at VDD/2 in the centre of the eye measured from this same
    // waveform, so the write errors show a closed eye, not a badly placed sampler.
    result.eye = eye(far, vdd / 2, kUi, start, stop, pattern);
    std::vector<int> bits = sample_bits(far, vdd / 2, result.eye.centre, kUi, start, stop);
    result.compare = compare_prbs(pattern, bits);
    result.sampler_phase = std::fmod(result.eye.centre - std::fmod(result.eye.origin, kUi) + kUi, kUi);

    result.energy = supply_energies(traces, vdd, bit_window(start, stop, kUi));
    result.simulated_bits = std::floor(plan.stop / kUi);
    return result;
}

// The other half of the slice runs beside each direction. Its energy is metered in its own
// short run, so each block is counted once in each direction.
SupplyEnergy measure_beside(const std::string &wave_file, double start, double stop, double vdd) {
    auto traces = read_wrdata(wave_file);
    return supply_energies(traces, vdd, bit_window(start, stop, kUi));
}

void print_energy(const char *direction, const SupplyEnergy &energy) {
    const std::string prefix = std::string("energy_") + direction + "_";
    print(prefix + "tx_pj_per_bit", energy.tx * 1e12);
    print(prefix + "rx_pj_per_bit", energy.rx * 1e12);
    print(prefix + "stb_pj_per_bit", energy.stb * 1e12);
    print(prefix + "pj_per_bit", (energy.tx + energy.rx + energy.stb) * 1e12);
}

int run_lane(const Options &options, const DeckSetup &setup, const std::optional<ModelResult> &model) {
    const std::vector<int> pattern = prbs7(127);
    const std::string dir = options.place.dir;
    const bool both = options.write && options.read;
    std::vector<std::string> decks;

    WritePlan write;
    write.stop = write.first_capture + kWriteSettle + options.words * kWordPeriod + kUi;
    write.words = static_cast<int>(std::ceil((write.stop - write.first_capture) / kWordPeriod)) + 4;
    ReadPlan read;
    read.stop = read.enable + kReadSettle + options.words * kWordPeriod + 3 * kUi;
    read.bits = static_cast<int>(std::ceil(read.stop / kUi));

    // the write half clocked beside a read, and the read half beside a write
    WritePlan beside_read = write;
    const double beside_read_start = write.first_capture + kWriteSettle;
    beside_read.stop = beside_read_start + kBesideWords * kWordPeriod + kUi;
    const double beside_write_start = read.enable;
    const double beside_write_stop = beside_write_start + kBesideWords * kWordPeriod + kUi;

    // longest first
    std::map<std::string, std::function<std::string(const DeckSetup &)>> writers;
    if (options.read) {
        decks.push_back(dir + "/read.sp");
        writers[decks.back()] = [&](const DeckSetup &d) { return read_deck(d, read, pattern, dir + "/read.txt"); };
    }
    if (options.write) {
        decks.push_back(dir + "/write.sp");
        writers[decks.back()] = [&](const DeckSetup &d) { return write_deck(d, write, pattern, dir + "/write.txt"); };
    }
    if (both) {
        decks.push_back(dir + "/beside_read.sp");
        writers[decks.back()] = [&](const DeckSetup &d) {
            return write_half_in_read_deck(d, beside_read, dir + "/beside_read.txt");
        };
        decks.push_back(dir + "/beside_write.sp");
        writers[decks.back()] = [&](const DeckSetup &d) {
            return read_half_in_write_deck(d, beside_write_stop, pattern, dir + "/beside_write.txt");
        };
    }
    for (const auto &deck : decks) write_file(deck, writers[deck](setup));
    std::map<std::string, double> cpu;
    if (!options.reuse) cpu = run_ngspice(decks, options.jobs);

    // A deck that finds no operating point is run again without device bypass, first with
    // ngspice's own dynamic gmin stepping and then with the older stepping and 40 source steps.
    // With bypass, gmin and source stepping both missed the point of the read half's energy deck at
    // ff_cold (VREF code 49); without it, the older stepping reached that deck's point at ff_cold
    // (VREF 31) in some runs and not in others, and ngspice's transient operating point then ran
    // for minutes, while dynamic gmin stepping reached it. At VREF code 54 the read deck needed
    // the 40 source steps.
    std::vector<std::string> again;
    for (const auto &deck : decks)
        if (!options.reuse && operating_point_failed(deck + ".log")) again.push_back(deck);
    for (int source_steps : {0, kFallbackSourceSteps}) {
        if (again.empty()) break;
        DeckSetup fallback = setup;
        fallback.bypass = false;
        fallback.dynamic_gmin = source_steps == 0;
        fallback.source_steps = source_steps;
        for (const auto &deck : again) {
            std::printf("%s found no operating point, run again without bypass and %s\n",
                        deck.substr(deck.rfind('/') + 1).c_str(),
                        source_steps > 0 ? ("with srcsteps=" + std::to_string(source_steps)).c_str()
                                         : "with dynamic gmin stepping");
            write_file(deck, writers[deck](fallback));
        }
        for (const auto &[deck, seconds] : run_ngspice(again, options.jobs)) cpu[deck] += seconds;
        std::vector<std::string> still;
        for (const auto &deck : again)
            if (operating_point_failed(deck + ".log")) still.push_back(deck);
        again = still;
    }
    for (const auto &deck : decks) check_ngspice_log(deck + ".log");

    // each slicer's decision delay, from the read run's own clock edges
    std::map<std::string, Trace> read_traces;
    DecisionDelays decision{};
    if (options.read) {
        read_traces = read_wrdata(dir + "/read.txt");
        std::vector<std::string> delay_decks =
            write_delay_decks(setup, read_traces, read_window(read), setup.vdd, dir + "/decision");
        if (!options.reuse) cpu.merge(run_ngspice(delay_decks, options.jobs));
        for (const auto &deck : delay_decks) check_ngspice_log(deck + ".log");
        decks.insert(decks.end(), delay_decks.begin(), delay_decks.end());
        decision = read_delays(dir + "/decision");
    }

    SupplyEnergy write_energy, read_energy;
    double height_mv = NAN, eye_width_ui = NAN;
    std::optional<Margins> lane_margins;
    if (options.write) {
        WriteResult w = measure_write(dir + "/write.txt", write, pattern, setup.vdd);
        print("write_errors", w.compare.errors);
        print("write_bits", w.compare.bits);
        print("write_simulated_bits", w.simulated_bits);
        print("write_eye_height_mv", w.eye.height * 1e3);
        print("write_eye_width_ui", w.eye.width_ui);
        print("write_sampler_phase_ps", w.sampler_phase * 1e12);
        write_energy.tx = w.energy.tx;
        if (!cpu.empty()) print("cpu_s_per_bit_write", cpu[dir + "/write.sp"] / w.simulated_bits);
    }
    if (options.read) {
        ReadResult r = measure_read(read_traces, read, pattern, setup.vdd, decision);
        print("read_errors", r.compare.errors);
        print("read_bits", r.compare.bits);
        print("read_simulated_bits", r.simulated_bits);
        print("eye_width_ui", r.eye.width_ui);
        eye_width_ui = r.eye.width_ui;

        print("eye_centre_height_mv", r.eye.height * 1e3);
        lane_margins = r.margins;
        if (r.margins) {
            print("eye_height_mv", *r.height * 1e3);
            height_mv = *r.height * 1e3;
            print("margin_early_ps", r.margins->left * 1e12);
            print("margin_late_ps", r.margins->right * 1e12);
        } else {
            std::fprintf(stderr, "culvo_lane: eye height and margins not measured: %s\n", r.margin_error.c_str());
        }
        print("decision_delay_rising_ps", decision.rising * 1e12);
        print("decision_delay_falling_ps", decision.falling * 1e12);
        if (r.delays) {
            print("delay_rise_ps", r.delays->rise * 1e12);
            print("delay_fall_ps", r.delays->fall * 1e12);
        } else {
            std::fprintf(stderr, "culvo_lane: pad to slicer delays not measured: %s\n", r.delay_error.c_str());
        }
        read_energy = r.energy;
        if (!cpu.empty()) print("cpu_s_per_bit_read", cpu[dir + "/read.sp"] / r.simulated_bits);
    }
    if (both) {
        SupplyEnergy read_half = measure_beside(dir + "/beside_write.txt", beside_write_start, beside_write_stop - kUi,
                                                setup.vdd);
        SupplyEnergy write_half = measure_beside(dir + "/beside_read.txt", beside_read_start, beside_read.stop - kUi,
                                                 setup.vdd);
        write_energy.rx = read_half.rx;
        write_energy.stb = read_half.stb;
        read_energy.tx += write_half.tx;
        print_energy("write", write_energy);
        print_energy("read", read_energy);
        print("energy_pj_per_bit", (write_energy.tx + write_energy.rx + write_energy.stb + read_energy.tx +
                                    read_energy.rx + read_energy.stb) * 1e12);
    }

    if (model) {
        print_measured("model_height_error_pct", [&] { return error_pct(model->eye_height_mv, height_mv); });
        print_measured("model_width_error_pct", [&] { return error_pct(model->eye_width_ui, eye_width_ui); });
        print_measured("model_margin_error_ps", [&] {
            if (!model->margins) throw std::runtime_error("the model took no sampling margins");
            if (!lane_margins) throw std::runtime_error("the read run took no sampling margins");
            return margin_error(*model->margins, *lane_margins) * 1e12;
        });
    }

    if (!cpu.empty()) {
        double total = 0;
        for (const auto &deck : decks) {
            std::string name = deck.substr(deck.rfind('/') + 1);
            name = name.substr(0, name.size() - 3);
            print("cpu_s_" + name, cpu[deck]);
            total += cpu[deck];
        }
        print("cpu_s", total);
    }
    return 0;
}

// The model's block runs and training at this corner, in a folder of their own. The lane
// then runs on the codes that the logic found for the lane it simulates. The guard band search
// is left to the model bench, because the lane needs only the codes.
ModelResult train_on_model(const Options &options, const std::string &self) {
    const std::string dir = options.place.dir + "/model";
    std::string mkdir = "mkdir -p '" + dir + "'";
    if (std::system(mkdir.c_str()) != 0) throw std::runtime_error("cannot make " + dir);
    const std::string program = self.substr(0, self.rfind('/') + 1) + "culvo_model";
    Job model{{program, "--header", absolute_path(options.place.header), "--netlist", absolute_path(options.place.netlist), "--dir", dir,
               "--corner", options.place.corner, "--vdd", std::to_string(options.place.vdd), "--jobs",
               std::to_string(options.jobs), "--no-guard-band"},
              dir + "/model.log", ""};
    if (!options.reuse) {
        std::map<std::string, double> cpu = run_jobs({model}, 1);
        print("cpu_s_model", cpu[model.log]);
    }

    // a training that did not finish leaves no result, so the lane has no codes to run
    const std::string result_file = dir + "/model_result.txt";
    if (access(result_file.c_str(), R_OK) != 0)
        throw std::runtime_error("the model's training left no codes (see " + model.log + ")");
    return read_model_result(result_file);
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
        std::string base = options.place.dir + "/sweep_c" + std::to_string(coarse);
        write_file(base + ".sp", read_deck(setup, read, pattern, base + ".txt"));
        decks.push_back(base + ".sp");
    }
    if (!options.reuse) run_ngspice(decks, options.jobs);
    for (const auto &deck : decks) check_ngspice_log(deck + ".log");

    // decision delays from each tap's own clock edges
    std::vector<std::map<std::string, Trace>> traces;
    std::vector<std::string> delay_decks;
    for (int coarse = 0; coarse < 16; ++coarse) {
        const std::string base = options.place.dir + "/sweep_c" + std::to_string(coarse);
        traces.push_back(read_wrdata(base + ".txt"));
        for (const auto &deck : write_delay_decks(setup, traces.back(), read_window(read), setup.vdd, base + "_decision"))
            delay_decks.push_back(deck);
    }
    if (!options.reuse) run_ngspice(delay_decks, options.jobs);
    for (const auto &deck : delay_decks) check_ngspice_log(deck + ".log");

    std::vector<long> errors;
    std::vector<double> margins;
    std::printf("# coarse errors bits margin_early_ps margin_late_ps\n");
    for (int coarse = 0; coarse < 16; ++coarse) {
        const std::string base = options.place.dir + "/sweep_c" + std::to_string(coarse);
        ReadResult r = measure_read(traces[coarse], read, pattern, setup.vdd, read_delays(base + "_decision"));

        // a tap whose eye is closed at its decisions has no margin to speak of
        const double early = r.margins ? r.margins->left : -kUi;
        const double late = r.margins ? r.margins->right : -kUi;
        std::printf("%d %ld %ld %.1f %.1f\n", coarse, r.compare.errors, r.compare.bits, early * 1e12, late * 1e12);
        errors.push_back(r.compare.errors);
        margins.push_back(std::min(early, late));
    }

    // the middle of the pass region, as training would pick it
    const int best = centre_of_pass_run(errors, margins);
    const Codes &c = setup.codes;
    std::printf("%s %d %d %d %d %d %d %d\n", options.place.corner.c_str(), c.vref, c.trim, c.strobe_trim, best, 0, c.swap,
                c.slew);
    return 0;
}

Options parse(int argc, char **argv) {
    Options options;
    options.place = run_place_from_environment();
    for (int i = 1; i < argc; ++i) {
        if (take_run_option(options.place, argc, argv, i)) continue;
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--include") options.extra_includes.push_back(absolute_path(value()));
        else if (arg == "--codes") options.codes_file = value();
        else if (arg == "--model-result") options.model_file = value();
        else if (arg == "--words") options.words = std::stoi(value());
        else if (arg == "--jobs") options.jobs = std::stoi(value());
        else if (arg == "--sweep") options.sweep = true;
        else if (arg == "--read-only") options.write = false;
        else if (arg == "--reuse") options.reuse = true;
        else if (arg == "--write-only") options.read = false;
        else throw std::runtime_error("unknown argument " + arg);
    }
    const RunPlace &place = options.place;
    if (place.header.empty() || place.netlist.empty() || place.dir.empty())
        throw std::runtime_error("header, netlist and run folder are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, "
                                 "SIGNOFF_DIR or --header, --netlist, --dir)");
    // short runs are for bring-up only, since the bit-count rows need 16 words
    if (options.words < 4) throw std::runtime_error("the eye needs at least 4 words");
    if (options.sweep && options.codes_file.empty())
        throw std::runtime_error("--sweep searches its own delay codes from the VREF and trims of --codes FILE");
    if (!options.codes_file.empty() && !options.model_file.empty())
        throw std::runtime_error("--codes and --model-result both give the codes; take one");
    return options;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        Options options = parse(argc, argv);
        DeckSetup setup;
        setup.root = absolute_path(".");
        setup.header = absolute_path(options.place.header);
        setup.netlist = absolute_path(options.place.netlist);
        setup.extra_includes = options.extra_includes;
        setup.vdd = options.place.vdd;

        std::string mkdir = "mkdir -p '" + options.place.dir + "'";
        if (std::system(mkdir.c_str()) != 0) throw std::runtime_error("cannot make " + options.place.dir);
        options.place.dir = absolute_path(options.place.dir);

        // codes trained on the model at this corner, or given for bring-up and the fixed-code sweep
        std::optional<ModelResult> model;
        if (!options.codes_file.empty()) {
            setup.codes = read_codes(options.codes_file, options.place.corner);
        } else {
            model = options.model_file.empty() ? train_on_model(options, self_path())
                                               : read_model_result(options.model_file);
            setup.codes = model->codes;
        }
        const Codes &c = setup.codes;
        std::printf("codes: VREF %d, trim %d, strobe trim %d, delay (%d, %d), swap %d, slew %d\n", c.vref, c.trim,
                    c.strobe_trim, c.coarse, c.fine, c.swap, c.slew);
        print("code_vref", c.vref);
        print("code_delay", c.coarse * 8 + c.fine);
        return options.sweep ? run_sweep(options, setup) : run_lane(options, setup, model);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "culvo_lane: %s\n", error.what());
        return 1;
    }
}
