// Unit tests for the model's arithmetic, its figure file and its block-run measurements
#include "check.h"
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "../model/analog.h"
#include "../meas/decision_deck.h"
#include "../model/block_runs.h"
#include "../model/eyes.h"
#include "../model/figures.h"
#include "../model/outcome.h"
#include "../model/run_cache.h"

using namespace culvo;
namespace fs = std::filesystem;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

// a linear ramp from low to high, starting at begin after the source edge and lasting width
Response ramp(double low, double high, double begin, double width) {
    Response r;
    r.start = -0.25 * ns;
    r.step = 5 * ps;
    for (int k = 0; k < 1151; ++k) {
        double t = r.start + k * r.step;
        double share = std::clamp((t - begin) / width, 0.0, 1.0);
        r.values.push_back(low + (high - low) * share);
    }
    return r;
}

Response flat(double level) { return ramp(level, level, 0, 1); }

// Pads ramp 0 to 1.8 V in 100 ps from 50 ps after the source edge (18 mV/ps, crossing 0.9 V at
// 100 ps). The slicer input ramps -0.2 to 0.2 V in 100 ps from 150 ps, crossing 0 at 200 ps.
BlockFigures synthetic() {
    BlockFigures f;
    f.corner = "tt";
    f.vdd = 1.8;
    f.vref_run = 0.9;
    f.pad_rise = ramp(0, 1.8, 50 * ps, 100 * ps);
    f.pad_fall = ramp(1.8, 0, 50 * ps, 100 * ps);
    f.slicer_rise = ramp(-0.2, 0.2, 150 * ps, 100 * ps);
    f.slicer_fall = ramp(0.2, -0.2, 150 * ps, 100 * ps);
    for (Response *r : {&f.pad_aggressor1_rise, &f.pad_aggressor1_fall, &f.pad_aggressor2_rise,
                        &f.pad_aggressor2_fall, &f.slicer_aggressor1_rise, &f.slicer_aggressor1_fall,
                        &f.slicer_aggressor2_rise, &f.slicer_aggressor2_fall})
        *r = flat(0);
    f.pad_to_slicer_rise = f.pad_to_slicer_fall = 100 * ps;
    f.amp_gain = 4;
    f.amp_output_level = 1.0;
    for (int code = 0; code < kTrimCodes; ++code)
        f.trim_table.push_back(2e-3 * (code - 64));
    for (int code = 0; code < kVrefCodes; ++code)
        f.vref_table.push_back(0.9 + 3.6e-3 * (code - 32));
    f.strobe_pad_rise = f.strobe_pad_fall = 30 * ps;
    for (int code = 0; code < kDelayCodes; ++code) {
        f.decision_rise.push_back(1 * ns + code * 10 * ps);
        f.decision_fall.push_back(1 * ns + code * 10 * ps);
    }
    f.decision_delay_rise = f.decision_delay_fall = 30 * ps;
    f.slicer_sensitivity = 1e-3;
    f.kickback_low.assign(kKickbackBins, 0);
    f.kickback_high.assign(kKickbackBins, 0);
    f.kickback_clock = 0.25 * ns;
    f.strobe_window_first = 58;
    f.strobe_level_rise = 65;
    f.strobe_level_fall = 63;
    for (int k = 0; k < kLevelCodes; ++k)
        f.strobe_output.push_back(5e-3 * (58 + k - 64.5));
    f.cpu_seconds = 1;
    return f;
}

// one lane: 0 until bit 10, 1 for bits 10 to 19, then 0
int step_bits(int, long n) { return n >= 10 && n < 20 ? 1 : 0; }

std::string scratch(const std::string &name) { return (fs::temp_directory_path() / ("culvo_test_model_" + name)).string(); }

void test_figure_file() {
    BlockFigures f = synthetic();
    f.decision_rise[5] = 1.23456789e-9;
    std::string path = scratch("figures.txt");
    write_figures(f, path);
    BlockFigures back = read_figures(path);
    CHECK(back.corner == "tt");
    CHECK_NEAR(back.decision_rise[5], 1.23456789e-9, 1e-17);
    CHECK_NEAR(back.vref_table[63], 0.9 + 3.6e-3 * 31, 1e-9);
    CHECK_NEAR(back.slicer_fall.values[200], f.slicer_fall.values[200], 1e-9);
    CHECK_NEAR(back.pad_rise.step, 5 * ps, 1e-20);
    CHECK_NEAR(back.amp_gain, 4, 1e-9);

    // a figure file that is missing, cut short, garbled or repeats a key fails by name
    CHECK_THROWS(read_figures(scratch("absent.txt")), "cannot open");
    CHECK_THROWS(read_figures("tests/cases/model_figures_garbled.txt"), "not a finite number");
    CHECK_THROWS(read_figures("tests/cases/model_figures_short.txt"), "missing");
    std::string text;
    {
        std::ifstream in(path);
        text.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    }
    auto variant = [&](const std::string &from, const std::string &to) {
        std::string changed = text;
        std::size_t at = changed.find(from);
        changed.replace(at, from.size(), to);
        std::string name = scratch("variant.txt");
        std::ofstream(name) << changed;
        return name;
    };
    CHECK_THROWS(read_figures(variant("amp_gain = 4\n", "amp_gain = 4\namp_gain = 4\n")), "repeats");
    CHECK_THROWS(read_figures(variant("amp_gain = 4\n", "amp_gian = 4\n")), "missing amp_gain");
    CHECK_THROWS(read_figures(variant("amp_gain = 4\n", "amp_gain = 4\nspare = 1\n")), "unknown figure");
    CHECK_THROWS(read_figures(variant("vref_table = 0.7848", "vref_table =")), "needs 64");
    CHECK_THROWS(read_figures(variant("amp_gain = 4\n", "amp_gain = nan\n")), "not a finite number");
    CHECK_THROWS(read_figures(variant("amp_gain = 4\n", "amp_gain = -4\n")), "amp_gain must be positive");
    CHECK_THROWS(read_figures(variant("slicer_polarity = 1\n", "slicer_polarity = 0\n")), "1 or -1");
    CHECK_NEAR(back.strobe_level_rise, 65, 0);
    CHECK_NEAR(back.strobe_output[12], 5e-3 * 5.5, 1e-12);
    CHECK_THROWS(read_figures(variant("strobe_level_fall = 63\n", "strobe_level_fall = 65\n")), "fall below rise");
    CHECK_THROWS(read_figures(variant("strobe_window_first = 58\n", "strobe_window_first = 120\n")),
                 "window inside");
    CHECK_THROWS(read_figures(variant("strobe_output = ", "strobe_output = 1 ")), "needs 13");
}

// The level run's flips: known answers, a pass that turns twice or the wrong way, passes that
// contradict each other, and the model's level with its hysteresis taken from both sides
void test_strobe_level() {
    const std::vector<int> up = {0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1};
    const std::vector<int> down = {1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0};
    StrobeFlips flips = strobe_flips(58, up, down);
    CHECK(flips.rise == 65);
    CHECK(flips.fall == 62);

    // stuck low or high throughout: never high, or high at every code
    const std::vector<int> low(kLevelCodes, 0), high(kLevelCodes, 1);
    flips = strobe_flips(58, low, low);
    CHECK(flips.rise == kTrimCodes && flips.fall == kTrimCodes - 1);
    flips = strobe_flips(58, high, high);
    CHECK(flips.rise == 0 && flips.fall == -1);

    std::vector<int> twice = up;
    twice[2] = 1;
    CHECK_THROWS(strobe_flips(58, twice, down), "changes 3 times");
    std::vector<int> backward(up.rbegin(), up.rend());
    CHECK_THROWS(strobe_flips(58, backward, down), "wrong way on the way up");
    CHECK_THROWS(strobe_flips(58, up, low), "at or above");
    CHECK_THROWS(strobe_flips(58, std::vector<int>(up.begin(), up.end() - 1), down), "needs 13");
    std::vector<int> garbled = up;
    garbled[4] = 2;
    CHECK_THROWS(strobe_flips(58, garbled, down), "neither 0 nor 1");
    CHECK_THROWS(strobe_flips(120, up, down), "leaves the trim codes");

    // hysteresis between fall 62 and rise 65: the band keeps the previous level
    BlockFigures f = synthetic();
    f.strobe_level_rise = 65;
    f.strobe_level_fall = 62;
    CHECK(strobe_copy_level(f, 65, 0) == 1);
    CHECK(strobe_copy_level(f, 62, 1) == 0);
    CHECK(strobe_copy_level(f, 64, 0) == 0);
    CHECK(strobe_copy_level(f, 63, 1) == 1);
    CHECK(strobe_copy_level(f, 127, 0) == 1 && strobe_copy_level(f, 0, 1) == 0);

    // window about the code nearest balance, kept inside the codes
    std::vector<double> table;
    for (int code = 0; code < kTrimCodes; ++code)
        table.push_back(2e-3 * (code - 70.2));
    CHECK(level_window_first(table) == 64);
    for (double &v : table)
        v += 2e-3 * 69;
    CHECK(level_window_first(table) == 0);
    CHECK_THROWS(level_window_first({1, 2}), "all 128 codes");
}

void test_superposition() {
    BlockFigures f = synthetic();
    Impairments quiet;
    quiet.jitter = 0;
    quiet.noise = 0;
    std::vector<LaneSpread> spread(1);
    DataPath path(f, spread, quiet, 0, step_bits);
    path.set_codes(32, {64}, 0);

    // levels, and the slicer crossing 200 ps after each source edge
    CHECK_NEAR(path.slicer_input(0, 3 * ns), -0.2, 1e-9);
    CHECK_NEAR(path.slicer_input(0, 7 * ns), 0.2, 1e-9);
    CHECK_NEAR(path.slicer_input(0, 5 * ns + 200 * ps), 0.0, 2e-3);
    CHECK_NEAR(path.slicer_input(0, 5 * ns + 175 * ps), -0.1, 2e-3);
    CHECK_NEAR(path.slicer_input(0, 10 * ns + 225 * ps), -0.1, 2e-3);
    CHECK_NEAR(path.slicer_input(0, 12 * ns), -0.2, 1e-9);

    // VREF 18 mV higher: the rising crossing 1 ps later, the falling one 1 ps earlier
    DataPath high(f, spread, quiet, 0, step_bits);
    high.set_codes(37, {64}, 0);
    CHECK_NEAR(high.slicer_input(0, 5 * ns + 201 * ps), 0.0, 2e-3);
    CHECK_NEAR(high.slicer_input(0, 10 * ns + 199 * ps), 0.0, 2e-3);

    // memory levels 180 mV up: the rising crossing 10 ps earlier, the falling one 10 ps later
    DataPath lifted(f, spread, quiet, 0, step_bits);
    lifted.set_codes(32, {64}, 0.18);
    CHECK_NEAR(lifted.slicer_input(0, 5 * ns + 190 * ps), 0.0, 2e-3);
    CHECK_NEAR(lifted.slicer_input(0, 10 * ns + 210 * ps), 0.0, 2e-3);

    // trim 10 codes up acts as 5 mV more input, so the rising crossing comes 0.28 ps earlier
    DataPath trimmed(f, spread, quiet, 0, step_bits);
    trimmed.set_codes(32, {74}, 0);
    CHECK_NEAR(trimmed.slicer_input(0, 5 * ns + 200 * ps), 4e-3 * 5.0 / 18.0, 0.3e-3);

    // a threshold outside the pad's swing never switches the amplifier
    DataPath stuck(f, spread, quiet, 0, step_bits);
    stuck.set_codes(32, {64}, -1.0);
    CHECK_NEAR(stuck.slicer_input(0, 7 * ns), -0.2, 1e-9);

    // decisions follow the slicer input, and calibration follows the trim and the offsets
    DataPath decide(f, spread, quiet, 0, step_bits);
    decide.set_codes(32, {64}, 0);
    CHECK(decide.decide(0, true, 3 * ns) == 0);
    CHECK(decide.decide(0, true, 7 * ns) == 1);
    CHECK(decide.decide_calibration(0, true, 70) == 1);
    CHECK(decide.decide_calibration(0, true, 58) == 0);
    std::vector<LaneSpread> offset(1);
    offset[0].amp_offset = 10e-3;  // 40 mV at the slicer, 20 trim codes
    DataPath shifted(f, offset, quiet, 0, step_bits);
    CHECK(shifted.decide_calibration(0, true, 80) == 0);
    CHECK(shifted.decide_calibration(0, true, 88) == 1);

    // a slicer that decides backwards
    BlockFigures backwards = f;
    backwards.slicer_polarity = -1;
    DataPath inverted(backwards, spread, quiet, 0, step_bits);
    inverted.set_codes(32, {64}, 0);
    CHECK(inverted.decide(0, true, 3 * ns) == 1);
    CHECK(inverted.decide(0, true, 7 * ns) == 0);
    CHECK(inverted.decide_calibration(0, true, 70) == 0);
    CHECK_THROWS(decide.set_codes(64, {64}, 0), "VREF code 64");

    // kickback 100 ps after the bench's clk crossing, only while the input sits low, and only once
    // the model's clock is known (clk at 0.6 ns, so the bump comes at 0.7 ns plus whole periods)
    f.kickback_low[70] = 20e-3;
    DataPath kicked(f, spread, quiet, 0, step_bits);
    kicked.set_codes(32, {64}, 0);
    CHECK_NEAR(kicked.slicer_input(0, 3.7 * ns), -0.2, 1e-9);
    kicked.set_clock(0.6 * ns);
    CHECK_NEAR(kicked.slicer_input(0, 3.7 * ns), -0.18, 1e-9);
    CHECK_NEAR(kicked.slicer_input(0, 3.72 * ns), -0.2, 1e-9);
    CHECK_NEAR(kicked.slicer_input(0, 7.7 * ns), 0.2, 1e-9);
    CHECK_THROWS(decide.decide_calibration(0, true, 128), "trim code 128");
}

void test_crosstalk() {
    BlockFigures f = synthetic();
    // bumps that last 1 ns, as crosstalk settles back to nothing
    auto bump = [](double height) {
        Response r = ramp(0, height, 100 * ps, 50 * ps);
        Response back = ramp(0, height, 1100 * ps, 50 * ps);
        for (std::size_t k = 0; k < r.values.size(); ++k)
            r.values[k] -= back.values[k];
        return r;
    };
    f.slicer_aggressor1_rise = bump(10e-3);
    f.slicer_aggressor1_fall = bump(-10e-3);
    f.slicer_aggressor2_rise = bump(4e-3);
    f.slicer_aggressor2_fall = bump(-4e-3);
    Impairments quiet;
    quiet.jitter = 0;
    quiet.noise = 0;
    // lane 0 switches, lane 1 stays low and sees lane 0 on its aggressor-1 side, lane 2 on the other
    auto bits = [](int lane, long n) { return lane == 1 ? 0 : step_bits(lane, n); };
    DataPath path(f, std::vector<LaneSpread>(3), quiet, 0, bits);
    path.set_codes(32, {64, 64, 64}, 0);
    CHECK_NEAR(path.slicer_input(1, 3 * ns), -0.2, 1e-9);
    CHECK_NEAR(path.slicer_input(1, 5 * ns + 500 * ps), -0.2 + 14e-3, 1e-6);
    CHECK_NEAR(path.slicer_input(1, 7 * ns), -0.2, 1e-9);
    CHECK_NEAR(path.slicer_input(1, 10 * ns + 500 * ps), -0.2 - 14e-3, 1e-6);
    CHECK_NEAR(path.slicer_input(1, 12 * ns), -0.2, 1e-9);
}

void test_block_measurements() {
    // decision deck: the step rises on inp for a slicer of polarity 1 and falls for -1
    Trace edge{{0, 1e-9, 1.2e-9, 2e-9}, {0, 0, 1.8, 1.8}};
    const DecisionDeckSetup cells{"h.spice", "c.spice", {}, 1.8};
    const std::string forward = decision_delay_deck(cells, edge, 1.1e-9, 0.9, 1, "r.txt");
    const std::string backward = decision_delay_deck(cells, edge, 1.1e-9, 0.9, -1, "r.txt");
    CHECK(forward.find("vp p_src 0 pwl(0 0.875 ") != std::string::npos);
    CHECK(forward.find("vn n_src 0 pwl(0 0.925 ") != std::string::npos);
    CHECK(backward.find("vp p_src 0 pwl(0 0.925 ") != std::string::npos);
    CHECK(backward.find("vn n_src 0 pwl(0 0.875 ") != std::string::npos);
    CHECK_THROWS(decision_delay_deck(cells, edge, 1.1e-9, 0.9, 0, "r.txt"), "polarity");

    // decision delay as a decision deck writes it
    const std::string delay_file = "build/test_model_decision.txt";
    auto write_delay = [&](const std::string &text) {
        std::ofstream out(delay_file);
        out << text;
    };
    write_delay("decision_delay = 4.25e-11\n");
    CHECK_NEAR(read_decision_delay(delay_file), 42.5 * ps, 0.01 * ps);
    write_delay("decision_delay = -1.4999e-10\n");
    CHECK_THROWS(read_decision_delay(delay_file), "end of the sweep");
    write_delay("decision_delay = 1.9999e-10\n");
    CHECK_THROWS(read_decision_delay(delay_file), "end of the sweep");
    write_delay("delay = 4e-11\n");
    CHECK_THROWS(read_decision_delay(delay_file), "no decision_delay");
    write_delay("decision_delay = fast\n");
    CHECK_THROWS(read_decision_delay(delay_file), "not a finite number");
    std::remove(delay_file.c_str());
    CHECK_THROWS(read_decision_delay(delay_file), "cannot open");

    // slicer flip on a ramp
    std::vector<double> levels, falling;
    std::vector<int> up, down;
    for (int k = 0; k < 20; ++k) {
        levels.push_back((k - 10) * 0.5e-3);
        up.push_back(levels.back() > 1.2e-3 ? 1 : 0);
        falling.push_back((10 - k) * 0.5e-3);
        down.push_back(falling.back() > -0.7e-3 ? 1 : 0);
    }
    CHECK_NEAR(flip_level(levels, up, 1), 1.25e-3, 1e-9);
    CHECK_NEAR(flip_level(falling, down, 0), -0.75e-3, 1e-9);
    CHECK_THROWS(flip_level(levels, up, 0), "does not flip");
    CHECK_THROWS(flip_level(levels, std::vector<int>(20, 0), 1), "does not flip");

    // trim table of a sign-magnitude DAC: 6 mV units on the upper side, 5 mV on the lower, with
    // bit 3 of the upper side 10 % heavy
    auto dac = [](int code) {
        if (code >= 64) {
            double level = 0.01;
            for (int bit = 0; bit < 6; ++bit)
                level += ((code >> bit) & 1) * 6e-3 * (1 << bit) * (bit == 3 ? 1.1 : 1.0);
            return level;
        }
        return 0.01 - 5e-3 * (64 - code);
    };
    std::vector<double> probes;
    for (int bit = 0; bit < 6; ++bit)
        probes.push_back(dac(64 | (1 << bit)));
    for (int bit = 0; bit < 6; ++bit)
        probes.push_back(dac(63 & ~(1 << bit)));
    probes.push_back(dac(64));
    probes.push_back(dac(63));
    std::vector<double> table = trim_table(probes);
    for (int code : {0, 37, 48, 63, 64, 65, 100, 127})
        CHECK_NEAR(table[code], dac(code), 1e-12);
    CHECK_NEAR(table[48], 0.01 - 0.08, 1e-12);
    CHECK_THROWS(trim_table({1, 2, 3}), "needs codes 64 and 63");

    // unwrapping a line that passes one strobe period
    std::vector<double> wrapped = {0.90 * ns, 0.97 * ns, 0.04 * ns, 0.11 * ns};
    std::vector<double> delays = unwrap(wrapped, 1.90 * ns, 1 * ns);
    CHECK_NEAR(delays[0], 1.90 * ns, 1e-15);
    CHECK_NEAR(delays[2], 2.04 * ns, 1e-15);
    CHECK_NEAR(delays[3], 2.11 * ns, 1e-15);

    // composed delay table: coarse taps of 60 ps, fine steps of 9 ps at coarse 0 and 11 ps at 15
    std::map<int, double> measured;
    for (int coarse = 0; coarse < 16; ++coarse)
        measured[coarse * 8] = 1 * ns + coarse * 60 * ps;
    for (int fine = 1; fine < 8; ++fine) {
        measured[fine] = 1 * ns + fine * 9 * ps;
        measured[120 + fine] = 1 * ns + 900 * ps + fine * 11 * ps;
    }
    std::vector<double> composed = compose_delays(measured);
    CHECK_NEAR(composed[0], 1 * ns, 1e-15);
    CHECK_NEAR(composed[127], 1 * ns + 900 * ps + 77 * ps, 1e-15);
    CHECK_NEAR(composed[8 * 6 + 5], 1 * ns + 360 * ps + 5 * (9 + 2 * 6 / 15.0) * ps, 1e-15);
    measured.erase(64);
    CHECK_THROWS(compose_delays(measured), "coarse code 8");
}

// code of the strobe run in force at t, from the last step of each bit at or before t
int strobe_code_at(const StrobePlan &plan, double t, double vdd) {
    int code = 0;
    for (int bit = 0; bit < 7; ++bit) {
        double level = 0;
        for (const auto &[time, next] : plan.code_bits[bit])
            if (time <= t)
                level = next;
        code |= (level > 0.5 * vdd ? 1 : 0) << bit;
    }
    return code;
}

void test_strobe_plan() {
    const double vdd = 1.8;
    StrobePlan plan = strobe_plan(vdd);

    // coarse 0, its fine codes, coarse 1 to 15, then the fine codes of coarse 15
    std::vector<int> order = {0, 1, 2, 3, 4, 5, 6, 7};
    for (int coarse = 1; coarse < 16; ++coarse)
        order.push_back(coarse * 8);
    for (int fine = 1; fine < 8; ++fine)
        order.push_back(120 + fine);
    CHECK(plan.windows.size() == order.size());
    for (std::size_t k = 0; k < plan.windows.size() && k < order.size(); ++k)
        CHECK(plan.windows[k].code == order[k]);

    // code 8 steps after 3.1 ns of code 0 and seven 2.2 ns fine slots, and is read 2.0 to 3.1 ns on
    CHECK_NEAR(plan.windows[8].start, 9 * ns + 3.1 * ns + 7 * 2.2 * ns + 2.0 * ns, 1 * ps);
    CHECK_NEAR(plan.windows[8].end, 9 * ns + 3.1 * ns + 7 * 2.2 * ns + 3.1 * ns, 1 * ps);
    CHECK_NEAR(plan.stop, 9 * ns + 16 * 3.1 * ns + 14 * 2.2 * ns + 0.2 * ns, 1 * ps);

    // each window holds one code, which stepped 2.0 ns (coarse) or 1.1 ns (fine) before it opens
    double previous_end = 0;
    for (const auto &window : plan.windows) {
        double settle = window.code % 8 == 0 ? 2.0 * ns : 1.1 * ns;
        CHECK(window.end - window.start > 1 * ns);
        CHECK(window.start >= previous_end);
        CHECK(strobe_code_at(plan, window.start - settle + 1 * ps, vdd) == window.code);
        CHECK(strobe_code_at(plan, window.end - 1 * ps, vdd) == window.code);
        if (window.code != 0)
            CHECK(strobe_code_at(plan, window.start - settle - 1 * ps, vdd) != window.code);
        previous_end = window.end;
    }
    CHECK(plan.stop > previous_end);

    // the gate opens once, before the marker, and stays open
    CHECK(plan.en.size() == 1 && plan.en[0].first < 5 * ns && plan.en[0].second == vdd);
}

void test_eyes() {
    // two eyes from 0.1 to 0.6 UI and 0.2 to 0.65 UI share 0.4 UI, in either order
    const double ui = 500 * ps;
    Eye a{}, b{};
    a.left = 0.1 * ui;
    a.width_ui = 0.5;
    b.left = 0.2 * ui;
    b.width_ui = 0.45;
    CHECK_NEAR(combined_width({a, b}, ui), 0.4, 1e-9);
    CHECK_NEAR(combined_width({b, a}, ui), 0.4, 1e-9);

    // an eye that wraps past the end of the UI
    Eye c{}, d{};
    c.left = 0.9 * ui;
    c.width_ui = 0.5;
    d.left = 0.05 * ui;
    d.width_ui = 0.5;
    CHECK_NEAR(combined_width({c, d}, ui), 0.35, 1e-9);
    CHECK_NEAR(combined_width({d, c}, ui), 0.35, 1e-9);
    Eye e{};
    e.left = 0.7 * ui;
    e.width_ui = 0.1;
    CHECK_NEAR(combined_width({a, e}, ui), 0.0, 1e-12);
    CHECK_THROWS(combined_width({}, ui), "no eyes");

    // 3 ps rms alone takes 2 * 7.034 * 3 ps; 20 mV rms at 10 mV/ps adds 2 ps rms
    CHECK_NEAR(width_at_1e12(300 * ps, 3 * ps, 0, 1e10), 300 * ps - 42.204 * ps, 0.01 * ps);
    CHECK_NEAR(width_at_1e12(300 * ps, 3 * ps, 20e-3, 1e10), 300 * ps - 2 * 7.034 * std::sqrt(13.0) * ps, 0.01 * ps);
    CHECK_NEAR(width_at_1e12(10 * ps, 3 * ps, 0, 1e10), 0, 1e-18);
    CHECK_THROWS(width_at_1e12(300 * ps, 3 * ps, 1e-3, 0), "slope");

    // the synthetic slicer input moves 4 mV/ps through zero
    BlockFigures f = synthetic();
    Impairments quiet;
    quiet.jitter = 0;
    quiet.noise = 0;
    DataPath path(f, std::vector<LaneSpread>(1), quiet, 0, step_bits);
    path.set_codes(32, {64}, 0);
    Trace still = lane_traces(path, 0, 4 * ns, 5 * ps)[0];
    CHECK_THROWS(crossing_slope(still, 0), "never crosses");
    Trace trace = lane_traces(path, 4 * ns, 12 * ns, 5 * ps)[0];
    CHECK_NEAR(crossing_slope(trace, 0), 4e9, 1e6);
    CHECK_NEAR(trace.time.back(), 12 * ns, 1e-15);
    CHECK_THROWS(lane_traces(path, 12 * ns, 12 * ns, 5 * ps), "empty window");

    // balanced level: mid-swing when both edges match, 180 mV up when falling is 20 ps slower
    CHECK_NEAR(balanced_level(f), 0.9, 1e-3);
    f.slicer_fall = ramp(0.2, -0.2, 170 * ps, 100 * ps);
    CHECK_NEAR(balanced_level(f), 1.08, 2e-3);
    f.slicer_fall = ramp(0.2, -0.2, 150 * ps, 100 * ps);
    f.slicer_rise = ramp(-0.2, 0.2, 170 * ps, 100 * ps);
    CHECK_NEAR(balanced_level(f), 0.72, 2e-3);

    // pad edges that mirror each other cross mid-swing; a falling edge 20 ps later moves it up 0.18 V
    f = synthetic();
    CHECK_NEAR(pad_crossing_level(f), 0.9, 1e-3);
    f.pad_fall = ramp(1.8, 0, 70 * ps, 100 * ps);
    CHECK_NEAR(pad_crossing_level(f), 1.08, 2e-3);
    f.pad_fall = ramp(1.8, 0, 50 * ps, 100 * ps);
    f.pad_rise = ramp(0, 1.8, 70 * ps, 100 * ps);
    CHECK_NEAR(pad_crossing_level(f), 0.72, 2e-3);
    f = synthetic();

    // falling 200 ps late, more than the pad's edge, leaves the centre at the top of the swing
    f.slicer_rise = ramp(-0.2, 0.2, 150 * ps, 100 * ps);
    f.slicer_fall = ramp(0.2, -0.2, 350 * ps, 100 * ps);
    CHECK_NEAR(balanced_level(f), 0.98 * 1.8, 1e-9);
}

void test_spread() {
    std::vector<LaneSpread> a = draw_spread(16, 5, 7), b = draw_spread(16, 5, 7);
    CHECK(a[7].amp_offset == 0 && a[7].skew == 0 && a[7].slicer_rise == 0 && a[7].slicer_fall == 0);
    CHECK(a[3].amp_offset == b[3].amp_offset && a[3].skew == b[3].skew);
    CHECK(a[3].amp_offset != 0 && a[3].amp_offset != a[4].amp_offset);
}

void test_margin_scan() {
    // each decision sees the bit 3 after its edge, and two are flipped
    const std::vector<int> pattern = prbs7(127);
    auto bit = [&](long n) { return pattern[n % 127]; };
    std::vector<int> decisions;
    for (long k = 30; k < 30 + 200; ++k)
        decisions.push_back(bit(k + 3));
    decisions[17] ^= 1;
    decisions[150] ^= 1;
    CHECK(best_alignment_errors(decisions, 30, bit, 8) == 2);
    CHECK(best_alignment_errors(decisions, 30, bit, 2) > 50);
    // flips on edges 47 (falling), 180 and 50 (rising); one edge later the parities swap
    decisions[20] ^= 1;
    AlignmentErrors split = best_alignment(decisions, 30, bit, 8);
    CHECK(split.errors == 3 && split.rising == 2 && split.falling == 1);
    AlignmentErrors shifted = best_alignment(decisions, 31, [&](long n) { return bit(n - 1); }, 8);
    CHECK(shifted.errors == 3 && shifted.rising == 1 && shifted.falling == 2);
    decisions[20] ^= 1;
    CHECK_THROWS(best_alignment_errors(decisions, 30, bit, -1), "must not be negative");
    CHECK_THROWS(best_alignment_errors({}, 30, bit, 8), "no decisions");

    // codes 10 ps apart failing at 2 and 9: code 5 has 30 ps early and 40 ps late, in either order
    std::vector<ScanPoint> scan;
    for (int code = 0; code < 12; ++code)
        scan.push_back(ScanPoint{code, code * 10 * ps, code == 2 || code == 9 ? 3L : 0L, 100});
    ScanMargins m = scan_margins(scan, 5);
    CHECK_NEAR(m.early, 25 * ps, 1e-15);
    CHECK_NEAR(m.late, 35 * ps, 1e-15);
    std::vector<ScanPoint> reversed(scan.rbegin(), scan.rend());
    m = scan_margins(reversed, 5);
    CHECK_NEAR(m.early, 25 * ps, 1e-15);
    CHECK_NEAR(m.late, 35 * ps, 1e-15);
    // a passing code beyond the failing one does not count
    scan[0].errors = 0;
    scan[11].errors = 0;
    m = scan_margins(scan, 5);
    CHECK_NEAR(m.early, 25 * ps, 1e-15);
    CHECK_NEAR(m.late, 35 * ps, 1e-15);
    CHECK_THROWS(scan_margins(scan, 9), "has errors");
    CHECK_THROWS(scan_margins(scan, 10), "late");
    CHECK_THROWS(scan_margins(scan, 40), "not in the scan");

    // on the synthetic path with 3 ps rms jitter the margins add up to one UI less the failing codes
    BlockFigures f = synthetic();
    f.slicer_polarity = 1;
    Impairments jitter;
    jitter.noise = 0;
    jitter.seed = 3;
    auto prbs_source = [&](int, long n) { return pattern[n % 127]; };
    std::vector<ScanPoint> swept = margin_scan(f, std::vector<LaneSpread>(1), jitter, 32, {64}, 0, 254, 0,
                                               prbs_source);
    CHECK(swept.size() == static_cast<std::size_t>(kDelayCodes));
    long failing = 0;
    int passing = -1;
    for (const ScanPoint &p : swept) {
        failing += p.errors > 0;
        if (p.errors == 0 && p.code > 20 && p.code < 100 && passing < 0)
            passing = p.code;
    }
    CHECK(failing > 0 && failing < kDelayCodes / 2);
    CHECK(passing >= 0);
    if (passing >= 0) {
        ScanMargins swept_margins = scan_margins(swept, passing);
        CHECK_NEAR(swept_margins.early + swept_margins.late, 500 * ps, 30 * ps);
    }
}

// decision instants of each slicer and the eye margins over both, with unequal rising and falling delays
void test_eye_margins() {
    BlockFigures f = synthetic();
    f.strobe_pad_fall = 40 * ps;
    for (int code = 0; code < kDelayCodes; ++code)
        f.decision_fall[code] = 1 * ns + code * 10 * ps + 7 * ps;
    // rising: edges 0, 2, 4 ... at 0.5 ns a UI, plus 30 ps and 1.02 ns; falling: odd edges, plus 40 ps and 1.027 ns
    std::vector<double> rising = decision_instants(f, 2, true, 0, 0, 10 * ns);
    CHECK(rising.size() == 9);
    CHECK_NEAR(rising.front(), 1050 * ps, 1e-15);
    CHECK_NEAR(rising[1] - rising[0], 1 * ns, 1e-15);
    std::vector<double> falling = decision_instants(f, 2, false, 0, 0, 10 * ns);
    CHECK(falling.size() == 9);
    CHECK_NEAR(falling.front(), 1567 * ps, 1e-15);
    // the window bounds both ends, and the memory phase moves every instant
    std::vector<double> window = decision_instants(f, 2, true, 100 * ps, 2 * ns, 4 * ns);
    CHECK(window.size() == 2);
    CHECK_NEAR(window.front(), 2150 * ps, 1e-15);

    // open from 0.9 to 1.3 ns in each UI: rising decides at 1.05 (150 ps early, 250 late), falling at
    // 1.067 (167 early, 233 late), so the early side is the rising slicer's and the late the falling's
    Eye open{0.3, 0.8, 1.1 * ns, 0.9 * ns, 1.3 * ns, 0, 10, 0};
    Margins m = eye_margins(open, f, 2, 0, 0, 10 * ns);
    CHECK_NEAR(m.left, 150 * ps, 1e-15);
    CHECK_NEAR(m.right, 233 * ps, 1e-15);
    // with the delays the other way round the sides change slicer
    BlockFigures swapped = f;
    std::swap(swapped.decision_rise, swapped.decision_fall);
    std::swap(swapped.strobe_pad_rise, swapped.strobe_pad_fall);
    m = eye_margins(open, swapped, 2, 0, 0, 10 * ns);
    CHECK_NEAR(m.left, 150 * ps, 1e-15);
    CHECK_NEAR(m.right, 233 * ps, 1e-15);
    m = eye_margins(open, f, 5, 0, 0, 10 * ns);
    CHECK_NEAR(m.left, 180 * ps, 1e-15);
    CHECK_NEAR(m.right, 203 * ps, 1e-15);

    Eye closed = open;
    closed.width_ui = 0;
    CHECK_THROWS(eye_margins(closed, f, 2, 0, 0, 10 * ns), "closed");
    CHECK_THROWS(decision_instants(f, kDelayCodes, true, 0, 0, 10 * ns), "no decision delay");
    CHECK_THROWS(decision_instants(f, -1, true, 0, 0, 10 * ns), "no decision delay");
    CHECK_THROWS(decision_instants(f, 2, false, 0, 5 * ns, 5.2 * ns), "no decision");
}

// block-run cache key: comments in the SPICE files are ignored, any other change counts
void test_input_key() {
    const fs::path dir = fs::temp_directory_path() / "culvo_test_key";
    fs::create_directories(dir);
    auto put = [&](const std::string &name, const std::string &text) {
        std::ofstream(dir / name) << text;
        return (dir / name).string();
    };
    const std::string deck = put("deck.sp", "xa a b c cell\n");
    const std::string cells = put("cells.spice", "* The cells of bench model\n.subckt cell a b c\nr1 a b 1k\n.ends\n");
    const std::string renamed = put("renamed.spice", "* The cells of bench lane\n.subckt cell a b c\nr1 a b 1k\n.ends\n");
    const std::string resized = put("resized.spice", "* The cells of bench model\n.subckt cell a b c\nr1 a b 2k\n.ends\n");
    const std::string moved = put("moved.sp", "xa a c b cell\n");

    const std::string key = input_key({deck}, {cells}, "tt 1.8");
    CHECK(key.size() == 16);
    CHECK(input_key({deck}, {cells}, "tt 1.8") == key);
    CHECK(input_key({deck}, {renamed}, "tt 1.8") == key);
    CHECK(input_key({deck}, {resized}, "tt 1.8") != key);
    CHECK(input_key({moved}, {cells}, "tt 1.8") != key);
    CHECK(input_key({deck}, {cells}, "ss_cold 1.8") != key);

    // a comment in a plain file still counts, since those files are hashed byte for byte
    const std::string commented = put("commented.sp", "* note\nxa a b c cell\n");
    CHECK(input_key({commented}, {cells}, "tt 1.8") != key);

    CHECK_THROWS(input_key({(dir / "missing.sp").string()}, {cells}, "tt 1.8"), "cannot read");
    CHECK_THROWS(input_key({deck}, {(dir / "missing.spice").string()}, "tt 1.8"), "cannot read");
    fs::remove_all(dir);
}


// STATUS as culvo_regs packs it: busy, done, fail, fail code, flag, phase
uint32_t status_word(bool done, bool failed, int code, int phase) {
    return (done ? 2u : 0u) | (failed ? 4u : 0u) | (static_cast<uint32_t>(code) << 4) |
           (static_cast<uint32_t>(phase) << 12);
}

void test_lane_outcomes() {
    CHECK(lane_outcome(status_word(true, false, 0, 5), 0, 3) == "passed");
    CHECK(lane_outcome(status_word(true, false, 0, 5) | 0x100, 0, 15) == "passed");

    // lane calibration names its lanes, other fails keep their code
    const uint32_t calibration = status_word(false, true, 2, 6);
    CHECK(lane_outcome(calibration, 0x0020, 5) == "calibration fail");
    CHECK(lane_outcome(calibration, 0x0020, 4) == "fail code 2 (lane calibration)");
    CHECK(lane_outcome(status_word(false, true, 3, 6), 0x0200, 9) == "fail code 3 (dead lane), lane named in FAIL_LANES");
    CHECK(lane_outcome(status_word(false, true, 3, 6), 0x0200, 8) == "fail code 3 (dead lane)");
    CHECK(lane_outcome(status_word(false, true, 1, 6), 0, 0) == "fail code 1 (strobe calibration)");
    CHECK(lane_outcome(status_word(false, true, 10, 6), 0, 0) == "fail code 10 (alignment time-out)");

    // registers that an ended training never holds
    CHECK_THROWS(lane_outcome(status_word(false, false, 0, 3) | 1u, 0, 0), "has not ended");
    CHECK_THROWS(lane_outcome(status_word(true, true, 0, 5), 0, 0), "done and failed");
    CHECK_THROWS(lane_outcome(status_word(false, true, 11, 6), 0, 0), "not one of the sequencer's");
    CHECK_THROWS(lane_outcome(status_word(false, true, 0, 6), 0, 0), "not one of the sequencer's");
    CHECK_THROWS(lane_outcome(status_word(true, false, 4, 5), 0, 0), "fail code or failed lanes");
    CHECK_THROWS(lane_outcome(0xFFFFFFFFu, 0, 0), "never drive");
    CHECK_THROWS(lane_outcome(status_word(false, true, 2, 6), 0x10000, 0), "above lane 15");
    CHECK_THROWS(lane_outcome(status_word(true, false, 0, 5), 0, 16), "out of range");
}

void test_flag_onset() {
    // a flag that sets 23 mV beyond the end: 160 mV in 5 steps leaves 5 mV
    int calls = 0;
    auto at_23mv = [&](double beyond) {
        ++calls;
        return beyond >= 0.023;
    };
    FlagOnset onset = flag_onset(at_23mv, -0.04, 0.12, 5);
    CHECK_NEAR(onset.distance, 0.025, 1e-12);
    CHECK_NEAR(onset.resolution, 0.005, 1e-12);
    CHECK(onset.runs == 5 && calls == 5);

    // an onset inside the range, and a bracket in the other order, flagged towards smaller distances
    onset = flag_onset([](double beyond) { return beyond >= -0.017; }, -0.04, 0.12, 6);
    CHECK(onset.distance >= -0.017 && onset.distance + 0.017 <= 0.0025);
    onset = flag_onset([](double beyond) { return beyond <= 0.05; }, 0.10, 0.0, 4);
    CHECK(onset.distance <= 0.05 && 0.05 - onset.distance <= 0.00625);

    // twice the onset moves the answer by more than the resolution
    const FlagOnset doubled = flag_onset([](double beyond) { return beyond >= 0.046; }, -0.04, 0.12, 5);
    CHECK(doubled.distance - onset.resolution > 0.025);

    // every step flagged: the clear end is tried once more and holds
    calls = 0;
    onset = flag_onset(
        [&](double beyond) {
            ++calls;
            return beyond > -0.039;
        },
        -0.04, 0.12, 3);
    CHECK_NEAR(onset.distance, -0.02, 1e-12);
    CHECK(onset.runs == 4 && calls == 4);

    // ends that contradict their roles, and garbled brackets
    CHECK_THROWS(flag_onset([](double) { return true; }, -0.04, 0.12, 5), "already set at the clear");
    CHECK_THROWS(flag_onset([](double) { return false; }, -0.04, 0.12, 5), "not set at the flagged");
    CHECK_THROWS(flag_onset(at_23mv, std::nan(""), 0.12, 5), "finite");
    CHECK_THROWS(flag_onset(at_23mv, 0.12, 0.12, 5), "differ");
    CHECK_THROWS(flag_onset(at_23mv, -0.04, 0.12, 0), "at least one");
}

}  // namespace

int main() {
    try {
        test_figure_file();
        test_superposition();
        test_crosstalk();
        test_block_measurements();
        test_strobe_plan();
        test_strobe_level();
        test_eyes();
        test_spread();
        test_margin_scan();
        test_eye_margins();
        test_input_key();
        run_test("test_lane_outcomes", test_lane_outcomes);
        run_test("test_flag_onset", test_flag_onset);
    } catch (const std::exception &error) {
        ++failed;
        std::printf("FAIL uncaught: %s\n", error.what());
    }
    std::printf("test_model: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
