// Unit tests for the measurement library
#include "check.h"
#include "../meas/culvo_meas.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <functional>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

using namespace culvo;
namespace fs = std::filesystem;

namespace {

std::string cases = "tests/cases";
fs::path scratch;

const double ps = 1e-12;
const double ns = 1e-9;

std::string fixture(const std::string &name) { return cases + "/" + name; }

std::string write_file(const std::string &name, const std::string &text) {
    fs::path path = scratch / name;
    std::ofstream(path) << text;
    return path.string();
}

// NRZ with linear edges of rise_time centred on each bit boundary, and
// one post-cursor: a bit's level moves by isi towards the previous bit.
// Bit k starts at start + k * ui, and before start the line sits at bit 0.
Trace nrz(const std::vector<int> &bits, double start, double ui, double rise_time, double swing, double isi) {
    auto level = [&](std::size_t k) {
        int previous = k == 0 ? bits[0] : bits[k - 1];
        return 0.5 + swing * (2 * bits[k] - 1) + isi * (2 * previous - 1);
    };
    Trace trace;
    trace.time.push_back(0);
    trace.value.push_back(level(0));
    for (std::size_t k = 1; k < bits.size(); ++k) {
        double boundary = start + k * ui;
        trace.time.push_back(boundary - rise_time / 2);
        trace.value.push_back(level(k - 1));
        trace.time.push_back(boundary + rise_time / 2);
        trace.value.push_back(level(k));
    }
    trace.time.push_back(start + bits.size() * ui);
    trace.value.push_back(level(bits.size() - 1));
    return trace;
}

// wrdata files

void test_read_ngspice_output() {
    auto traces = read_wrdata(fixture("meas_ramp.txt"));
    CHECK(traces.size() == 2);
    CHECK(traces.count("v(pad)") == 1);
    CHECK(traces.count("i(vvdd_tx)") == 1);
    CHECK(traces.count("time") == 0);

    const Trace &pad = column(traces, "v(pad)");
    CHECK(pad.time.size() == 62);
    CHECK(pad.time.size() == pad.value.size());
    CHECK_NEAR(pad.time.front(), 0.0, 0.0);
    CHECK_NEAR(pad.time.back(), 2 * ns, 1e-20);
    CHECK_NEAR(column(traces, "i(vvdd_tx)").value[10], -1.8e-3, 1e-12);

    CHECK_THROWS(column(traces, "v(q0)"), "'v(q0)'");
}

void test_read_garbled_fixtures() {
    CHECK_THROWS(read_wrdata(fixture("meas_missing.txt")), fixture("meas_missing.txt") + ":0:");
    CHECK_THROWS(read_wrdata(fixture("meas_text.txt")), fixture("meas_text.txt") + ":4:");
    CHECK_THROWS(read_wrdata(fixture("meas_text.txt")), "'1.7q000000e+00'");
    CHECK_THROWS(read_wrdata(fixture("meas_columns.txt")), fixture("meas_columns.txt") + ":4:");
    CHECK_THROWS(read_wrdata(fixture("meas_columns.txt")), "2 columns");
    CHECK_THROWS(read_wrdata(fixture("meas_time.txt")), fixture("meas_time.txt") + ":5:");
    CHECK_THROWS(read_wrdata(fixture("meas_time.txt")), "time decreases");
    CHECK_THROWS(read_wrdata(fixture("meas_nan.txt")), fixture("meas_nan.txt") + ":5:");
}

void test_read_written_files() {
    std::string empty = write_file("empty.txt", "");
    CHECK_THROWS(read_wrdata(empty), empty + ":1: empty");

    std::string blank = write_file("blank.txt", "\n   \n\n");
    CHECK_THROWS(read_wrdata(blank), blank + ":3: empty");

    std::string numbers = write_file("numbers.txt", " 0 1\n 1 2\n 2 3\n");
    CHECK_THROWS(read_wrdata(numbers), numbers + ":1: no header");

    std::string header_only = write_file("header.txt", " time v(pad)\n");
    CHECK_THROWS(read_wrdata(header_only), header_only + ":1: fewer than two rows");

    std::string one_row = write_file("one_row.txt", " time v(pad)\n 0 1\n\n");
    CHECK_THROWS(read_wrdata(one_row), one_row + ":2: fewer than two rows");

    std::string scale_only = write_file("scale.txt", " time\n 0\n 1\n");
    CHECK_THROWS(read_wrdata(scale_only), scale_only + ":1:");

    std::string twice = write_file("twice.txt", " time v(pad) v(q0) v(pad)\n 0 1 2 3\n 1 1 2 3\n");
    CHECK_THROWS(read_wrdata(twice), twice + ":1: duplicate column 'v(pad)'");

    std::string scales = write_file("scales.txt", " time v(pad) time v(q0)\n 0 1 0 2\n 1 1 1 2\n");
    CHECK_THROWS(read_wrdata(scales), scales + ":1: scale column 'time' repeats");

    std::string infinite = write_file("inf.txt", " time v(pad)\n 0 1\n 1 -inf\n");
    CHECK_THROWS(read_wrdata(infinite), infinite + ":3:");

    std::string nan_time = write_file("nan_time.txt", " time v(pad)\n 0 1\n nan 1\n");
    CHECK_THROWS(read_wrdata(nan_time), nan_time + ":3:");

    // CRLF, tabs, a leading '+' and repeated times are all accepted
    std::string loose = write_file("loose.txt", "time\tv(a)\r\n0\t+1.5\r\n1e-9\t2\r\n1e-9\t3\r\n2e-9 -4e0\r\n");
    auto traces = read_wrdata(loose);
    const Trace &a = column(traces, "v(a)");
    CHECK(a.time.size() == 4);
    CHECK_NEAR(a.value[0], 1.5, 0.0);
    CHECK_NEAR(a.value[3], -4.0, 0.0);
}

// basic signal operations

void test_sample() {
    auto traces = read_wrdata(fixture("meas_ramp.txt"));
    const Trace &pad = column(traces, "v(pad)");
    CHECK_NEAR(sample(pad, 0.25 * ns), 0.45, 1e-9);
    CHECK_NEAR(sample(pad, 1.5 * ns), 0.9, 1e-9);
    CHECK_NEAR(sample(pad, 2 * ns), 0.0, 1e-9);
    CHECK_NEAR(sample(pad, 0.0), 0.0, 1e-9);
    CHECK_THROWS(sample(pad, -1 * ps), "outside the trace");
    CHECK_THROWS(sample(pad, 2.001 * ns), "outside the trace");

    Trace step{{0, 1, 1, 2}, {0, 0, 1, 1}};
    CHECK_NEAR(sample(step, 0.5), 0.0, 0.0);
    CHECK_NEAR(sample(step, 1.5), 1.0, 0.0);
}

void test_crossings() {
    auto traces = read_wrdata(fixture("meas_ramp.txt"));
    const Trace &pad = column(traces, "v(pad)");

    auto rising = crossings(pad, 0.9, Edge::Rising, 0, 2 * ns);
    CHECK(rising.size() == 1);
    if (rising.size() == 1)
        CHECK_NEAR(rising[0], 0.5 * ns, 1e-15);

    auto falling = crossings(pad, 0.9, Edge::Falling, 0, 2 * ns);
    CHECK(falling.size() == 1);
    if (falling.size() == 1)
        CHECK_NEAR(falling[0], 1.5 * ns, 1e-15);

    auto low = crossings(pad, 0.45, Edge::Any, 0, 2 * ns);
    CHECK(low.size() == 2);
    if (low.size() == 2) {
        CHECK_NEAR(low[0], 0.25 * ns, 1e-15);
        CHECK_NEAR(low[1], 1.75 * ns, 1e-15);
    }

    CHECK(crossings(pad, 0.9, Edge::Any, 0, 1 * ns).size() == 1);
    CHECK(crossings(pad, 0.9, Edge::Falling, 0, 1 * ns).empty());
    CHECK(crossings(pad, 2.0, Edge::Any, 0, 2 * ns).empty());

    // a flat run on the level is one crossing, a touch is none
    Trace plateau{{0, 1, 2, 3}, {0, 0.5, 0.5, 1}};
    auto through = crossings(plateau, 0.5, Edge::Rising, 0, 3);
    CHECK(through.size() == 1);
    if (through.size() == 1)
        CHECK_NEAR(through[0], 1.5, 1e-12);
    Trace touch{{0, 1, 2}, {0, 0.5, 0}};
    CHECK(crossings(touch, 0.5, Edge::Any, 0, 2).empty());
}

void test_integrate_and_energy() {
    auto traces = read_wrdata(fixture("meas_ramp.txt"));
    const Trace &pad = column(traces, "v(pad)");
    CHECK_NEAR(integrate(pad, 0, 2 * ns), 1.8 * ns, 1e-18);
    CHECK_NEAR(integrate(pad, 0.25 * ns, 0.75 * ns), 0.45 * ns, 1e-18);
    CHECK_NEAR(integrate(pad, 1.2 * ns, 1.2 * ns), 0.0, 0.0);
    CHECK_THROWS(integrate(pad, -1 * ns, 1 * ns), "outside the trace");
    CHECK_THROWS(integrate(pad, 1 * ns, 3 * ns), "outside the trace");
    CHECK_THROWS(integrate(pad, 1 * ns, 0.5 * ns), "before it starts");

    // 1.8 mA drawn from 1.8 V
    const Trace &supply = column(traces, "i(vvdd_tx)");
    CHECK_NEAR(supply_energy(supply, 1.8, 0, 2 * ns), 6.48e-12, 1e-18);
    CHECK_NEAR(supply_energy(supply, 1.8, 0.5 * ns, 1.0 * ns), 1.62e-12, 1e-18);
}

// PRBS

void test_prbs7() {
    std::vector<int> start{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    CHECK(prbs7(start.size()) == start);

    std::vector<int> bits = prbs7(400);
    bool recurrence = true;
    for (std::size_t n = 7; n < bits.size(); ++n)
        recurrence = recurrence && bits[n] == (bits[n - 7] ^ bits[n - 6]);
    CHECK(recurrence);

    bool periodic = true;
    for (std::size_t n = 0; n + 127 < bits.size(); ++n)
        periodic = periodic && bits[n] == bits[n + 127];
    CHECK(periodic);

    long ones = 0;
    for (std::size_t n = 0; n < 127; ++n)
        ones += bits[n];
    CHECK(ones == 64);

    // another seed is the same sequence from another point
    BitCompare rotated = compare_prbs(prbs7(127), prbs7(127, 0x01));
    CHECK(rotated.errors == 0);
    CHECK(prbs7(127, 0x01) != prbs7(127));

    CHECK(prbs7(0).empty());
    CHECK_THROWS(prbs7(10, 0), "seed");
    CHECK_THROWS(prbs7(10, 0x80), "seed");
}

void test_compare_prbs() {
    std::vector<int> pattern = prbs7(127);

    // 300 bits from position 37, with five planted errors
    std::vector<int> received = prbs7(337);
    received.erase(received.begin(), received.begin() + 37);
    for (std::size_t position : {3, 50, 51, 200, 299})
        received[position] ^= 1;
    BitCompare found = compare_prbs(pattern, received);
    CHECK(found.shift == 37);
    CHECK(found.errors == 5);
    CHECK(found.bits == 300);

    // one period each way round: the shift is measured from the pattern
    std::vector<int> later = prbs7(132);
    later.erase(later.begin(), later.begin() + 5);
    BitCompare forward = compare_prbs(pattern, later);
    BitCompare backward = compare_prbs(later, pattern);
    CHECK(forward.shift == 5 && forward.errors == 0);
    CHECK(backward.shift == 122 && backward.errors == 0);

    // inverted data is the worst match at every shift
    std::vector<int> inverted = pattern;
    for (int &bit : inverted)
        bit ^= 1;
    BitCompare opposite = compare_prbs(pattern, inverted);
    CHECK(opposite.errors == 63);

    // equal matches go to the smaller shift
    CHECK(compare_prbs({0, 1, 0, 1}, {0, 1, 0, 1}).shift == 0);
    CHECK(compare_prbs({0, 1, 0, 1}, {1, 0, 1, 0}).shift == 1);

    CHECK_THROWS(compare_prbs({}, {0, 1}), "empty pattern");
    CHECK_THROWS(compare_prbs({0, 1}, {}), "no received");
    CHECK_THROWS(compare_prbs({0, 1}, {0, 2}), "not a bit");
    CHECK_THROWS(compare_prbs({0, -1}, {0, 1}), "not a bit");
}

// timing

void test_phase_of() {
    const double ui = 500 * ps;

    // around the wrap a plain mean would land near ui/2
    CHECK_NEAR(phase_of({495 * ps, 3 * ui + 15 * ps, 7 * ui + 495 * ps, 9 * ui + 15 * ps}, ui), 5 * ps, 1e-16);
    CHECK_NEAR(phase_of({485 * ps, ui + 5 * ps, 2 * ui + 485 * ps, 4 * ui + 5 * ps}, ui), 495 * ps, 1e-16);

    CHECK_NEAR(phase_of({100 * ps, 140 * ps}, ui), 120 * ps, 1e-16);
    CHECK_NEAR(phase_of({-380 * ps}, ui), 120 * ps, 1e-16);
    CHECK_NEAR(phase_of({2000 * ui + 123 * ps}, ui), 123 * ps, 1e-16);

    double zero = phase_of({0.0, ui}, ui);
    CHECK(zero >= 0 && zero < ui);
    CHECK_NEAR(zero, 0.0, 1e-16);

    CHECK_THROWS(phase_of({}, ui), "no times");
}

void test_sample_bits() {
    std::vector<int> sent = prbs7(40);
    const double ui = 1.0;
    Trace line = nrz(sent, 0.0, ui, 0.3, 0.4, 0.1);

    // decisions at the bit middles on both window ends
    std::vector<int> bits = sample_bits(line, 0.5, 0.5, ui, 0.5, 10.5);
    CHECK(bits.size() == 11);
    CHECK(bits == std::vector<int>(sent.begin(), sent.begin() + 11));

    // a phase given outside [0, ui) is the same phase
    CHECK(sample_bits(line, 0.5, 7.5, ui, 0.5, 10.5) == bits);

    std::vector<int> window = sample_bits(line, 0.5, 0.5, ui, 0.6, 10.4);
    CHECK(window.size() == 9);

    // above the threshold is a one
    Trace ramp{{0, 10}, {0, 1}};
    CHECK(sample_bits(ramp, 0.5, 0.5, 1.0, 0.0, 10.0) == std::vector<int>({0, 0, 0, 0, 0, 1, 1, 1, 1, 1}));

    CHECK_THROWS(sample_bits(line, 0.5, 0.5, ui, 0.0, 100.0), "outside the trace");
}

// We use 200 ps edges, a swing of 0.4 V and 0.1 V of isi. An edge that ends
// a run crosses 0.5 V late by 200 ps * 0.1 / (2 * 0.4) = 25 ps, so the eye
// opens 25 ps after the boundary and closes at the next one (0.95 UI). The
// flat top is 2 * (0.4 - 0.1) = 0.6 V high and lasts from 100 ps to 400 ps
// after the boundary, which puts the centre at 250 ps.
struct KnownEye {
    double start;
    double left, right, centre;
};

void test_eye() {
    const double ui = 500 * ps;
    const std::vector<int> pattern = prbs7(127);
    const std::vector<int> sent = prbs7(300);

    for (KnownEye known : {KnownEye{480 * ps, 5 * ps, 480 * ps, 230 * ps}, KnownEye{300 * ps, 325 * ps, 300 * ps, 50 * ps},
                           KnownEye{100 * ps, 125 * ps, 100 * ps, 350 * ps}}) {
        Trace line = nrz(sent, known.start, ui, 200 * ps, 0.4, 0.1);
        double begin = known.start + 10.3 * ui;
        double end = known.start + 290.6 * ui;

        Eye open = eye(line, 0.5, ui, begin, end, pattern);
        CHECK_NEAR(open.height, 0.6, 1e-9);
        CHECK_NEAR(open.width_ui, 0.95, 1e-6);
        CHECK_NEAR(open.left, known.left, 0.01 * ps);
        CHECK_NEAR(open.right, known.right, 0.01 * ps);
        CHECK_NEAR(open.centre, known.centre, 1.5 * ps);
        CHECK(open.bits == 279);
        CHECK(open.shift == 11);

        // 30 ps either side of the centre
        Margins early = sampling_margins(open, known.centre - 30 * ps, ui);
        CHECK_NEAR(early.left, 195 * ps, 0.01 * ps);
        CHECK_NEAR(early.right, 280 * ps, 0.01 * ps);
        Margins late = sampling_margins(open, known.centre + 30 * ps, ui);
        CHECK_NEAR(late.left, 255 * ps, 0.01 * ps);
        CHECK_NEAR(late.right, 220 * ps, 0.01 * ps);

        // a finer grid gives the same eye
        Eye fine = eye(line, 0.5, ui, begin, end, pattern, 1000);
        CHECK_NEAR(fine.height, 0.6, 1e-9);
        CHECK_NEAR(fine.width_ui, 0.95, 1e-6);
        CHECK_NEAR(fine.centre, known.centre, 0.3 * ps);
    }

    // A slower edge (400 ps) doubles the late crossing, so the eye is 0.9 UI.
    Trace slow = nrz(sent, 100 * ps, ui, 400 * ps, 0.4, 0.1);
    Eye narrower = eye(slow, 0.5, ui, 10 * ui, 290 * ui, pattern);
    CHECK_NEAR(narrower.width_ui, 0.9, 1e-6);
    CHECK_NEAR(narrower.height, 0.6, 1e-9);

    // no isi: only the crossings close the eye
    Trace clean = nrz(sent, 100 * ps, ui, 200 * ps, 0.4, 0.0);
    Eye wide = eye(clean, 0.5, ui, 10 * ui, 290 * ui, pattern);
    CHECK_NEAR(wide.height, 0.8, 1e-9);
    CHECK_NEAR(wide.width_ui, 1.0, 1e-6);
}

void test_eye_wrong_bit() {
    const double ui = 500 * ps;
    const std::vector<int> pattern = prbs7(127);
    std::vector<int> sent = prbs7(300);
    sent[146] ^= 1;
    Trace line = nrz(sent, 100 * ps, ui, 200 * ps, 0.4, 0.1);

    CHECK(compare_prbs(pattern, sample_bits(line, 0.5, 350 * ps, ui, 10 * ui, 290 * ui)).errors == 1);

    // Bit 146 follows a one, so flipping it to a one puts a zero at 1.0 V, 0.5 V
    // above the threshold over its flat top. Its falling edge brings it nearer
    // late in the bit, but the eye stays closed at every phase.
    Eye closed = eye(line, 0.5, ui, 10 * ui, 290 * ui, pattern);
    CHECK(closed.height < 0 && closed.height >= -1.0);
    CHECK_NEAR(closed.width_ui, 0.0, 0.0);
    CHECK(closed.shift == 10);
    CHECK(closed.left == closed.right);
}

void test_eye_from_file() {
    const double ui = 500 * ps;
    Trace line = nrz(prbs7(300), 300 * ps, ui, 200 * ps, 0.4, 0.1);

    std::string path = (scratch / "eye.txt").string();
    {
        std::ofstream out(path);
        out << " time            v(dq_in)        v(dummy)\n";
        char row[128];
        for (std::size_t i = 0; i < line.time.size(); ++i) {
            std::snprintf(row, sizeof row, " %.17e %.17e %.1f\n", line.time[i], line.value[i], 0.0);
            out << row;
        }
    }
    Eye read = eye(column(read_wrdata(path), "v(dq_in)"), 0.5, ui, 10 * ui, 290 * ui, prbs7(127));
    CHECK_NEAR(read.height, 0.6, 1e-9);
    CHECK_NEAR(read.width_ui, 0.95, 1e-6);
    CHECK_NEAR(read.left, 325 * ps, 0.01 * ps);
}

void test_eye_errors() {
    const double ui = 500 * ps;
    std::vector<int> sent = prbs7(300);
    Trace line = nrz(sent, 100 * ps, ui, 200 * ps, 0.4, 0.1);

    CHECK_THROWS(eye(line, 0.5, ui, 10 * ui, 17.5 * ui, prbs7(127)), "full bits");
    CHECK_THROWS(eye(line, 0.5, ui, 10 * ui, 290 * ui, {}), "empty pattern");
    CHECK_THROWS(eye(line, 1.5, ui, 10 * ui, 290 * ui, prbs7(127)), "never crosses");
    CHECK_THROWS(eye(line, 0.5, ui, 10 * ui, 400 * ui, prbs7(127)), "outside the trace");
}

void test_margins_direct() {
    const double ui = 500 * ps;

    // open from 400 ps to 650 ps, a sample at 50 ps belongs at 550 ps
    Eye wrapped{0.2, 0.5, 25 * ps, 400 * ps, 150 * ps, 0, 100, 0.0};
    Margins inside = sampling_margins(wrapped, 50 * ps, ui);
    CHECK_NEAR(inside.left, 150 * ps, 1e-16);
    CHECK_NEAR(inside.right, 100 * ps, 1e-16);

    // outside on the right: the right margin is negative
    Margins outside = sampling_margins(wrapped, 200 * ps, ui);
    CHECK_NEAR(outside.left, 300 * ps, 1e-16);
    CHECK_NEAR(outside.right, -50 * ps, 1e-16);

    // outside on the left
    Margins before = sampling_margins(wrapped, 350 * ps, ui);
    CHECK_NEAR(before.left, -50 * ps, 1e-16);
    CHECK_NEAR(before.right, 300 * ps, 1e-16);
}

void run(const char *name, void (*body)()) {
    try {
        body();
    } catch (const std::exception &error) {
        check(false, std::string(name) + " threw \"" + error.what() + "\"", __FILE__, __LINE__);
    }
}

}  // namespace

// differential signal from two single-ended traces
void test_difference() {
    Trace p{{0, 1e-9, 2e-9}, {1.0, 0.4, 0.9}};
    Trace n{{0, 1e-9, 2e-9}, {0.2, 0.7, 0.9}};
    Trace d = difference(p, n);
    CHECK(d.time == p.time);
    CHECK_NEAR(d.value[0], 0.8, 1e-12);
    CHECK_NEAR(d.value[1], -0.3, 1e-12);
    CHECK_NEAR(d.value[2], 0.0, 1e-12);

    // the other order flips every sign
    Trace r = difference(n, p);
    CHECK_NEAR(r.value[0], -0.8, 1e-12);
    CHECK_NEAR(r.value[1], 0.3, 1e-12);

    Trace shifted{{0, 1.5e-9, 2e-9}, {0.2, 0.7, 0.9}};
    CHECK_THROWS(difference(p, shifted), "different time grids");
}

// eye width at a threshold away from the crossing
void test_eye_off_threshold() {
    const double ui = 500 * ps;
    const std::vector<int> pattern = prbs7(127);
    const std::vector<int> sent = prbs7(300);
    Trace line = nrz(sent, 100 * ps, ui, 200 * ps, 0.4, 0.1);

    // At 0.7 V the worst one is above it from 75 ps after its boundary to 66.7 ps before the
    // next, and every zero is below it over that span: 358.3 ps. The height at 0.7 V is twice
    // the worst one's 0.1 V above it, though the vertical opening is still 0.6 V.
    Eye high = eye(line, 0.7, ui, 10 * ui, 290 * ui, pattern);
    CHECK_NEAR(high.width_ui, 358.3333 * ps / ui, 1e-4);
    CHECK_NEAR(high.left, 175 * ps, 0.01 * ps);
    CHECK_NEAR(high.right, 33.3333 * ps, 0.01 * ps);
    CHECK_NEAR(high.height, 0.2, 1e-9);

    // At 0.3 V the zeros bind instead, with the same edges because the ISI is symmetric.
    Eye low = eye(line, 0.3, ui, 10 * ui, 290 * ui, pattern);
    CHECK_NEAR(low.width_ui, 358.3333 * ps / ui, 1e-4);
    CHECK_NEAR(low.left, 175 * ps, 0.01 * ps);
    CHECK_NEAR(low.right, 33.3333 * ps, 0.01 * ps);
    CHECK_NEAR(low.height, 0.2, 1e-9);

    // a threshold outside the vertical opening closes the eye
    Eye outside = eye(line, 0.85, ui, 10 * ui, 290 * ui, pattern);
    CHECK(outside.width_ui == 0);
    CHECK(outside.height <= 0);
}

// sweep pick: middle of the longest error-free run
void test_centre_of_pass_run() {
    // the sweep at tt: runs 4-6 and 13-15 tie on length, 14 has the larger margin
    std::vector<long> errors = {0, 0, 1, 12, 0, 0, 0, 12, 5, 0, 0, 1, 12, 0, 0, 0};
    std::vector<double> margins = {83, 197, 126, 12, 42, 147, 174, 48, -7, 107, 223, 99, -10, 67, 174, 148};
    CHECK(centre_of_pass_run(errors, margins) == 14);

    // the same tie the other way round
    margins[5] = 180;
    CHECK(centre_of_pass_run(errors, margins) == 5);

    // a longer run wins over a wider margin
    std::vector<long> long_run = {0, 1, 0, 0, 0, 0, 1, 0};
    std::vector<double> wide = {900, 0, 10, 10, 10, 10, 0, 900};
    int pick = centre_of_pass_run(long_run, wide);
    CHECK(pick == 3 || pick == 4);

    // even run: the middle tap with the larger margin, in both orders
    CHECK(centre_of_pass_run({1, 0, 0, 0, 0, 1}, {0, 5, 6, 9, 5, 0}) == 3);
    CHECK(centre_of_pass_run({1, 0, 0, 0, 0, 1}, {0, 5, 9, 6, 5, 0}) == 2);

    // runs at both ends of the sweep
    CHECK(centre_of_pass_run({0, 0, 0, 1, 1}, {1, 2, 1, 0, 0}) == 1);
    CHECK(centre_of_pass_run({1, 1, 0, 0, 0}, {0, 0, 1, 2, 1}) == 3);

    CHECK_THROWS(centre_of_pass_run({1, 2, 3}, {1, 1, 1}), "no tap");
    CHECK_THROWS(centre_of_pass_run({0, 0}, {1}), "one size");
    CHECK_THROWS(centre_of_pass_run({}, {}), "non-empty");
}

// Offset eye: ones at 0.95 to 1.15 V and zeros at 0.15 to 0.35 V about a 0.5 V
// threshold. The vertical opening is 0.6 V, centred 0.15 V above the threshold,
// but the worst zero is only 0.15 V below it, so the height there is 0.3 V.
void test_eye_offset() {
    const double ui = 500 * ps;
    const std::vector<int> pattern = prbs7(127);
    Trace line = nrz(prbs7(300), 100 * ps, ui, 200 * ps, 0.4, 0.1);
    Trace raised = line;
    for (double &v : raised.value)
        v += 0.15;

    Eye offset = eye(raised, 0.5, ui, 10 * ui, 290 * ui, pattern);
    CHECK_NEAR(offset.height, 0.3, 1e-9);

    // the same eye as the unshifted one judged at 0.35 V
    Eye same = eye(line, 0.35, ui, 10 * ui, 290 * ui, pattern);
    CHECK_NEAR(offset.width_ui, same.width_ui, 1e-9);
    CHECK_NEAR(offset.left, same.left, 1e-15);
    CHECK_NEAR(offset.height, same.height, 1e-9);
    CHECK(offset.width_ui < 0.95);

    // At the bit centres the decisions see the flat tops. 50 ps after each boundary the
    // edges are three quarters done: the lowest one is 0.15 + 0.8 * 0.75 = 0.75 V and the
    // highest zero 1.15 - 0.8 * 0.75 = 0.55 V, so the eye is closed at those decisions.
    std::vector<double> centres, early;
    for (int k = 12; k < 288; ++k) {
        centres.push_back(100 * ps + k * ui + 250 * ps);
        early.push_back(100 * ps + k * ui + 50 * ps);
    }
    CHECK_NEAR(height_at_instants(raised, 0.5, offset, pattern, centres, ui), 0.3, 1e-9);
    CHECK_NEAR(height_at_instants(raised, 0.5, offset, pattern, early, ui), -0.1, 1e-9);

    // labels follow the eye's own alignment: a one-bit slip puts the wrong bits under the decisions
    Eye slipped = offset;
    slipped.shift = (slipped.shift + 1) % 127;
    CHECK(height_at_instants(raised, 0.5, slipped, pattern, centres, ui) < -0.5);

    CHECK_THROWS(height_at_instants(raised, 0.5, offset, pattern, {centres[0], centres[1]}, ui), "only 2");
    CHECK_THROWS(height_at_instants(raised, 0.5, offset, pattern, {-1.0, 1.0}, ui), "only 0");
    CHECK_THROWS(height_at_instants(raised, 0.5, offset, {}, centres, ui), "empty pattern");
}

// a 1 GHz clock with 40 ps edges, crossing 0.9 V at 0.5 ns + k ns
void test_sampling_instants() {
    Trace clock;
    for (int k = 0; k < 6; ++k) {
        for (double at : {0.48, 0.52, 0.98, 1.02}) {
            clock.time.push_back((k + at) * ns);
            clock.value.push_back(at == 0.48 || at == 1.02 ? 0.0 : 1.8);
        }
    }
    std::vector<double> found = sampling_instants(clock, 0.9, 22 * ps, 0.2 * ns, 6.0 * ns);
    CHECK(found.size() == 6);
    for (std::size_t k = 0; k < found.size(); ++k)
        CHECK_NEAR(found[k], 0.5 * ns + k * ns + 22 * ps, 1e-16);

    // only rising edges in the window count, and a decision may come before the crossing
    std::vector<double> early = sampling_instants(clock, 0.9, -5 * ps, 1.6 * ns, 3.6 * ns);
    CHECK(early.size() == 2);
    if (early.size() == 2)
        CHECK_NEAR(early[0], 2.5 * ns - 5 * ps, 1e-16);

    CHECK_THROWS(sampling_instants(clock, 0.9, 22 * ps, 0.6 * ns, 1.4 * ns), "no rising clock edge");
    CHECK_THROWS(sampling_instants(clock, 0.9, std::nan(""), 0.2 * ns, 6.0 * ns), "not finite");
}

// An eye open from 100 to 400 ps (0.6 UI), with decisions at known phases.
void test_decision_margins() {
    const double ui = 500 * ps;
    Eye open{0.3, 0.6, 250 * ps, 100 * ps, 400 * ps, 0, 100, 0.0};

    // The decision at 120 ps sets the early margin and the one at 380 ps the late one, 20 ps
    // each, where the mean phase (262.5 ps) would show 162.5 and 137.5 ps.
    std::vector<double> instants = {10 * ui + 250 * ps, 11 * ui + 300 * ps, 12 * ui + 380 * ps, 13 * ui + 120 * ps};
    Margins found = decision_margins(open, instants, ui);
    CHECK_NEAR(found.left, 20 * ps, 1e-16);
    CHECK_NEAR(found.right, 20 * ps, 1e-16);

    std::vector<double> late = {10 * ui + 350 * ps, 11 * ui + 360 * ps};
    Margins behind = decision_margins(open, late, ui);
    CHECK_NEAR(behind.left, 250 * ps, 1e-16);
    CHECK_NEAR(behind.right, 40 * ps, 1e-16);

    // a decision past the eye's right edge has a negative late margin
    Margins outside = decision_margins(open, {10 * ui + 430 * ps}, ui);
    CHECK_NEAR(outside.right, -30 * ps, 1e-16);
    CHECK_NEAR(outside.left, 330 * ps, 1e-16);

    // worst of two slicers, each side on its own, in both orders
    Margins a{120 * ps, 30 * ps}, b{60 * ps, 90 * ps};
    Margins ab = worst(a, b), ba = worst(b, a);
    CHECK_NEAR(ab.left, 60 * ps, 1e-16);
    CHECK_NEAR(ab.right, 30 * ps, 1e-16);
    CHECK_NEAR(ba.left, 60 * ps, 1e-16);
    CHECK_NEAR(ba.right, 30 * ps, 1e-16);

    Eye closed = open;
    closed.width_ui = 0;
    CHECK_THROWS(decision_margins(closed, instants, ui), "closed");
    CHECK_THROWS(decision_margins(open, {}, ui), "no decision instants");
}

// a trace that steps between 0 and 1 V with 20 ps edges, rising edges delayed by rise and
// falling ones by fall from the bit boundaries at k * ui
Trace delayed_nrz(const std::vector<int> &bits, double ui, double rise, double fall) {
    Trace trace;
    trace.time.push_back(0);
    trace.value.push_back(bits[0]);
    for (std::size_t k = 1; k < bits.size(); ++k) {
        if (bits[k] == bits[k - 1])
            continue;
        const double at = k * ui + (bits[k] ? rise : fall);
        trace.time.push_back(at - 10 * ps);
        trace.value.push_back(bits[k - 1]);
        trace.time.push_back(at + 10 * ps);
        trace.value.push_back(bits[k]);
    }
    trace.time.push_back(bits.size() * ui);
    trace.value.push_back(bits.back());
    return trace;
}

void test_edge_delays() {
    const double ui = 500 * ps;
    std::vector<int> bits = prbs7(60);
    Trace pad = delayed_nrz(bits, ui, 0, 0);
    Trace slicer = delayed_nrz(bits, ui, 120 * ps, 180 * ps);

    EdgeDelays found = edge_delays(pad, 0.5, slicer, 0.5, 2 * ui, 50 * ui);
    CHECK_NEAR(found.rise, 120 * ps, 1e-15);
    CHECK_NEAR(found.fall, 180 * ps, 1e-15);
    CHECK(found.rising_edges > 5 && found.falling_edges > 5);

    // the other way round the delays swap
    Trace other = delayed_nrz(bits, ui, 180 * ps, 120 * ps);
    EdgeDelays swapped = edge_delays(pad, 0.5, other, 0.5, 2 * ui, 50 * ui);
    CHECK_NEAR(swapped.rise, 180 * ps, 1e-15);
    CHECK_NEAR(swapped.fall, 120 * ps, 1e-15);

    // an output that loses the first edge after bit 20 fails
    std::vector<int> lost = bits;
    for (std::size_t k = 20; k < lost.size(); ++k)
        if (lost[k] != lost[k - 1]) {
            lost[k] = lost[k - 1];
            break;
        }
    Trace missing = delayed_nrz(lost, ui, 120 * ps, 180 * ps);
    CHECK_THROWS(edge_delays(pad, 0.5, missing, 0.5, 2 * ui, 50 * ui), "never reaches the output");

    CHECK_THROWS(edge_delays(pad, 0.5, slicer, 0.5, 2 * ui, 2.1 * ui), "no rising input edge");
}

void test_energy_per_bit() {
    // 1 mA for 1 ns, then 3 mA, from 1.8 V
    Trace supply{{0, 1 * ns, 1 * ns, 3 * ns}, {-1e-3, -1e-3, -3e-3, -3e-3}};
    BitWindow four = bit_window(0, 2 * ns, 500 * ps);
    CHECK(four.bits == 4);
    CHECK_NEAR(energy_per_bit(supply, 1.8, four), 1.8 * 4e-12 / 4, 1e-20);

    // only whole bits count: 2.1 ns from 0.9 ns holds four
    BitWindow partial = bit_window(0.9 * ns, 3.0 * ns, 500 * ps);
    CHECK(partial.bits == 4);
    CHECK_NEAR(partial.start, 0.9 * ns, 0);
    CHECK_NEAR(energy_per_bit(supply, 1.8, partial), 1.8 * (0.1e-12 + 5.7e-12) / 4, 1e-20);

    // the same window later draws more, earlier less
    CHECK(energy_per_bit(supply, 1.8, bit_window(1 * ns, 3 * ns, 500 * ps)) >
          energy_per_bit(supply, 1.8, bit_window(0, 2 * ns, 500 * ps)));

    CHECK_THROWS(bit_window(1 * ns, 1.4 * ns, 500 * ps), "no whole bit");
    CHECK_THROWS(bit_window(1 * ns, 0.5 * ns, 500 * ps), "no whole bit");
    CHECK_THROWS(energy_per_bit(supply, 1.8, bit_window(2 * ns, 4 * ns, 500 * ps)), "outside the trace");
    CHECK_THROWS(energy_per_bit(supply, 1.8, BitWindow{0, 0, 500 * ps}), "no bit");
}

void test_error_pct() {
    CHECK_NEAR(error_pct(110, 100), 10, 1e-12);
    CHECK_NEAR(error_pct(90, 100), 10, 1e-12);
    CHECK_NEAR(error_pct(100, 110), 9.0909090909, 1e-8);
    CHECK_NEAR(error_pct(0.55, 0.5), 10, 1e-9);
    CHECK_THROWS(error_pct(1, 0), "positive");
    CHECK_THROWS(error_pct(1, -3), "positive");
    CHECK_THROWS(error_pct(std::nan(""), 1), "not finite");
    CHECK_THROWS(error_pct(1, std::nan("")), "positive");
}

// early 233 against 177 ps is the worse side in one order, late 40 against 10 ps in the other
void test_margin_error() {
    CHECK_NEAR(margin_error(Margins{233 * ps, 264 * ps}, Margins{177 * ps, 255 * ps}), 56 * ps, 1e-18);
    CHECK_NEAR(margin_error(Margins{177 * ps, 255 * ps}, Margins{233 * ps, 264 * ps}), 56 * ps, 1e-18);
    CHECK_NEAR(margin_error(Margins{100 * ps, 40 * ps}, Margins{102 * ps, 10 * ps}), 30 * ps, 1e-18);
    CHECK_NEAR(margin_error(Margins{102 * ps, 10 * ps}, Margins{100 * ps, 40 * ps}), 30 * ps, 1e-18);
    CHECK_NEAR(margin_error(Margins{-20 * ps, 50 * ps}, Margins{20 * ps, 50 * ps}), 40 * ps, 1e-18);
    CHECK_NEAR(margin_error(Margins{150 * ps, 150 * ps}, Margins{150 * ps, 150 * ps}), 0, 1e-18);
    CHECK_THROWS(margin_error(Margins{std::nan(""), 1 * ps}, Margins{1 * ps, 1 * ps}), "not finite");
    CHECK_THROWS(margin_error(Margins{1 * ps, 1 * ps}, Margins{1 * ps, INFINITY}), "not finite");
}

void test_read_codes() {
    Codes tt = read_codes(fixture("lane_codes.txt"), "tt");
    CHECK(tt.vref == 32 && tt.trim == 64 && tt.strobe_trim == 61 && tt.coarse == 14 && tt.fine == 3 &&
          tt.swap == 0 && tt.slew == 2);
    Codes hot = read_codes(fixture("lane_codes.txt"), "ss_hot");
    CHECK(hot.vref == 40 && hot.trim == 70 && hot.strobe_trim == 58 && hot.coarse == 9 && hot.fine == 7 &&
          hot.swap == 1 && hot.slew == 3);

    CHECK_THROWS(read_codes(fixture("lane_codes.txt"), "ff_cold"), "no codes for corner ff_cold");
    CHECK_THROWS(read_codes(fixture("lane_codes_garbled.txt"), "tt"), fixture("lane_codes_garbled.txt") + ":4:");
    CHECK_THROWS(read_codes(fixture("lane_codes_garbled.txt"), "tt"), "'1x'");
    CHECK_THROWS(read_codes(fixture("lane_absent.txt"), "tt"), ":0:");

    std::string short_line = write_file("codes_short.txt", "tt 32 64 64 14 0 0\n");
    CHECK_THROWS(read_codes(short_line, "tt"), ":1: expected a corner and 7 codes");
    std::string range = write_file("codes_range.txt", "tt 64 64 64 14 0 0 2\n");
    CHECK_THROWS(read_codes(range, "tt"), "vref = 64");
    std::string fine = write_file("codes_fine.txt", "tt 32 64 64 14 8 0 2\n");
    CHECK_THROWS(read_codes(fine, "tt"), "fine = 8");
    std::string twice = write_file("codes_twice.txt", "tt 32 64 64 14 0 0 2\ntt 32 64 64 13 0 0 2\n");
    CHECK_THROWS(read_codes(twice, "tt"), ":2: corner tt appears twice");

    // the project's own fixed codes parse
    CHECK(read_codes("lane/codes.txt", "tt").vref == 32);
}

void test_model_result() {
    ModelResult model = read_model_result(fixture("lane_model.txt"));
    CHECK(model.codes.vref == 29 && model.codes.trim == 66 && model.codes.strobe_trim == 63 &&
          model.codes.coarse == 13 && model.codes.fine == 5 && model.codes.swap == 0 && model.codes.slew == 2);
    CHECK_NEAR(model.eye_height_mv, 287.5, 1e-9);
    CHECK_NEAR(model.eye_width_ui, 0.62, 1e-12);
    CHECK(!model.margins);

    std::string both = write_file("model_margins.txt", "vref = 29\ntrim = 64\nstrobe_trim = 63\ncoarse = 13\n"
                                                        "fine = 5\nswap = 0\nslew = 2\neye_height_mv = 280\n"
                                                        "eye_width_ui = 0.6\nmargin_early_ps = 180.5\n"
                                                        "margin_late_ps = 233.25\n");
    ModelResult scanned = read_model_result(both);
    CHECK(scanned.margins && std::fabs(scanned.margins->left - 180.5 * ps) < 1e-18 &&
          std::fabs(scanned.margins->right - 233.25 * ps) < 1e-18);
    std::string one = write_file("model_one_margin.txt", "vref = 29\ntrim = 64\nstrobe_trim = 63\ncoarse = 13\n"
                                                          "fine = 5\nswap = 0\nslew = 2\neye_height_mv = 280\n"
                                                          "eye_width_ui = 0.6\nmargin_late_ps = 233\n");
    CHECK_THROWS(read_model_result(one), "one sampling margin without the other");

    CHECK_THROWS(read_model_result(fixture("lane_model_missing.txt")), "no 'fine'");
    CHECK_THROWS(read_model_result(fixture("lane_model_garbled.txt")), fixture("lane_model_garbled.txt") + ":7:");
    CHECK_THROWS(read_model_result(fixture("lane_absent.txt")), ":0:");

    std::string half = write_file("model_half.txt", "vref = 29\ntrim = 64.5\nstrobe_trim = 63\ncoarse = 13\n"
                                                    "fine = 5\nswap = 0\nslew = 2\neye_height_mv = 280\n"
                                                    "eye_width_ui = 0.6\n");
    CHECK_THROWS(read_model_result(half), "'trim' is not an integer code");
    std::string range = write_file("model_range.txt", "vref = 64\ntrim = 64\nstrobe_trim = 63\ncoarse = 13\n"
                                                      "fine = 5\nswap = 0\nslew = 2\neye_height_mv = 280\n"
                                                      "eye_width_ui = 0.6\n");
    CHECK_THROWS(read_model_result(range), "vref = 64");
    std::string twice = write_file("model_twice.txt", "vref = 29\nvref = 30\n");
    CHECK_THROWS(read_model_result(twice), ":2: 'vref' appears twice");
    std::string bare = write_file("model_bare.txt", "vref 29\n");
    CHECK_THROWS(read_name_values(bare), ":1: expected 'name = value'");
    std::string two = write_file("model_two.txt", "vref = 29 30\n");
    CHECK_THROWS(read_name_values(two), ":1: expected 'name = value'");
}

void test_ngspice_log() {
    check_ngspice_log(fixture("lane_log_done.txt"));
    CHECK(true);
    CHECK_THROWS(check_ngspice_log(fixture("lane_log_aborted.txt")), fixture("lane_log_aborted.txt") + ":");
    CHECK_THROWS(check_ngspice_log(fixture("lane_log_aborted.txt")), "Timestep too small");
    CHECK(operating_point_failed(fixture("lane_log_no_op.txt")));
    CHECK_THROWS(check_ngspice_log(fixture("lane_log_no_op.txt")), "Transient op failed");
    CHECK(!operating_point_failed(fixture("lane_log_done.txt")));
    CHECK(!operating_point_failed(fixture("lane_log_aborted.txt")));
    CHECK_THROWS(operating_point_failed(fixture("no_such_log.txt")), "cannot open");
    CHECK_THROWS(check_ngspice_log(fixture("lane_absent.txt")), ":0:");
    std::string cut = write_file("log_cut.txt", "Circuit: * culvo lane, read\n\nInitial Transient Solution\n");
    CHECK_THROWS(check_ngspice_log(cut), "no finished analysis");
}

void test_run_place() {
    std::vector<std::string> words = {"prog", "--corner", "ss_cold", "--vdd", "1.71", "--jobs", "2", "--dir"};
    std::vector<char *> argv;
    for (auto &word : words)
        argv.push_back(word.data());
    const int argc = static_cast<int>(argv.size());
    RunPlace place;
    int i = 1;
    CHECK(take_run_option(place, argc, argv.data(), i) && i == 2 && place.corner == "ss_cold");
    i = 3;
    CHECK(take_run_option(place, argc, argv.data(), i) && i == 4);
    CHECK_NEAR(place.vdd, 1.71, 1e-12);
    i = 5;
    CHECK(!take_run_option(place, argc, argv.data(), i) && i == 5);
    i = 7;
    CHECK_THROWS(take_run_option(place, argc, argv.data(), i), "--dir needs a value");
    words[4] = "1.7x";
    argv[4] = words[4].data();
    i = 3;
    CHECK_THROWS(take_run_option(place, argc, argv.data(), i), "not a supply voltage");
    CHECK(absolute_path("/a/b") == "/a/b");
    CHECK(absolute_path("b").size() > 2 && absolute_path("b")[0] == '/');
}

std::string read_text(const std::string &path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

void test_run_jobs() {
    const std::string out = (scratch / "job_out.txt").string(), err = (scratch / "job_err.txt").string(),
                      bad = (scratch / "job_bad.txt").string();
    auto cpu = run_jobs({{{"sh", "-c", "echo out; echo err >&2"}, out, err}, {{"sh", "-c", "echo both >&2"}, bad, ""}}, 1);
    CHECK(cpu.size() == 2 && cpu.count(out) == 1 && cpu.count(bad) == 1 && cpu[out] >= 0);
    CHECK(read_text(out) == "out\n" && read_text(err) == "err\n" && read_text(bad) == "both\n");

    // a failed child fails the call, but only after the others ran
    const std::string later = (scratch / "job_later.txt").string();
    CHECK_THROWS(run_jobs({{{"false"}, bad, ""}, {{"sh", "-c", "echo later"}, later, ""}}, 2), "job_bad.txt");
    CHECK(read_text(later) == "later\n");
    CHECK_THROWS(run_jobs({{{"/nonexistent/program"}, bad, ""}}, 1), "a run failed");
}

int main(int argc, char **argv) {
    if (argc > 1)
        cases = argv[1];

    std::random_device device;
    for (int attempt = 0; attempt < 100 && scratch.empty(); ++attempt) {
        fs::path candidate = fs::temp_directory_path() / ("culvo_meas_" + std::to_string(device()));
        if (fs::create_directory(candidate))
            scratch = candidate;
    }
    if (scratch.empty()) {
        std::printf("cannot make a temporary directory\n");
        return 2;
    }

    run("read_ngspice_output", test_read_ngspice_output);
    run("read_garbled_fixtures", test_read_garbled_fixtures);
    run("read_written_files", test_read_written_files);
    run("sample", test_sample);
    run("crossings", test_crossings);
    run("integrate_and_energy", test_integrate_and_energy);
    run("prbs7", test_prbs7);
    run("compare_prbs", test_compare_prbs);
    run("phase_of", test_phase_of);
    run("sample_bits", test_sample_bits);
    run("eye", test_eye);
    run("eye_wrong_bit", test_eye_wrong_bit);
    run("eye_from_file", test_eye_from_file);
    run("eye_errors", test_eye_errors);
    run("margins_direct", test_margins_direct);
    run("difference", test_difference);
    run("eye_off_threshold", test_eye_off_threshold);
    run("centre_of_pass_run", test_centre_of_pass_run);
    run("eye_offset", test_eye_offset);
    run("sampling_instants", test_sampling_instants);
    run("decision_margins", test_decision_margins);
    run("edge_delays", test_edge_delays);
    run("energy_per_bit", test_energy_per_bit);
    run("error_pct", test_error_pct);
    run("margin_error", test_margin_error);
    run("read_codes", test_read_codes);
    run("model_result", test_model_result);
    run("ngspice_log", test_ngspice_log);
    run("run_place", test_run_place);
    run("run_jobs", test_run_jobs);

    fs::remove_all(scratch);
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
