// Unit tests of the IBIS writer's arithmetic, the file reader and the IBIS-driven load
#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

#include "../ibis/ibis_drive.h"
#include "../ibis/ibis_file.h"
#include "../ibis/ibis_tables.h"
#include "check.h"

using namespace culvo;

namespace {

void test_curves() {
    Curve c = make_curve({2, 0, 1}, {20, 0, 10});
    CHECK(c.x[0] == 0 && c.x[2] == 2 && c.y[1] == 10);
    CHECK_NEAR(interpolate(c, 0.25), 2.5, 1e-12);
    CHECK_NEAR(interpolate(c, 1.5), 15, 1e-12);
    CHECK_NEAR(interpolate(c, -3), 0, 1e-12);
    CHECK_NEAR(interpolate(c, 9), 20, 1e-12);
    CHECK_THROWS(make_curve({0, 1, 1}, {0, 1, 2}), "repeats");
    CHECK_THROWS(make_curve({0, 1}, {0}), "curve");
    CHECK_THROWS(make_curve({0}, {0}), "two points");
    CHECK_THROWS(make_curve({0, NAN}, {0, 1}), "finite");
}

void test_grids() {
    std::vector<double> g = round_grid(-0.93, 2.77, 100);
    CHECK(g.size() == 74);
    CHECK_NEAR(g.front(), -0.90, 1e-12);
    CHECK_NEAR(g.back(), 2.75, 1e-12);
    g = round_grid(-0.5, 0.5, 100);
    CHECK(g.size() == 51);
    CHECK_NEAR(g[1] - g[0], 0.02, 1e-12);
    CHECK(round_grid(-0.855, 0, 100).size() == 86);
    CHECK_THROWS(round_grid(0, 20, 100), "100 mV");
    CHECK_THROWS(round_grid(1, 1, 100), "above");

    std::vector<double> t = waveform_times(100e-12, 1e-9, 100);
    CHECK(t.size() == 100);
    CHECK(t[0] == 0);
    CHECK_NEAR(t[1], 100e-12, 1e-18);
    CHECK_NEAR(t[99], 1e-9, 1e-18);
    CHECK_THROWS(waveform_times(100e-12, 1e-9, 101), "rows");
    CHECK_THROWS(waveform_times(0, 1e-9, 50), "start");
}

void test_subtraction() {
    // a 40 ohm pull-down on top of a 1 kohm leak, and a 40 ohm pull-up to 1.8 V
    Sweep off, low, high;
    for (int k = -10; k <= 36; ++k) {
        double v = 0.1 * k;
        off.volts.push_back(v);
        off.amps.push_back(v / 1000);
        low.volts.push_back(v);
        low.amps.push_back(v / 40 + v / 1000);
        high.volts.push_back(v);
        high.amps.push_back(-(1.8 - v) / 40 + v / 1000);
    }
    std::vector<double> down = subtract_tables(low, off, {-0.5, 0, 1.0}, false, 1.8);
    CHECK_NEAR(down[0], -0.0125, 1e-12);
    CHECK_NEAR(down[1], 0, 1e-12);
    CHECK_NEAR(down[2], 0.025, 1e-12);

    // pull-up: the grid holds Vcc - Vpin, and current into the pin is negative while it drives high
    std::vector<double> up = subtract_tables(high, off, {0.5, 1.8}, true, 1.8);
    CHECK_NEAR(up[0], -0.0125, 1e-12);
    CHECK_NEAR(up[1], -0.045, 1e-12);

    CHECK_THROWS(subtract_tables(low, off, {4.0}, false, 1.8), "outside");
    Span span = sweep_span(off);
    CHECK_NEAR(span.lo, -1.0, 1e-12);
    CHECK_NEAR(span.hi, 3.6, 1e-12);
}

void test_ramp_and_capacitance() {
    std::vector<double> t, rise, fall, big;
    for (int k = 0; k <= 300; ++k) {
        t.push_back(k * 1e-12);
        double share = std::min(1.0, k / 100.0);
        rise.push_back(share);
        fall.push_back(1 - share);
        big.push_back(0.5 + 2 * share);
    }
    Ramp r = ramp_of(t, rise);
    CHECK_NEAR(r.dv, 0.6, 1e-12);
    CHECK_NEAR(r.dt, 60e-12, 1e-15);
    Ramp f = ramp_of(t, fall);
    CHECK_NEAR(f.dv, 0.6, 1e-12);
    CHECK_NEAR(f.dt, 60e-12, 1e-15);
    CHECK_NEAR(ramp_of(t, big).dv, 1.2, 1e-12);
    CHECK_THROWS(ramp_of(t, std::vector<double>(t.size(), 0.3)), "does not move");
    CHECK_THROWS(ramp_of({0, 1}, {0, 1}), "three points");

    // 1 pF at 1 GHz: I = j w C V
    const double w = 2 * M_PI * 1e9;
    CHECK_NEAR(capacitance_from_ac(1e9, 1, 0, 0, w * 1e-12), 1e-12, 1e-18);
    CHECK_NEAR(capacitance_from_ac(1e9, 0.5, 0, 0, 0.5 * w * 2e-12), 2e-12, 1e-18);
    CHECK_THROWS(capacitance_from_ac(1e9, 1, 0, 0, -w * 1e-12), "capacitive");
    CHECK_THROWS(capacitance_from_ac(0, 1, 0, 0, 1), "frequency");
}

void test_formatting() {
    CHECK(ibis_number(1234.5678) == "1.235e+03");
    CHECK(ibis_number(-0.5) == "-5.000e-01");
    CHECK(ibis_number(-0.0) == "0.000e+00");
    CHECK(ibis_number(2.5e-13) == "2.500e-13");
    CHECK_NEAR(rounded(0.123456), 0.1235, 1e-15);
    CHECK_THROWS(ibis_number(NAN), "finite");

    std::string row = table_row(-0.9, {0.0125, std::nullopt, -3.5e-2});
    CHECK(row.size() <= kMaxLine);
    std::istringstream words(row);
    std::string a, b, c, d;
    words >> a >> b >> c >> d;
    CHECK(a == "-9.000e-01" && b == "1.250e-02" && c == "NA" && d == "-3.500e-02");
}

const char *kSmallFile =
    "[IBIS Ver] 5.0\n"
    "[Model] other\n"
    "C_comp 9p 9p 9p\n"
    "[Model] pin_a\n"
    "Model_type I/O\n"
    "C_comp 1.0p 2.0p NA | a comment\n"
    "[Voltage Range] 1.8 1.71 1.89\n"
    "[Pulldown]\n"
    "-1 -10m -5m -20m\n"
    " 1  10m  5m  20m\n"
    "[Pullup]\n"
    "-1  1e-2  5e-3  NA\n"
    " 1 -1e-2 -5e-3  NA\n"
    "[GND Clamp]\n"
    "-1 -1 -2 -3\n"
    " 1  0  0  0\n"
    "[POWER Clamp]\n"
    "-1 1 2 3\n"
    " 0 0 0 0\n"
    "[Rising Waveform]\n"
    "R_fixture = 50\n"
    "V_fixture = 0\n"
    "V_fixture_min = 0\n"
    "V_fixture_max = 0\n"
    "0 0 0 0\n"
    "1n 1.0 0.9 1.1\n"
    "[Rising Waveform]\n"
    "R_fixture = 50\n"
    "V_fixture = 1.8\n"
    "V_fixture_min = 1.71\n"
    "V_fixture_max = 1.89\n"
    "0 0.8 0.81 0.79\n"
    "1n 1.8 1.71 1.89\n"
    "[End]\n";

void test_reader() {
    IbisModel typ = parse_ibis(kSmallFile, "pin_a", kTyp, "small");
    CHECK_NEAR(typ.vcc, 1.8, 1e-12);
    CHECK_NEAR(typ.c_comp, 1e-12, 1e-18);
    CHECK_NEAR(typ.pulldown.amps[1], 10e-3, 1e-12);
    IbisModel slow = parse_ibis(kSmallFile, "pin_a", kMin, "small");
    CHECK_NEAR(slow.vcc, 1.71, 1e-12);
    CHECK_NEAR(slow.c_comp, 2e-12, 1e-18);
    CHECK_NEAR(slow.gnd_clamp.amps[0], -2, 1e-12);
    CHECK(slow.rising.size() == 2);
    CHECK_NEAR(slow.rising[1].v_fixture, 1.71, 1e-12);
    CHECK_NEAR(slow.rising[0].volts[1], 0.9, 1e-12);
    IbisModel fast = parse_ibis(kSmallFile, "pin_a", kMax, "small");
    // NA in a corner column stands for the typical value
    CHECK_NEAR(fast.c_comp, 1e-12, 1e-18);
    CHECK_NEAR(fast.pullup.amps[0], 1e-2, 1e-12);
    CHECK_NEAR(fast.rising[1].v_fixture, 1.89, 1e-12);

    std::string garbled = kSmallFile;
    garbled.replace(garbled.find(" 1  10m"), 7, " 1  1x0");
    CHECK_THROWS(parse_ibis(garbled, "pin_a", kTyp, "garbled"), "garbled:10");
    std::string no_comp = kSmallFile;
    no_comp.replace(no_comp.find("C_comp 1.0p"), 6, "X_comp");
    CHECK_THROWS(parse_ibis(no_comp, "pin_a", kTyp, "no_comp"), "C_comp");
    CHECK_THROWS(parse_ibis(kSmallFile, "pin_b", kTyp, "small"), "no [Model] pin_b");
    CHECK_THROWS(parse_ibis("", "pin_a", kTyp, "empty"), "no [Model]");
    CHECK_THROWS(read_ibis("tests/cases/no_such_file.ibs", "pin_a", kTyp), "cannot open");

    CHECK(column_of_corner("tt") == kTyp);
    CHECK(column_of_corner("ss_hot") == kMin);
    CHECK(column_of_corner("ff_cold") == kMax);
    CHECK_THROWS(column_of_corner("sf_cold"), "no IBIS column");
}

// a 40 ohm driver that switches at once, with no clamps
Driver ideal_driver(double vcc) {
    Driver d;
    d.vcc = vcc;
    d.c_comp = 1e-15;
    d.pullup = make_curve({-5, 5}, {5 / 40.0, -5 / 40.0});
    d.pulldown = make_curve({-5, 5}, {-5 / 40.0, 5 / 40.0});
    d.gnd_clamp = make_curve({-5, 5}, {0, 0});
    d.power_clamp = make_curve({-5, 5}, {0, 0});
    d.rise = {{0, 1e-12, 2e-12}, {0, 1, 1}, {1, 0, 0}};
    d.fall = {{0, 1e-12, 2e-12}, {1, 0, 0}, {0, 1, 1}};
    return d;
}

// the same driver reaching the pad 150 ps after its input edge
Driver late_driver(double vcc) {
    Driver d = ideal_driver(vcc);
    d.rise = {{0, 150e-12, 151e-12, 400e-12}, {0, 0, 1, 1}, {1, 1, 0, 0}};
    d.fall = {{0, 150e-12, 151e-12, 400e-12}, {1, 1, 0, 0}, {0, 0, 1, 1}};
    return d;
}

void test_drive() {
    Coefficients c = solve_coefficients(-3, 1, -0.3, -1, 2, 0.9);
    CHECK_NEAR(c.pullup, 0.3, 1e-12);
    CHECK_NEAR(c.pulldown, 0.6, 1e-12);
    CHECK_THROWS(solve_coefficients(1, 2, 0, 2, 4, 0), "no solution");

    // The run's 50 ohm source sits across a 50 ohm load, so the response is 25 ohm. While high
    // the pin is at 1.8 V * 50 / 90.
    const double step = 1e-12;
    LoadResponse resistor{step, 50, std::vector<double>(200, 25.0), std::vector<double>(200, 12.5)};
    resistor.near[0] = resistor.far[0] = 0;
    Drive d = drive_load(ideal_driver(1.8), resistor, {0, 1, 1, 0}, 10e-12, 100e-12, 450e-12);
    CHECK_NEAR(sample(d.near, 5e-12), 0, 1e-9);
    CHECK_NEAR(sample(d.near, 200e-12), 1.0, 1e-6);
    CHECK_NEAR(sample(d.far, 200e-12), 0.5, 1e-6);
    CHECK_NEAR(sample(d.near, 400e-12), 0, 1e-6);

    // 50 ohm and 1 pF, 25 ohm and 1 pF with the source: the pin rises with (40 || 50) * 1 pF
    LoadResponse rc{step, 50, {}, {}};
    for (int n = 0; n < 2000; ++n) {
        // exact response to a current ramp over the first step
        auto s = [](double t) { return t <= 0 ? 0.0 : 25 * (t - 25e-12 * (1 - std::exp(-t / 25e-12))); };
        rc.near.push_back((s(n * step) - s((n - 1) * step)) / step);
        rc.far.push_back(rc.near.back());
    }
    Drive e = drive_load(ideal_driver(1.8), rc, {1}, 100e-12, 500e-12, 1e-9);
    const double tau = 40.0 * 50 / 90 * 1e-12;
    CHECK_NEAR(sample(e.near, 100e-12 + tau), 1.0 * (1 - std::exp(-1.0)), 0.01);
    CHECK_NEAR(sample(e.near, 900e-12), 1.0, 1e-3);

    // a one-bit pulse shorter than the delay: the rise reaches the pad before the fall takes over
    CHECK_NEAR(dead_time(late_driver(1.8).rise), 150e-12, 1e-15);
    CHECK_NEAR(dead_time(ideal_driver(1.8).fall), 0, 1e-15);
    CHECK_THROWS(dead_time(Switching{{0, 1e-12}, {1, 1}, {0, 0}}), "never move");
    Drive late = drive_load(late_driver(1.8), resistor, {1, 0}, 100e-12, 100e-12, 600e-12);
    CHECK_NEAR(sample(late.near, 220e-12), 0, 1e-6);
    CHECK_NEAR(sample(late.near, 300e-12), 1.0, 1e-6);
    CHECK_NEAR(sample(late.near, 400e-12), 0, 1e-6);

    CHECK_THROWS(drive_load(ideal_driver(1.8), LoadResponse{}, {1}, 0, 1e-10, 1e-9), "incomplete");
    CHECK_THROWS(drive_load(ideal_driver(1.8), resistor, {2}, 0, 1e-10, 1e-9), "0 or 1");

    Trace near{{0, 1e-10, 2e-10, 3e-10}, {0, 0, 1, 1}}, far{{0, 1e-10, 2e-10, 3e-10}, {0, 0, 0.5, 0.5}};
    LoadResponse read = load_response(near, far, 1e-10, 1e-10, 50, 3);
    CHECK(read.near.size() == 3 && read.near[0] == 0);
    CHECK_NEAR(read.near[1], 50, 1e-12);
    CHECK_NEAR(read.far[2], 25, 1e-12);
    CHECK_THROWS(load_response(near, far, 1e-10, 1e-10, 50, 5), "ends before");
}

// runs of one corner from ideal parts: 40 ohm each way, a 1 kohm leak, exponential edges
CornerRuns ideal_runs(double vcc, double c_comp) {
    CornerRuns r;
    for (int k = 0; k <= 270; ++k) {
        double v = -1.0 + (2 * vcc + 2.0) * k / 270;
        double leak = v / 1000;
        r.off.volts.push_back(v);
        r.off.amps.push_back(leak);
        r.low.volts.push_back(v);
        r.low.amps.push_back(v / 40 + leak);
        r.high.volts.push_back(v);
        r.high.amps.push_back(-(vcc - v) / 40 + leak);
    }
    r.receiver = r.off;
    r.c_comp_dq = c_comp;
    r.c_comp_receiver = 0.8 * c_comp;
    auto edge = [](double from, double to) {
        Edge50 e;
        for (int k = 0; k <= 2000; ++k) {
            double t = k * 1e-12;
            e.time.push_back(t);
            e.volts.push_back(t < 400e-12 ? from : to + (from - to) * std::exp(-(t - 400e-12) / 50e-12));
        }
        return e;
    };
    // settled levels of the 40 ohm driver and the leak in each fixture
    const double up = 1 / 40.0, leak = 1 / 1000.0, fixture = 1 / 50.0;
    const double high_gnd = vcc * up / (up + leak + fixture);
    const double low_vdd = vcc * fixture / (up + leak + fixture);
    const double high_vdd = vcc * (up + fixture) / (up + leak + fixture);
    r.rise_gnd = edge(0, high_gnd);
    r.fall_gnd = edge(high_gnd, 0);
    r.rise_vdd = edge(low_vdd, high_vdd);
    r.fall_vdd = edge(high_vdd, low_vdd);
    return r;
}

void test_run_files() {
    // a sweep row cut short, an admittance with three numbers, a missing folder
    CHECK_THROWS(read_sweep("tests/cases/ibis_runs_garbled/dc_high.txt", "v(bump)", "i(vfix)"), "dc_high.txt:4:");
    CHECK_THROWS(read_corner_runs("tests/cases/ibis_runs_garbled"), "dc_high.txt");
    CHECK_THROWS(read_corner_runs("tests/cases/no_such_folder"), "no_such_folder");
    CHECK_THROWS(read_sweep("tests/cases/meas_ramp.txt", "v(bump)", "i(vfix)"), "v(bump)");
}

void test_edge_window() {
    // The window opens 20 ps before the earliest movement of 0.2 % of the swing and closes 50 ps
    // after the latest, whichever edge comes first.
    auto edge = [](double start, double stop) {
        Edge50 e;
        for (int k = 0; k <= 2000; ++k) {
            double t = k * 1e-12;
            e.time.push_back(t);
            e.volts.push_back(t < start ? 0.0 : t > stop ? 1.0 : (t - start) / (stop - start));
        }
        return e;
    };
    Edge50 early = edge(300e-12, 500e-12), late = edge(400e-12, 900e-12);
    for (const auto &pair : {std::vector<const Edge50 *>{&early, &late}, std::vector<const Edge50 *>{&late, &early}}) {
        std::vector<double> times = edge_table_times(pair);
        CHECK(times.size() == 100);
        CHECK_NEAR(times[1] * 1e12, 281, 1);
        CHECK_NEAR(times.back() * 1e12, 948, 1);
    }
    Edge50 flat = early;
    flat.volts.assign(flat.volts.size(), 0.2);
    CHECK_THROWS(edge_table_times({&early, &flat}), "does not move");
}

void test_file() {
    std::vector<CornerRuns> runs = {ideal_runs(1.8, 5e-13), ideal_runs(1.71, 6e-13), ideal_runs(1.89, 4e-13)};
    std::string text = ibis_file_text(runs, "make ibis");
    std::istringstream lines(text);
    std::string line;
    std::size_t longest = 0;
    int rows = 0, most_rows = 0;
    while (std::getline(lines, line)) {
        longest = std::max(longest, line.size());
        if (!line.empty() && (line[0] == '[' || line[0] == '|')) {
            most_rows = std::max(most_rows, rows);
            rows = 0;
        } else {
            ++rows;
        }
    }
    CHECK(longest <= kMaxLine);
    CHECK(most_rows <= kMaxRows);
    CHECK(text.rfind("[IBIS Ver]", 0) == 0);
    CHECK(text.find("make ibis") != std::string::npos);

    IbisModel slow = parse_ibis(text, "culvo_dq", kMin, "written");
    CHECK_NEAR(slow.vcc, 1.71, 1e-12);
    CHECK_NEAR(slow.c_comp, 6e-13, 1e-16);
    // 40 ohm tables with the leak taken out, and the leak in the clamps
    CHECK_NEAR(interpolate(make_curve(slow.pulldown.volts, slow.pulldown.amps), 1.0), 0.025, 1e-5);
    CHECK_NEAR(interpolate(make_curve(slow.pullup.volts, slow.pullup.amps), 1.0), -0.025, 1e-5);
    CHECK_NEAR(interpolate(make_curve(slow.gnd_clamp.volts, slow.gnd_clamp.amps), -0.5), -0.5e-3, 1e-7);
    CHECK_NEAR(interpolate(make_curve(slow.power_clamp.volts, slow.power_clamp.amps), -0.5), 0.5e-3, 1e-7);
    CHECK(slow.rising.size() == 2 && slow.falling.size() == 2);
    CHECK_NEAR(slow.rising[0].volts.back(), 1.71 / 40 / (1 / 40.0 + 1 / 1000.0 + 1 / 50.0), 2e-3);

    // the coefficients from those waveforms: pull-up fully on and pull-down off after the rise
    Driver driver = make_driver(slow);
    CHECK_NEAR(driver.rise.pullup.front(), 0, 0.02);
    CHECK_NEAR(driver.rise.pulldown.front(), 1, 0.02);
    CHECK_NEAR(driver.rise.pullup.back(), 1, 0.02);
    CHECK_NEAR(driver.rise.pulldown.back(), 0, 0.02);

    IbisModel receiver = parse_ibis(text, "culvo_rdqs", kMax, "written");
    CHECK_NEAR(receiver.c_comp, 3.2e-13, 1e-16);

    std::vector<CornerRuns> two(runs.begin(), runs.begin() + 2);
    CHECK_THROWS(ibis_file_text(two, "make ibis"), "one set of runs a corner");
    std::vector<CornerRuns> still = runs;
    still[1].rise_gnd.volts.assign(still[1].rise_gnd.volts.size(), 0.0);
    CHECK_THROWS(ibis_file_text(still, "make ibis"), "does not move");
}

}  // namespace

int main() {
    try {
        test_curves();
        test_grids();
        test_subtraction();
        test_ramp_and_capacitance();
        test_formatting();
        test_reader();
        test_drive();
        test_run_files();
        test_edge_window();
        test_file();
    } catch (const std::exception &error) {
        ++failed;
        std::printf("FAIL uncaught: %s\n", error.what());
    }
    std::printf("test_ibis: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
