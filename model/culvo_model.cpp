// culvo_model: block runs at one corner, then training of the logic on sixteen modelled lanes
#include <sys/resource.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "../meas/culvo_meas.h"
#include "analog.h"
#include "block_runs.h"
#include "eyes.h"
#include "figures.h"
#include "outcome.h"
#include "run_cache.h"
#include "training.h"

using namespace culvo;
namespace fs = std::filesystem;

namespace {

constexpr int kLanes = 16;
constexpr int kLaneUnderTest = 7;
constexpr unsigned kSpreadSeed = 2026;
constexpr unsigned kNoiseSeed = 17;
constexpr double kMemoryPhase = 0.37e-9;
constexpr double kBeyondRange = 0.12;  // V past the VREF range for the flag runs

// guard band search: 40 mV inside the range end to the flag runs' distance in 5 steps of halving,
// 5 mV at the end
constexpr double kGuardClear = -0.04;
constexpr int kGuardSteps = 5;
constexpr int kEyeBits = 2 * 127;
constexpr long kScanBits = 4 * 127;

struct Options {
    RunPlace place;
    std::string figures;
    int jobs = 2;
    bool blocks_only = false;
    bool reuse = false;
    bool guard_band = true;
};

void print(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

double own_cpu_seconds() {
    struct rusage usage {};
    getrusage(RUSAGE_SELF, &usage);
    return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
           usage.ru_stime.tv_usec * 1e-6;
}

void print_blocks(const BlockFigures &f) {
    const double ps = 1e-12, mv = 1e-3;
    print("block_cpu_s", f.cpu_seconds);
    print("pad_to_slicer_rise_ps", f.pad_to_slicer_rise / ps);
    print("pad_to_slicer_fall_ps", f.pad_to_slicer_fall / ps);
    double kickback = 0;
    for (double k : f.kickback_low)
        kickback = std::max(kickback, std::fabs(k));
    for (double k : f.kickback_high)
        kickback = std::max(kickback, std::fabs(k));
    print("kickback_peak_mv", kickback / mv);
    print("amp_gain", f.amp_gain);
    print("amp_offset_mv", f.amp_offset / mv);
    print("trim_step_mv", (f.trim_table[127] - f.trim_table[0]) / 127 / mv);
    print("trim_step_input_mv", (f.trim_table[127] - f.trim_table[0]) / 127 / f.amp_gain / mv);
    print("slicer_offset_mv", f.slicer_offset / mv);
    print("slicer_sensitivity_mv", f.slicer_sensitivity / mv);
    print("slicer_polarity", f.slicer_polarity);
    print("vref_code0_v", f.vref_table[0]);
    print("vref_code63_v", f.vref_table[63]);
    print("strobe_pad_rise_ps", f.strobe_pad_rise / ps);
    print("strobe_pad_fall_ps", f.strobe_pad_fall / ps);
    print("decision_delay_rise_ps", f.decision_delay_rise / ps);
    print("decision_delay_fall_ps", f.decision_delay_fall / ps);
    print("decision_code0_rise_ps", f.decision_rise[0] / ps);
    print("decision_code0_fall_ps", f.decision_fall[0] / ps);
    print("decision_range_ui", (f.decision_rise[kDelayCodes - 1] - f.decision_rise[0]) / kBitTime);
    print("fine_row_difference_ps", f.fine_row_difference / ps);
    print("strobe_level_rise_code", f.strobe_level_rise);
    print("strobe_level_fall_code", f.strobe_level_fall);
}

// every lane sends PRBS7, lane k delayed by 8k bits
int prbs_bit(int lane, long n) {
    static const std::vector<int> pattern = prbs7(127);
    return pattern[((n - 8 * lane) % 127 + 127) % 127];
}

// phase of the clk crossing for a delay code, from the memory's rising strobe edges
double clk_phase(const BlockFigures &f, int code) {
    return kMemoryPhase + f.strobe_pad_rise + f.decision_rise[code] - f.decision_delay_rise;
}

struct EyeFigures {
    Eye lane{};
    double height_at_decisions = 0;  // the lane's eye height at its own decision instants
    double combined = 0;
    double slope = 0;
    std::optional<Margins> margins;  // the lane's sampling margins at its own decision instants
    std::string margin_error;        // why they were not taken
};

EyeFigures eyes_at(const BlockFigures &f, const std::vector<LaneSpread> &spread, const TrainResult &trained) {
    Impairments quiet;
    quiet.jitter = 0;
    quiet.noise = 0;
    DataPath path(f, spread, quiet, kMemoryPhase, prbs_bit);
    path.set_codes(trained.vref, trained.trims, 0);
    path.set_clock(clk_phase(f, trained.coarse * 8 + trained.fine));

    const double t0 = 40 * kBitTime, t1 = t0 + (kEyeBits + 4) * kBitTime;
    const std::vector<int> pattern = prbs7(127);
    std::vector<Trace> traces = lane_traces(path, t0, t1, 5e-12);

    EyeFigures out;
    std::vector<Eye> eyes;
    for (int k = 0; k < kLanes; ++k) {
        double threshold = f.slicer_offset + 0.5 * (spread[k].slicer_rise + spread[k].slicer_fall);
        eyes.push_back(eye(traces[k], threshold, kBitTime, t0 + kBitTime, t1 - kBitTime, pattern));
    }
    out.lane = eye(traces[kLaneUnderTest], 0, kBitTime, t0 + kBitTime, t1 - kBitTime, pattern);

    // both slicers' decision instants at the trained code, as the scan and training take them
    const int code = trained.coarse * 8 + trained.fine;
    std::vector<double> instants = decision_instants(f, code, true, kMemoryPhase, t0 + kBitTime, t1 - kBitTime);
    const std::vector<double> falling = decision_instants(f, code, false, kMemoryPhase, t0 + kBitTime, t1 - kBitTime);
    instants.insert(instants.end(), falling.begin(), falling.end());
    out.height_at_decisions = height_at_instants(traces[kLaneUnderTest], 0, out.lane, pattern, instants, kBitTime);
    // the margins for row model_margin, taken as the transistor lane takes its own; the eye
    // runs with swap at 0, so a lane trained with swap set has none
    if (trained.swap != 0) {
        out.margin_error = "the eye runs with swap at 0";
    } else {
        try {
            out.margins = eye_margins(out.lane, f, code, kMemoryPhase, t0 + kBitTime, t1 - kBitTime);
        } catch (const std::exception &error) {
            out.margin_error = error.what();
        }
    }
    out.combined = combined_width(eyes, kBitTime);
    out.slope = crossing_slope(traces[kLaneUnderTest], 0);
    return out;
}

void write_result(const std::string &path, const TrainResult &r, const EyeFigures &eyes,
                  const std::optional<Margins> &margins) {
    std::ofstream out(path);
    out << "vref = " << r.vref << "\n";
    out << "trim = " << r.trims[kLaneUnderTest] << "\n";
    out << "strobe_trim = " << r.strobe_trim << "\n";
    out << "coarse = " << r.coarse << "\n";
    out << "fine = " << r.fine << "\n";
    out << "swap = " << r.swap << "\n";
    out << "slew = " << r.slew << "\n";
    char text[64];
    std::snprintf(text, sizeof text, "%.4f", eyes.height_at_decisions * 1e3);
    out << "eye_height_mv = " << text << "\n";
    std::snprintf(text, sizeof text, "%.5f", eyes.lane.width_ui);
    out << "eye_width_ui = " << text << "\n";
    if (margins) {
        std::snprintf(text, sizeof text, "%.3f", margins->left * 1e12);
        out << "margin_early_ps = " << text << "\n";
        std::snprintf(text, sizeof text, "%.3f", margins->right * 1e12);
        out << "margin_late_ps = " << text << "\n";
    }
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

void write_trace(const TrainResult &trained, const std::string &path) {
    std::ofstream out(path);
    out << "# word_clock vref delay swap, each change of the search point; the trained point last\n";
    for (const TracePoint &p : trained.trace)
        out << p.word << " " << p.vref << " " << p.delay << " " << p.swap << "\n";
    out << "\n\n" << trained.word_clocks << " " << trained.vref << " " << trained.coarse * 8 + trained.fine << " "
        << trained.swap << "\n";
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

// Each slicer's eye edges in a scan without jitter and noise, from the trained code's decision
// (early edge negative), or NaN where that slicer fails on no code of a side
std::pair<double, double> slicer_edges(std::vector<ScanPoint> scan, int chosen, bool rising) {
    for (ScanPoint &p : scan)
        p.errors = rising ? p.errors_rising : p.errors_falling;
    try {
        const ScanMargins m = scan_margins(scan, chosen);
        return {-m.early, m.late};
    } catch (const std::exception &) {
        return {NAN, NAN};
    }
}

// Every delay code at the trained VREF and trims, on the lane that the transistor lane simulates.
// The scan written for the bathtub carries the stated jitter and noise, with each slicer's errors.
// A second scan without them gives each slicer's eye edges, which head the file for the plot's
// dual-Dirac curves; a slicer that fails on no code of a side has NaN there, because the scan
// steps by whole codes. The margins of row model_margin come from the eye instead (eyes_at).
void scan_delay(const BlockFigures &f, const std::vector<LaneSpread> &spread,
                const TrainResult &trained, double slope, const std::string &path) {
    Impairments stated;
    stated.seed = kNoiseSeed;
    const int chosen = trained.coarse * 8 + trained.fine;
    const std::vector<ScanPoint> scan = margin_scan(f, spread, stated, trained.vref, trained.trims, kLaneUnderTest,
                                                    kScanBits, kMemoryPhase, prbs_bit);
    print("margin_scan_bits", kScanBits);
    std::vector<ScanPoint> silent;
    if (trained.swap == 0) {
        Impairments quiet;
        quiet.jitter = 0;
        quiet.noise = 0;
        silent = margin_scan(f, spread, quiet, trained.vref, trained.trims, kLaneUnderTest, kScanBits, kMemoryPhase,
                             prbs_bit);
    }

    std::ofstream out(path);
    const double sigma = std::sqrt(stated.jitter * stated.jitter + std::pow(stated.noise / slope, 2));
    double trained_decision = NAN;
    for (const ScanPoint &p : scan)
        if (p.code == chosen) trained_decision = p.decision;
    const auto rising = silent.empty() ? std::pair<double, double>{NAN, NAN} : slicer_edges(silent, chosen, true);
    const auto falling = silent.empty() ? std::pair<double, double>{NAN, NAN} : slicer_edges(silent, chosen, false);
    out << "# trained_ps " << trained_decision * 1e12 << " sigma_ps " << sigma * 1e12 << " jitter_ps "
        << stated.jitter * 1e12 << " noise_mv " << stated.noise * 1e3 << "\n";
    out << "# quiet edges from the trained decision, ps: rising " << rising.first * 1e12 << " "
        << rising.second * 1e12 << " falling " << falling.first * 1e12 << " " << falling.second * 1e12 << "\n";
    out << "# code decision_ps errors bits errors_rising errors_falling\n";
    for (const ScanPoint &p : scan)
        out << p.code << " " << p.decision * 1e12 << " " << p.errors << " " << p.bits << " " << p.errors_rising << " "
            << p.errors_falling << "\n";
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

// The model and lane benches both need the block figures of every corner. The first run of a
// key simulates and keeps its figures under build/model_cache, and a run that finds them there
// takes them. A run waits on the key's lock while another is simulating it. The key holds the
// sources that write the decks and measure them, not the whole binary, so a change to the
// training or the eye code keeps the figures.
BlockFigures cached_blocks(const RunSetup &setup) {
    std::vector<std::string> files;
    for (const char *source : {"/model/block_runs.cpp", "/model/block_runs.h", "/model/figures.cpp", "/model/figures.h",
                               "/meas/culvo_meas.cpp", "/meas/culvo_meas.h", "/meas/decision_deck.cpp",
                               "/meas/decision_deck.h", "/mk/model.mk"})
        files.push_back(setup.root + source);
    std::vector<std::string> sources;
    for (const char *folder : {"/circuits", "/benches"})
        for (const auto &entry : fs::directory_iterator(setup.root + folder))
            if (entry.path().extension() == ".sp") sources.push_back(entry.path().string());
    std::sort(sources.begin(), sources.end());
    files.insert(files.end(), sources.begin(), sources.end());
    const std::string key = input_key(files, {setup.header, setup.netlist}, setup.corner + " " + std::to_string(setup.vdd));

    const std::string cache = (fs::path(setup.root).lexically_normal() / "build" / "model_cache").string();
    fs::create_directories(cache);
    FileLock lock(cache + "/" + key + ".lock");
    const std::string kept = cache + "/" + key + ".txt";
    if (fs::exists(kept)) {
        BlockFigures f = read_figures(kept);
        f.cpu_seconds = 0;
        std::printf("block runs: taken from %s, simulated earlier with the same inputs\n", kept.c_str());
        return f;
    }
    BlockFigures f = run_blocks(setup);
    write_figures(f, kept + ".new");
    fs::rename(kept + ".new", kept);
    return f;
}

int run(const Options &options) {
    BlockFigures f;
    if (options.figures.empty()) {
        RunSetup setup;
        setup.root = absolute_path(".");
        setup.header = absolute_path(options.place.header);
        setup.netlist = absolute_path(options.place.netlist);
        setup.dir = options.place.dir;
        setup.corner = options.place.corner;
        setup.vdd = options.place.vdd;
        setup.jobs = options.jobs;
        setup.reuse = options.reuse;
        f = options.reuse ? run_blocks(setup) : cached_blocks(setup);
        write_figures(f, options.place.dir + "/model_figures.txt");
        // the model works from the file, as a later run with --figures would
        f = read_figures(options.place.dir + "/model_figures.txt");
    } else {
        f = read_figures(options.figures);
    }
    print_blocks(f);
    if (options.blocks_only)
        return 0;

    // nominal training on sixteen lanes
    TrainSetup setup;
    setup.spread = draw_spread(kLanes, kSpreadSeed, kLaneUnderTest);
    setup.impairments.seed = kNoiseSeed;
    TrainResult nominal = train(f, setup);
    std::printf("training: %s, fail code %d, VREF %d, delay (%d, %d), swap %d, strobe trim %d, lane %d trim %d\n",
                nominal.done ? "done" : (nominal.failed ? "failed" : "timed out"), nominal.fail_code, nominal.vref,
                nominal.coarse, nominal.fine, nominal.swap, nominal.strobe_trim, kLaneUnderTest,
                nominal.trims.empty() ? -1 : nominal.trims[kLaneUnderTest]);
    // each lane's result as the logic's STATUS and FAIL_LANES registers give it
    for (int k = 0; k < kLanes && !nominal.registers_read; ++k)
        std::printf("lane %d: no result, training did not end\n", k);
    for (int k = 0; k < kLanes && nominal.registers_read; ++k) {
        std::printf("lane %d: %s, trim %d", k, lane_outcome(nominal.status, nominal.fail_lanes, k).c_str(),
                    nominal.trims.empty() ? -1 : nominal.trims[k]);
        if (nominal.done)
            std::printf(", %ld errors in %ld PRBS7 bits after training", nominal.lane_errors[k], nominal.lane_bits[k]);
        std::printf("\n");
    }
    if (nominal.done)
        print("train_word_clocks", nominal.word_clocks);
    print("trained_bits", nominal.passing_lanes);
    print("strobe_trim", nominal.strobe_trim);

    // the strobe copy's output at the trained strobe trim in the level run, input-referred by the
    // amplifier's dc gain; a code outside the run's window has no figure
    const int window = nominal.strobe_trim - static_cast<int>(f.strobe_window_first);
    if (window >= 0 && window < kLevelCodes)
        print("strobe_cal_residual_mv", f.strobe_output[window] / f.amp_gain * 1e3);
    else
        std::printf("no strobe_cal_residual_mv: strobe trim %d is outside the level run's codes %d to %d\n",
                    nominal.strobe_trim, static_cast<int>(f.strobe_window_first),
                    static_cast<int>(f.strobe_window_first) + kLevelCodes - 1);
    print("nominal_out_of_range", nominal.out_of_range);

    // Eye centre pushed past each end of the VREF range. The middle of the pad's swing, the level
    // where its rising and falling edges cross and the level at which the slicer sees them balance
    // must all clear the end, because the amplifier's rise and fall difference can put the last far
    // from the others.
    const double shift = f.vref_table[32] - f.vref_run;
    const double centre = balanced_level(f) + shift;
    const double middle = 0.5 * (f.pad_rise.values.front() + f.pad_rise.values.back()) + shift;

    // The pad's edges are not mirror images, so its eye crosses away from the middle of the swing.
    const double crossing = pad_crossing_level(f) + shift;

    print("balanced_vref_v", centre);
    print("pad_crossing_v", crossing);
    int flagged = 0;
    for (int side = 0; side < 2; ++side) {
        TrainSetup shifted = setup;
        if (side == 0)
            shifted.memory_offset = f.vref_table[63] + kBeyondRange - std::min({centre, middle, crossing});
        else
            shifted.memory_offset = f.vref_table[0] - kBeyondRange - std::max({centre, middle, crossing});
        TrainResult r = train(f, shifted);
        std::printf("memory levels moved %+.3f V: training %s, fail code %d, out-of-range flag %d\n",
                    shifted.memory_offset, r.done ? "done" : (r.failed ? "failed" : "timed out"), r.fail_code,
                    r.out_of_range ? 1 : 0);
        print(side == 0 ? "flag_above" : "flag_below", r.out_of_range ? 1 : 0);
        flagged += r.out_of_range ? 1 : 0;
    }
    print("out_of_range_flagged", flagged == 2 ? 1 : 0);

    // Guard band at each end: the smallest distance of the balanced level beyond the end that
    // sets the flag. Only the flag matters here, so each run stops when the VREF grid ends. A lane
    // that does not train on the nominal channel has no guard band to state.
    if (options.guard_band && !nominal.done)
        std::printf("guard band not measured: the nominal training did not finish\n");
    if (options.guard_band && nominal.done) {
        const double cpu_before = own_cpu_seconds();
        int runs = 0;
        double resolution = 0;
        for (int side = 0; side < 2; ++side) {
            auto flags = [&](double beyond) {
                TrainSetup shifted = setup;
                shifted.stop_after_grid = true;
                shifted.memory_offset =
                    side == 0 ? f.vref_table[63] + beyond - centre : f.vref_table[0] - beyond - centre;
                return train(f, shifted).out_of_range;
            };
            try {
                const FlagOnset onset = flag_onset(flags, kGuardClear, kBeyondRange, kGuardSteps);
                runs += onset.runs;
                // a step that lands on 0 can leave about 1e-18 V of rounding, so the figure is rounded to 0.01 mV
                print(side == 0 ? "flag_guard_above_mv" : "flag_guard_below_mv",
                      std::round(onset.distance * 1e5) / 1e2);
                resolution = onset.resolution;
            } catch (const std::exception &error) {
                std::printf("guard band %s the range not measured: %s\n", side == 0 ? "above" : "below", error.what());
            }
        }
        std::printf("guard band: balanced level beyond each end of the VREF range, %d trainings up to the VREF grid\n",
                    runs);
        if (resolution > 0)
            print("flag_guard_resolution_mv", resolution * 1e3);
        print("flag_guard_cpu_s", own_cpu_seconds() - cpu_before);
    }

    // the eyes at the trained codes; a training that did not finish leaves no codes to judge
    if (nominal.done) {
        EyeFigures eyes = eyes_at(f, setup.spread, nominal);
        Impairments stated;
        print("model_eye_height_mv", eyes.height_at_decisions * 1e3);
        print("model_eye_centre_height_mv", eyes.lane.height * 1e3);
        print("model_eye_width_ui", eyes.lane.width_ui);
        print("combined_eye_ui", eyes.combined);
        double at_rate = width_at_1e12(eyes.combined * kBitTime, stated.jitter, stated.noise, eyes.slope) / kBitTime;
        std::printf("eye_width_1e12_ui is an estimate from %d PRBS7 bits a lane with %.0f ps rms random jitter and "
                    "%.1f mV rms noise at the slicer input, dual-Dirac Q %.3f\n",
                    kEyeBits, stated.jitter * 1e12, stated.noise * 1e3, kQ1e12);
        print("eye_width_1e12_ui", at_rate);
        if (eyes.margins) {
            print("model_margin_early_ps", eyes.margins->left * 1e12);
            print("model_margin_late_ps", eyes.margins->right * 1e12);
        } else {
            std::printf("margins not measured: %s\n", eyes.margin_error.c_str());
        }
        scan_delay(f, setup.spread, nominal, eyes.slope, options.place.dir + "/margin_scan.txt");
        write_result(options.place.dir + "/model_result.txt", nominal, eyes, eyes.margins);
        write_trace(nominal, options.place.dir + "/training_trace.txt");
    } else {
        std::printf("no eye figures: training did not finish (fail code %d)\n", nominal.fail_code);
    }
    print("cpu_s", f.cpu_seconds + own_cpu_seconds());
    return 0;
}

Options parse(int argc, char **argv) {
    Options options;
    options.place = run_place_from_environment();
    for (int i = 1; i < argc; ++i) {
        if (take_run_option(options.place, argc, argv, i))
            continue;
        std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                throw std::runtime_error(arg + " needs a value");
            return argv[++i];
        };
        if (arg == "--jobs")
            options.jobs = std::stoi(value());
        else if (arg == "--figures")
            options.figures = value();
        else if (arg == "--blocks-only")
            options.blocks_only = true;
        else if (arg == "--reuse")
            options.reuse = true;
        else if (arg == "--no-guard-band")
            options.guard_band = false;
        else
            throw std::runtime_error("unknown argument " + arg);
    }
    if (options.place.dir.empty())
        throw std::runtime_error("a run folder is needed (SIGNOFF_DIR or --dir)");
    if (options.figures.empty() && (options.place.header.empty() || options.place.netlist.empty()))
        throw std::runtime_error("block runs need a header and a netlist (SIGNOFF_HEADER and SIGNOFF_NETLIST, or "
                                 "--header and --netlist), or give --figures FILE");
    if (options.jobs < 1)
        throw std::runtime_error("--jobs must be at least 1");
    return options;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        Options options = parse(argc, argv);
        std::string mkdir = "mkdir -p '" + options.place.dir + "'";
        if (std::system(mkdir.c_str()) != 0)
            throw std::runtime_error("cannot make " + options.place.dir);
        options.place.dir = absolute_path(options.place.dir);
        return run(options);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "culvo_model: %s\n", error.what());
        return 1;
    }
}
