// Unit tests for the amplifier figures
#include "check.h"
#include "../meas/ac_figures.h"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <limits>
#include <stdexcept>
#include <tuple>
#include <string>
#include <vector>

using namespace culvo;

namespace {

std::string cases = "tests/cases";

const double ps = 1e-12;
const double ns = 1e-9;

// 100 points a decade from 1 MHz to 100 GHz
Trace sweep(const std::function<double(double)> &magnitude) {
    Trace response;
    for (int k = 0; k <= 500; ++k) {
        double f = 1e6 * std::pow(10.0, k / 100.0);
        response.time.push_back(f);
        response.value.push_back(magnitude(f));
    }
    return response;
}

// square wave between 0 and 1 V about a 0.5 V reference, with 60 ps ramps
Trace pattern_wave(const std::vector<int> &bits, double ui, double delay, double rise_shift, double fall_shift) {
    Trace wave;
    for (double t = 0; t < bits.size() * ui; t += 1 * ps) {
        std::size_t index = static_cast<std::size_t>(t / ui);
        double level = bits[index] ? 0.5 : -0.5;
        double into = t - index * ui;
        if (index > 0 && bits[index] != bits[index - 1]) {
            double shift = delay + (bits[index] ? rise_shift : fall_shift);
            double previous = -level;
            double fraction = std::clamp((into - shift) / (60 * ps) + 0.5, 0.0, 1.0);
            level = previous + (level - previous) * fraction;
        }
        wave.time.push_back(t);
        wave.value.push_back(level);
    }
    return wave;
}

}  // namespace

// One pole at 1 GHz with a gain of 4: 12.04 dB, 1 GHz, no peaking.
void test_one_pole() {
    Trace response = sweep([](double f) { return 4 / std::sqrt(1 + f * f / 1e18); });
    AcFigures figures = ac_figures(response);
    CHECK_NEAR(figures.gain_db, 20 * std::log10(4.0), 1e-3);
    CHECK_NEAR(figures.bandwidth_hz, 1e9, 5e6);
    CHECK_NEAR(figures.peaking_db, 0, 1e-6);
}

// Two poles at f0 = 1 GHz with Q = 1: the peak is 1/sqrt(0.75) (1.249 dB) and the
// response is 3 dB down at sqrt(0.5 + sqrt(1.25)) f0 (1.272 GHz).
void test_peaked() {
    Trace response = sweep([](double f) {
        double x = f / 1e9;
        return 1 / std::abs(std::complex<double>(1 - x * x, x));
    });
    AcFigures figures = ac_figures(response);
    CHECK_NEAR(figures.gain_db, 0, 1e-3);
    CHECK_NEAR(figures.peaking_db, 20 * std::log10(1 / std::sqrt(0.75)), 2e-3);
    CHECK_NEAR(figures.bandwidth_hz, std::sqrt(0.5 + std::sqrt(1.25)) * 1e9, 3e6);
}

void test_bad_response() {
    Trace flat = sweep([](double) { return 2.0; });
    CHECK_THROWS(ac_figures(flat), "never falls 3 dB");

    Trace zero = sweep([](double f) { return f > 1e9 ? 0.0 : 1.0; });
    CHECK_THROWS(ac_figures(zero), "not a positive number");

    Trace backwards = sweep([](double f) { return 1 / (1 + f / 1e9); });
    std::swap(backwards.time[10], backwards.time[11]);
    CHECK_THROWS(ac_figures(backwards), "does not rise");

    Trace lone;
    lone.time = {1e6};
    lone.value = {1};
    CHECK_THROWS(ac_figures(lone), "at least two points");

    CHECK_THROWS(read_wrdata(cases + "/amp_garbled.txt"), "amp_garbled.txt:3");
    CHECK_THROWS(read_wrdata(cases + "/amp_absent.txt"), "cannot open");

    // the downward trim sweep: a falling scale is fine, a garbled or short row is not
    auto down = read_table(cases + "/amp_trim_down.txt");
    CHECK(down["v-sweep"].size() == 3 && down["v-sweep"][0] == 127 && down["offset"][2] > 0.0604);
    CHECK_THROWS(read_table(cases + "/amp_garbled.txt"), "amp_garbled.txt:3");
    CHECK_THROWS(read_table(cases + "/amp_trim_short.txt"), "amp_trim_short.txt:3: 1 values");
    CHECK_THROWS(read_table(cases + "/amp_absent.txt"), "cannot open");
}

// the file the deck writes, read back through the same path as the post program
void test_response_file() {
    auto traces = read_wrdata(cases + "/amp_ac_onepole.txt");
    AcFigures figures = ac_figures(column(traces, "response"));
    CHECK_NEAR(figures.gain_db, 20 * std::log10(4.0), 1e-3);
    CHECK_NEAR(figures.bandwidth_hz, 1e9, 1e7);
}

// 1.5 mV a code, 96 mV below the middle and 94.5 mV above it
void test_trim_range() {
    std::vector<double> offsets;
    for (int code = 0; code < 128; ++code)
        offsets.push_back((64 - code) * 1.5e-3);
    TrimRange linear = trim_range(offsets);
    CHECK_NEAR(linear.range, 94.5e-3, 1e-9);
    CHECK_NEAR(linear.step, 1.5e-3, 1e-9);

    // the shorter end and the largest step, placed first and then last
    std::vector<double> short_low = offsets, short_high = offsets;
    short_low[0] = 90e-3;
    short_high[127] = -80e-3;
    CHECK_NEAR(trim_range(short_low).range, 90e-3, 1e-9);
    CHECK_NEAR(trim_range(short_high).range, 80e-3, 1e-9);
    std::vector<double> wide_first = offsets, wide_last = offsets;
    wide_first[0] = offsets[1] + 3e-3;
    wide_last[127] = offsets[126] - 4e-3;
    CHECK_NEAR(trim_range(wide_first).step, 3e-3, 1e-9);
    CHECK_NEAR(trim_range(wide_last).step, 4e-3, 1e-9);

    std::vector<double> missing(offsets.begin(), offsets.end() - 1);
    CHECK_THROWS(trim_range(missing), "128 codes");
    std::vector<double> broken = offsets;
    broken[30] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS(trim_range(broken), "not a number");
}

// one code lost to a saturated solution in each sweep, at different codes
void test_merge_trim() {
    Trace up, down;
    for (int code = 0; code < 128; ++code) {
        up.time.push_back(code);
        up.value.push_back((64 - code) * 1e-3);
        down.time.push_back(127 - code);
        down.value.push_back((64 - (127 - code)) * 1e-3);
    }
    up.value[72] = -1.42;
    down.value[127 - 9] = -1.40;
    std::vector<double> merged = merge_trim_sweeps(up, down);
    CHECK(merged.size() == 128);
    CHECK_NEAR(merged[72], -8e-3, 1e-12);
    CHECK_NEAR(merged[9], 55e-3, 1e-12);

    Trace both_bad = down;
    both_bad.value[127 - 72] = -1.3;
    CHECK_THROWS(merge_trim_sweeps(up, both_bad), "code 72");
    Trace apart = down;
    apart.value[127 - 30] += 2e-3;
    CHECK_THROWS(merge_trim_sweeps(up, apart), "disagree at code 30");
    Trace short_sweep = up;
    short_sweep.time.pop_back();
    short_sweep.value.pop_back();
    CHECK_THROWS(merge_trim_sweeps(short_sweep, down), "128 codes");
}

// output 150 ps after each pad crossing, 20 ps later on falling edges
void test_edge_delays() {
    const double ui = 500 * ps;
    std::vector<int> bits = {0, 0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0};
    Trace pad = pattern_wave(bits, ui, 0, 0, 0);
    Trace output = pattern_wave(bits, ui, 150 * ps, 0, 20 * ps);
    std::vector<EdgeDelay> delays = edge_delays(pad, output, ui, 0);
    CHECK(delays.size() == 4);
    if (delays.size() == 4) {
        CHECK(delays[0].rising && delays[0].run_ui == 4);
        CHECK(!delays[1].rising && delays[1].run_ui == 1);
        CHECK(delays[2].rising && delays[2].run_ui == 1);
        CHECK(!delays[3].rising && delays[3].run_ui == 7);
        CHECK_NEAR(delays[0].delay, 150 * ps, 0.5 * ps);
        CHECK_NEAR(delays[1].delay, 170 * ps, 0.5 * ps);
        CHECK_NEAR(delays[3].delay, 170 * ps, 0.5 * ps);
        CHECK_NEAR(delays[0].time, 4 * ui, 0.5 * ps);
    }

    Trace inverted = output;
    for (double &v : inverted.value)
        v = -v;
    CHECK_THROWS(edge_delays(pad, inverted, ui, 0), "wrong way");

    std::vector<int> dropped = bits;
    dropped[5] = 1;
    Trace missing = pattern_wave(dropped, ui, 150 * ps, 0, 0);
    CHECK_THROWS(edge_delays(pad, missing, ui, 0), "0 output crossings");
    CHECK_THROWS(edge_delays(pad, output, 0, 0), "unit interval");
}

// two clock edges; the output drops by kick between each edge and its decision
void test_kickback() {
    const double vdd = 1.8;
    auto build = [&](double first_kick, double second_kick, bool decide_second) {
        Trace clock, output, latch_p, latch_n;
        for (double t = 0; t <= 3 * ns; t += 1 * ps) {
            double phase = std::fmod(t, 1 * ns);
            double k = t < 1.5 * ns ? first_kick : second_kick;
            bool decides = t < 1.5 * ns || decide_second;
            clock.time.push_back(t);
            clock.value.push_back(phase >= 0.5 * ns && phase < 1 * ns ? vdd : 0);
            output.time.push_back(t);
            output.value.push_back(0.3 - (phase > 0.52 * ns && phase < 0.8 * ns ? k : 0));
            latch_p.time.push_back(t);
            latch_p.value.push_back(vdd);
            latch_n.time.push_back(t);
            latch_n.value.push_back(decides && phase > 0.56 * ns && phase < 1 * ns ? 0 : vdd);
        }
        return std::vector<Trace>{clock, output, latch_p, latch_n};
    };
    for (auto [a, b] : {std::pair{10e-3, 30e-3}, std::pair{30e-3, 10e-3}}) {
        auto w = build(a, b, true);
        CHECK_NEAR(kickback(w[1], w[0], w[2], w[3], vdd, 0, 3 * ns), 30e-3, 1e-9);
    }
    auto silent = build(10e-3, 10e-3, false);
    CHECK_THROWS(kickback(silent[1], silent[0], silent[2], silent[3], vdd, 0, 3 * ns), "never decides");
    CHECK_THROWS(kickback(silent[1], silent[0], silent[2], silent[3], vdd, 0, 0.2 * ns), "no clock edge");
}

// clock rising at 0.5 ns + k ns; each kick decays so that residual is left 500 ps later
void test_disturbance_after() {
    const double vdd = 1.8;
    auto build = [&](double first_residual, double second_residual) {
        Trace clock, output;
        for (int step = 0; step <= 4000; ++step) {
            const double t = step * ps;
            double phase = std::fmod(t, 1 * ns);
            double residual = t < 2 * ns ? first_residual : second_residual;
            clock.time.push_back(t);
            clock.value.push_back(phase >= 0.5 * ns && phase < 1 * ns ? vdd : 0);
            output.time.push_back(t);
            // a 30 mV kick right after the clock, then a plateau at the residual until 0.2 ns
            // into the next period, then back to the settled 0.3 V
            double since = phase >= 0.5 * ns ? phase - 0.5 * ns : phase + 0.5 * ns;
            double kick = since > 0.01 * ns && since < 0.1 * ns ? 30e-3 : (since < 0.7 * ns && since >= 0.1 * ns ? residual : 0);
            output.value.push_back(0.3 - kick);
        }
        return std::pair{clock, output};
    };
    for (auto [a, b] : {std::pair{1e-3, 4e-3}, std::pair{4e-3, 1e-3}}) {
        auto [clock, output] = build(a, b);
        CHECK_NEAR(disturbance_after(output, clock, vdd, 500 * ps, 0, 4 * ns), 4e-3, 1e-9);
    }

    // a quarter period reads the plateau too, a full period the settled level
    auto [clock, output] = build(2e-3, 2e-3);
    CHECK_NEAR(disturbance_after(output, clock, vdd, 250 * ps, 0, 4 * ns), 2e-3, 1e-9);
    CHECK_NEAR(disturbance_after(output, clock, vdd, 1 * ns, 0, 4 * ns), 0, 1e-9);

    // timed from the falling edges, a quarter period lands after the plateau
    Trace inverted = clock;
    for (double &v : inverted.value)
        v = vdd - v;
    Trace short_plateau = output;
    for (std::size_t i = 0; i < short_plateau.time.size(); ++i) {
        double since = std::fmod(short_plateau.time[i] + 0.5 * ns, 1 * ns);
        if (since > 0.3 * ns)
            short_plateau.value[i] = 0.3;
    }
    CHECK_NEAR(disturbance_after(short_plateau, clock, vdd, 250 * ps, 0, 4 * ns), 2e-3, 1e-9);
    CHECK_NEAR(disturbance_after(short_plateau, inverted, vdd, 250 * ps, 0, 4 * ns), 0, 1e-9);

    CHECK_THROWS(disturbance_after(output, clock, vdd, 500 * ps, 0, 0.9 * ns), "no clock edge");
    CHECK_THROWS(disturbance_after(output, clock, vdd, 0, 0, 4 * ns), "delay must be positive");
    CHECK_THROWS(disturbance_after(output, clock, vdd, 500 * ps, 0, 5 * ns), "output ends");
}


// a StrongARM whose n side falls 200 ps after each clock crossing at 0.5 ns + k ns, except
// that one edge may fall late or on the wrong side
void test_slicer_decisions() {
    const double vdd = 1.8;
    auto build = [&](int odd_edge, double odd_delay, bool odd_swapped) {
        Trace clock, outp, outn;
        for (int step = 0; step <= 5000; ++step) {
            const double t = step * ps;
            const double phase = std::fmod(t, 1 * ns);
            const int edge = static_cast<int>(t / ns);
            const double delay = edge == odd_edge ? odd_delay : 200 * ps;
            const bool swapped = edge == odd_edge && odd_swapped;
            const bool evaluating = phase >= 0.5 * ns;
            const bool fallen = evaluating && phase - 0.5 * ns >= delay;
            clock.time.push_back(t);
            clock.value.push_back(evaluating ? vdd : 0);
            outp.time.push_back(t);
            outn.time.push_back(t);
            outp.value.push_back(fallen && swapped ? 0 : vdd);
            outn.value.push_back(fallen && !swapped ? 0 : vdd);
        }
        return std::tuple{clock, outp, outn};
    };

    auto [clock, outp, outn] = build(-1, 0, false);
    SlicerDecisions right = slicer_decisions(clock, outp, outn, vdd, true, 500 * ps, 0, 5 * ns);
    CHECK(right.decisions == 4 && right.wrong == 0);
    CHECK_NEAR(right.resolve, 200 * ps, 2 * ps);
    SlicerDecisions inverted = slicer_decisions(clock, outp, outn, vdd, false, 500 * ps, 0, 5 * ns);
    CHECK(inverted.wrong == 4);

    // the slowest decision sets the resolve time, wherever it lies
    for (int odd : {0, 3}) {
        auto [c, p, n] = build(odd, 350 * ps, false);
        SlicerDecisions slow = slicer_decisions(c, p, n, vdd, true, 500 * ps, 0, 5 * ns);
        CHECK(slow.wrong == 0);
        CHECK_NEAR(slow.resolve, 350 * ps, 2 * ps);
    }

    // a decision past the half period or on the wrong side counts as wrong
    auto [c1, p1, n1] = build(2, 480 * ps, false);
    SlicerDecisions late = slicer_decisions(c1, p1, n1, vdd, true, 450 * ps, 0, 5 * ns);
    CHECK(late.wrong == 1);
    CHECK_NEAR(late.resolve, 200 * ps, 2 * ps);
    auto [c2, p2, n2] = build(2, 200 * ps, true);
    CHECK(slicer_decisions(c2, p2, n2, vdd, true, 500 * ps, 0, 5 * ns).wrong == 1);

    CHECK_THROWS(slicer_decisions(clock, outp, outn, vdd, true, 500 * ps, 0, 6 * ns), "end before");
    CHECK_THROWS(slicer_decisions(clock, outp, outn, vdd, true, 500 * ps, 0.6 * ns, 1.4 * ns), "no clock edge");
    CHECK_THROWS(slicer_decisions(clock, outp, outn, 0, true, 500 * ps, 0, 5 * ns), "supply");
}

int main(int argc, char **argv) {
    if (argc > 1)
        cases = argv[1];
    test_one_pole();
    test_peaked();
    test_bad_response();
    test_response_file();
    test_trim_range();
    test_merge_trim();
    test_edge_delays();
    test_kickback();
    test_disturbance_after();
    run_test("slicer_decisions", test_slicer_decisions);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
