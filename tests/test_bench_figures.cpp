// Unit tests for the block bench figures
#include "check.h"
#include "../meas/bench_figures.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include <unistd.h>

using namespace culvo;
namespace fs = std::filesystem;

namespace {

fs::path scratch;

const double ps = 1e-12;
const double ns = 1e-9;

std::string fixture(const std::string &name) { return "tests/cases/" + name; }

double figure(const Report &report, const std::string &name) {
    for (const auto &[key, value] : report.figures)
        if (key == name)
            return value;
    throw std::runtime_error("no figure " + name);
}

// piecewise-linear logic waveform with 10 ps edges centred on each given time
struct Wave {
    std::vector<double> time, value;
    void pulse(double rise, double fall, double high = 1.8) {
        const double edge = 10 * ps;
        for (auto [t, v] : {std::pair{rise - edge / 2, 0.0}, {rise + edge / 2, high}, {fall - edge / 2, high},
                            {fall + edge / 2, 0.0}}) {
            time.push_back(t);
            value.push_back(v);
        }
    }
    Trace trace(double stop) const {
        Trace out{{0}, {0}};
        for (std::size_t i = 0; i < time.size(); ++i) {
            out.time.push_back(time[i]);
            out.value.push_back(value[i]);
        }
        out.time.push_back(stop);
        out.value.push_back(0);
        return out;
    }
};

std::string write_waves(const std::string &name, const std::map<std::string, Trace> &traces, double stop) {
    std::set<double> grid{0, stop};
    for (const auto &entry : traces)
        grid.insert(entry.second.time.begin(), entry.second.time.end());
    fs::path path = scratch / name;
    std::ofstream out(path);
    out << " time";
    for (const auto &entry : traces)
        out << " " << entry.first;
    out << "\n";
    char number[32];
    for (double t : grid) {
        std::snprintf(number, sizeof number, " %.12e", t);
        out << number;
        for (const auto &entry : traces) {
            std::snprintf(number, sizeof number, " %.9e", sample(entry.second, t));
            out << number;
        }
        out << "\n";
    }
    return path.string();
}

// crosstalk

void test_fext_known_answer() {
    Trace victim{{0, 1 * ns, 2 * ns, 3 * ns, 4 * ns}, {0, 0.2, -0.09, 0.5, 0}};
    Excursion inside = excursion("write", victim, 0, 2.5 * ns);
    CHECK_NEAR(inside.high, 0.2, 1e-12);
    CHECK_NEAR(inside.low, -0.09, 1e-12);

    Fext worst = worst_fext({inside}, 1.8);
    CHECK_NEAR(worst.percent, 100 * 0.2 / 1.8, 1e-9);
    CHECK(worst.high);

    Report report = xtalk_report({fixture("xtalk_code2.txt"), fixture("xtalk_code3.txt")});
    CHECK_NEAR(figure(report, "fext_pct"), 100 * 0.15 / 1.8, 1e-6);
    CHECK_NEAR(figure(report, "fext_write_pct"), 100 * 0.15 / 1.8, 1e-6);
    CHECK_NEAR(figure(report, "fext_read_pct"), 100 * 0.12 / 1.8, 1e-6);
    CHECK(report.notes.at(0).find("xtalk_code3.txt") != std::string::npos);
}

void test_fext_worst_in_both_orders() {
    Excursion write{"write", 0.09, -0.05};
    Excursion read{"read", 0.04, -0.12};
    for (const auto &victims : {std::vector<Excursion>{write, read}, std::vector<Excursion>{read, write}}) {
        Fext worst = worst_fext(victims, 1.8);
        CHECK_NEAR(worst.percent, 100 * 0.12 / 1.8, 1e-9);
        CHECK(worst.name == "read");
        CHECK(!worst.high);
    }

    Excursion high_side{"high side", 0.13, -0.02};
    Excursion low_side{"low side", 0.01, -0.07};
    for (const auto &victims : {std::vector<Excursion>{high_side, low_side}, std::vector<Excursion>{low_side, high_side}}) {
        Fext worst = worst_fext(victims, 1.8);
        CHECK_NEAR(worst.percent, 100 * 0.13 / 1.8, 1e-9);
        CHECK(worst.name == "high side");
        CHECK(worst.high);
    }

    Report forward = xtalk_report({fixture("xtalk_code2.txt"), fixture("xtalk_code3.txt")});
    Report backward = xtalk_report({fixture("xtalk_code3.txt"), fixture("xtalk_code2.txt")});
    CHECK_NEAR(figure(forward, "fext_pct"), figure(backward, "fext_pct"), 1e-12);
    CHECK_NEAR(figure(forward, "fext_read_pct"), figure(backward, "fext_read_pct"), 1e-12);
}

void test_fext_bad_input() {
    CHECK_THROWS(worst_fext({}, 1.8), "no victim");
    CHECK_THROWS(worst_fext({{"write", 0.1, -0.1}}, 0), "swing");
    CHECK_THROWS(worst_fext({{"write", -0.1, 0.1}}, 1.8), "no valid excursion");
    Trace victim{{0, 1 * ns, 2 * ns}, {0, 0.1, 0}};
    CHECK_THROWS(excursion("write", victim, 5 * ns, 6 * ns), "fewer than two points");
    Trace broken{{0, 1 * ns, 2 * ns}, {0, std::nan(""), 0}};
    CHECK_THROWS(excursion("write", broken, 0, 2 * ns), "not finite");

    CHECK_THROWS(xtalk_report({}), "no waveform");
    CHECK_THROWS(xtalk_report({fixture("xtalk_code2.txt"), fixture("xtalk_missing.txt")}), "xtalk_missing.txt:0:");
    CHECK_THROWS(xtalk_report({fixture("xtalk_no_read.txt")}), "'v(r_dq_near)'");
    CHECK_THROWS(xtalk_report({fixture("xtalk_garbled.txt")}), "xtalk_garbled.txt:3:");
}

// delay line

void test_unwrap_known_answer() {
    // 16 taps of 80 ps with 8 fine steps of 12 ps, starting 900 ps into the period
    std::vector<double> phases;
    for (int code = 0; code < 128; ++code) {
        double delay = 80 * ps * (code / 8) + 12 * ps * (code % 8);
        phases.push_back(std::fmod(900 * ps + delay, 1 * ns));
    }
    DelayTable table = unwrap_delays(phases, 1 * ns);
    CHECK(table.delay.size() == 128);
    CHECK_NEAR(table.delay[1], 12 * ps, 1e-15);
    CHECK_NEAR(table.delay[8], 80 * ps, 1e-15);
    CHECK_NEAR(table.delay[127], 15 * 80 * ps + 7 * 12 * ps, 1e-15);
    CHECK_NEAR(table.reversal, 4 * ps, 1e-15);

    FineSpan span = fine_span(table.delay, 16, 8);
    CHECK_NEAR(span.tap, 80 * ps, 1e-15);
    CHECK_NEAR(span.range, 1200 * ps, 1e-15);
    CHECK_NEAR(span.mean, 84.0 / 80.0, 1e-9);

    // a monotonic table has no reversal, however large its forward steps
    DelayTable forward = unwrap_delays({0.1 * ns, 0.3 * ns, 0.6 * ns, 0.95 * ns, 0.2 * ns}, 1 * ns);
    CHECK_NEAR(forward.reversal, 0, 1e-18);
    CHECK_NEAR(forward.delay[4], 1.1 * ns, 1e-15);

    DelayTable backward = unwrap_delays({0.5 * ns, 0.47 * ns, 0.49 * ns}, 1 * ns);
    CHECK_NEAR(backward.reversal, 30 * ps, 1e-15);
    CHECK_NEAR(backward.delay[2], -10 * ps, 1e-15);
}

void test_fine_span_extremes_in_both_orders() {
    for (int odd : {2, 13}) {
        std::vector<double> delay;
        for (int code = 0; code < 128; ++code) {
            double step = code / 8 == odd ? 14 * ps : 12 * ps;
            delay.push_back(80 * ps * (code / 8) + step * (code % 8));
        }
        FineSpan span = fine_span(delay, 16, 8);
        CHECK_NEAR(span.most, 98.0 / 80.0, 1e-9);
        CHECK_NEAR(span.least, 84.0 / 80.0, 1e-9);
    }
}

void test_worst_offset_known_answer() {
    CHECK_NEAR(worst_offset({510 * ps, 488 * ps, 503 * ps}, 500 * ps), -12 * ps, 1e-18);
    CHECK_NEAR(worst_offset({500 * ps}, 500 * ps), 0, 1e-18);
}

void test_worst_offset_in_both_orders() {
    for (const auto &values : {std::vector<double>{524 * ps, 479 * ps}, std::vector<double>{479 * ps, 524 * ps}})
        CHECK_NEAR(worst_offset(values, 500 * ps), 24 * ps, 1e-18);
    for (const auto &values : {std::vector<double>{521 * ps, 476 * ps}, std::vector<double>{476 * ps, 521 * ps}})
        CHECK_NEAR(worst_offset(values, 500 * ps), -24 * ps, 1e-18);
}

void test_worst_offset_bad_input() {
    CHECK_THROWS(worst_offset({}, 500 * ps), "no values");
    CHECK_THROWS(worst_offset({500 * ps, std::nan("")}, 500 * ps), "value 1");
}

void test_unwrap_bad_input() {
    CHECK_THROWS(unwrap_delays({0.1 * ns}, 1 * ns), "at least two");
    CHECK_THROWS(unwrap_delays({0.1 * ns, 1.2 * ns}, 1 * ns), "code 1");
    CHECK_THROWS(unwrap_delays({0.1 * ns, -1 * ps}, 1 * ns), "code 1");
    CHECK_THROWS(unwrap_delays({std::nan(""), 0.1 * ns}, 1 * ns), "code 0");
    CHECK_THROWS(unwrap_delays({0.1 * ns, 0.2 * ns}, 0), "period");
    CHECK_THROWS(fine_span(std::vector<double>(127, 0.0), 16, 8), "127 codes");
    CHECK_THROWS(fine_span(std::vector<double>(128, 0.0), 16, 8), "do not add delay");
}

void test_narrowest_pulse() {
    Wave clock;
    for (int k = 1; k < 20; ++k)
        clock.pulse(k * ns, k * ns + (k == 7 ? 150 * ps : 500 * ps));
    Pulses pulses = narrowest_pulses(clock.trace(21 * ns), 0.36, 1.44, 0, 21 * ns);
    CHECK(pulses.count == 19);
    CHECK_NEAR(pulses.narrowest_high, 156 * ps, 0.01 * ps);
    CHECK_NEAR(pulses.narrowest_low, 506 * ps, 0.01 * ps);

    Wave flat;
    flat.pulse(1 * ns, 3 * ns);
    CHECK_THROWS(narrowest_pulses(flat.trace(4 * ns), 0.36, 1.44, 0, 4 * ns), "no whole pulse");
    CHECK_THROWS(narrowest_pulses(flat.trace(4 * ns), 1.44, 0.36, 0, 4 * ns), "low level");
}

// synthetic dline run: the deck's schedule with a known code table and one runt
std::string synthetic_dline(int slow_coarse) {
    const double stop = 157.5 * ns;
    Wave clk, clkb, strobe_p, strobe_n;
    // rise, high time and clkb's rise after clk's
    std::vector<std::tuple<double, double, double>> clock_pulses;
    auto clock_pulse = [&](double rise, double high, double lag) { clock_pulses.push_back({rise, high, lag}); };
    for (int m = 0; m < 157; ++m) {
        strobe_p.pulse(0.3 * ns + m * ns, 0.8 * ns + m * ns, 0.3);
        strobe_n.pulse(0.8 * ns + m * ns, 1.3 * ns + m * ns, 0.3);
    }

    // gated changes, swap and one runt
    for (int m = 1; m < 58; ++m) {
        double rise = m * ns + 0.6 * ns;
        bool shut = false;
        for (int change = 0; change < 5; ++change) {
            double base = 9 * ns + change * 9 * ns;
            shut = shut || (rise > base + 4 * ns - 1 * ns && rise < base + 8 * ns);
        }
        if (shut || (rise > 25 * ns && rise < 31 * ns) || rise + 1 * ns > 58 * ns)
            continue;
        double high = m == 45 ? 150 * ps : 510 * ps;
        clock_pulse(rise, high, high);
    }
    for (int m = 26; m < 30; ++m)
        clock_pulse(m * ns + 0.1 * ns, 510 * ps, 510 * ps);

    // code sweep over fine codes 0 and 7 of every coarse code
    // Edges before the line settles come 200 ps early, so a pulse timed too early shows.
    for (int slot = 0; slot < 32; ++slot) {
        int coarse = slot / 2, fine = 7 * (slot % 2);
        double step = coarse == slow_coarse ? 14 * ps : 12 * ps;
        double delay = 80 * ps * coarse + step * fine;
        double begin = 58 * ns + 6.2 * ns * coarse + (fine ? 3.2 * ns : 0);
        double settled = begin + (fine ? 1.5 * ns : 2 * ns);
        double from = begin + 0.6 * ns;
        double to = begin + (fine ? 2.5 * ns : 3 * ns);
        for (int m = 50; m < 157; ++m) {
            double rise = m * ns + 0.65 * ns + delay;
            if (rise >= from && rise < to)
                clock_pulse(rise < settled ? rise - 200 * ps : rise, 510 * ps, 496 * ps);
        }
    }

    std::sort(clock_pulses.begin(), clock_pulses.end());
    for (auto [rise, high, lag] : clock_pulses) {
        clk.pulse(rise, rise + high);
        clkb.pulse(rise + lag, rise + 1 * ns);
    }

    std::map<std::string, Trace> traces{{"v(clk)", clk.trace(stop)},
                                        {"v(clkb)", clkb.trace(stop)},
                                        {"v(strobe_p)", strobe_p.trace(stop)},
                                        {"v(strobe_n)", strobe_n.trace(stop)},
                                        {"v(vdd)", Trace{{0, stop}, {1.8, 1.8}}}};
    return write_waves("dline_" + std::to_string(slow_coarse) + ".txt", traces, stop);
}

void test_dline_report_known_answer() {
    Report report = dline_report(synthetic_dline(5));
    CHECK_NEAR(figure(report, "range_ui"), 2.4, 1e-6);
    CHECK_NEAR(figure(report, "tap_ps"), 80, 1e-3);
    CHECK_NEAR(figure(report, "fine_range_min_taps"), 84.0 / 80.0, 1e-5);
    CHECK_NEAR(figure(report, "fine_range_max_taps"), 98.0 / 80.0, 1e-5);
    CHECK_NEAR(figure(report, "fine_range_taps"), (15 * 84.0 + 98.0) / 80.0 / 16, 1e-5);
    CHECK_NEAR(figure(report, "fine_reversal_ps"), 18, 1e-3);
    CHECK_NEAR(figure(report, "min_pulse_ps"), 156, 1e-3);
    CHECK_NEAR(figure(report, "duty_error_ps"), -4, 1e-3);
    CHECK_NEAR(figure(report, "clk_high_error_ps"), 10, 1e-3);
    CHECK_NEAR(figure(report, "swap_shift_ps"), 500, 1e-3);
    CHECK_NEAR(figure(report, "gate_errors"), 0, 0);
    CHECK(report.notes.size() == 32);
    CHECK(report.notes[11].find("code  47 ( 5,7)") == 0);
}

void test_dline_report_bad_input() {
    CHECK_THROWS(dline_report(fixture("dline_missing.txt")), "dline_missing.txt:0:");
    CHECK_THROWS(dline_report(fixture("dline_short.txt")), "");
    CHECK_THROWS(dline_report(fixture("xtalk_code2.txt")), "'v(clk)'");
}

// synthetic duty run: clk rises at 0.6 ns + k ns with a 505 ps high time; clkb rises 500 ps
// after it except on one pulse of the given code window, where it lags by lag
std::string synthetic_duty(double odd_at, double lag, double stop = 32 * ns) {
    Wave clk, clkb;
    for (int m = 7; (m + 1) * ns < stop; ++m) {
        const double rise = m * ns + 0.6 * ns;
        clk.pulse(rise, rise + 505 * ps);
        const double after = std::fabs(rise - odd_at) < 0.1 * ns ? lag : 500 * ps;
        clkb.pulse(rise + after, rise + 1 * ns);
    }
    std::map<std::string, Trace> traces{{"v(clk)", clk.trace(stop)},
                                        {"v(clkb)", clkb.trace(stop)},
                                        {"v(vdd)", Trace{{0, stop}, {1.8, 1.8}}}};
    return write_waves("duty_" + std::to_string(static_cast<int>(odd_at / ps)) + ".txt", traces, stop);
}

void test_duty_report() {
    // a 30 ps late clkb in the first code's window and a 20 ps early one in the last code's, in
    // both orders of size
    for (auto [first_lag, last_lag, want] :
         {std::tuple{530 * ps, 480 * ps, 30.0}, std::tuple{510 * ps, 460 * ps, -40.0}}) {
        Report one = duty_report(synthetic_duty(11.6 * ns, first_lag));
        Report two = duty_report(synthetic_duty(29.6 * ns, last_lag));
        const double worst = std::fabs(figure(one, "duty_error_ps")) > std::fabs(figure(two, "duty_error_ps"))
                                 ? figure(one, "duty_error_ps")
                                 : figure(two, "duty_error_ps");
        CHECK_NEAR(worst, want, 1e-3);
    }
    Report plain = duty_report(synthetic_duty(40 * ns, 0));
    CHECK_NEAR(figure(plain, "duty_error_ps"), 0, 1e-3);
    CHECK_NEAR(figure(plain, "clk_high_error_ps"), 5, 1e-3);
    CHECK(plain.notes.size() == 3);

    CHECK_THROWS(duty_report(synthetic_duty(40 * ns, 0, 25 * ns)), "before 32 ns");
    CHECK_THROWS(duty_report(fixture("dline_missing.txt")), "dline_missing.txt:0:");
    CHECK_THROWS(duty_report(fixture("xtalk_code2.txt")), "'v(clk)'");
}

// flop timing

void test_timing_window_known_answer() {
    std::vector<double> clock{1 * ns, 2 * ns, 3 * ns};
    Window early = timing_window(clock, {1.1 * ns, 2.7 * ns});
    CHECK_NEAR(early.setup, 0.3 * ns, 1e-15);
    CHECK_NEAR(early.hold, 0.1 * ns, 1e-15);
    CHECK(early.edges == 3);

    Window late = timing_window(clock, {1.4 * ns, 2.8 * ns});
    CHECK_NEAR(late.setup, 0.2 * ns, 1e-15);
    CHECK_NEAR(late.hold, 0.4 * ns, 1e-15);

    for (const auto &[a, b] : {std::pair{early, late}, std::pair{late, early}}) {
        Window both = worse(a, b);
        CHECK_NEAR(both.setup, 0.2 * ns, 1e-15);
        CHECK_NEAR(both.hold, 0.1 * ns, 1e-15);
        CHECK(both.edges == 6);
    }
}

void test_timing_window_bad_input() {
    CHECK_THROWS(timing_window({}, {1 * ns}), "no clock edge");
    CHECK_THROWS(timing_window({1 * ns, 2 * ns}, {}), "never changes");
    CHECK_THROWS(timing_window({2 * ns, 1 * ns}, {1.5 * ns}), "in order");
    CHECK_THROWS(des_timing_report(fixture("dline_short.txt")), "'v(ck250_rx)'");
    CHECK_THROWS(des_timing_report(fixture("des_timing_missing.txt")), ":0:");
}

}  // namespace

int main() {
    scratch = fs::temp_directory_path() / ("culvo_bench_figures_" + std::to_string(::getpid()));
    if (!fs::create_directory(scratch)) {
        std::printf("cannot make %s\n", scratch.c_str());
        return 2;
    }

    run_test("fext_known_answer", test_fext_known_answer);
    run_test("fext_worst_in_both_orders", test_fext_worst_in_both_orders);
    run_test("fext_bad_input", test_fext_bad_input);
    run_test("unwrap_known_answer", test_unwrap_known_answer);
    run_test("fine_span_extremes_in_both_orders", test_fine_span_extremes_in_both_orders);
    run_test("worst_offset_known_answer", test_worst_offset_known_answer);
    run_test("worst_offset_in_both_orders", test_worst_offset_in_both_orders);
    run_test("worst_offset_bad_input", test_worst_offset_bad_input);
    run_test("unwrap_bad_input", test_unwrap_bad_input);
    run_test("narrowest_pulse", test_narrowest_pulse);
    run_test("dline_report_known_answer", test_dline_report_known_answer);
    run_test("dline_report_bad_input", test_dline_report_bad_input);
    run_test("duty_report", test_duty_report);
    run_test("timing_window_known_answer", test_timing_window_known_answer);
    run_test("timing_window_bad_input", test_timing_window_bad_input);

    fs::remove_all(scratch);
    std::printf("test_bench_figures: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
