// Figures of the block benches, computed from their wrdata output
#include "bench_figures.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iterator>
#include <limits>
#include <map>
#include <stdexcept>

namespace culvo {

namespace {

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

const double infinity = std::numeric_limits<double>::infinity();

}  // namespace

Excursion excursion(const std::string &name, const Trace &victim, double t_start, double t_stop) {
    if (victim.time.size() != victim.value.size())
        fail(name + ": time and value differ in length");
    Excursion result{name, -infinity, infinity};
    long points = 0;
    for (std::size_t i = 0; i < victim.time.size(); ++i) {
        if (victim.time[i] < t_start || victim.time[i] > t_stop)
            continue;
        if (!std::isfinite(victim.value[i]))
            fail(name + ": value is not finite");
        result.high = std::max(result.high, victim.value[i]);
        result.low = std::min(result.low, victim.value[i]);
        ++points;
    }
    if (points < 2)
        fail(name + ": fewer than two points in the window");
    return result;
}

Fext worst_fext(const std::vector<Excursion> &victims, double swing) {
    if (victims.empty())
        fail("worst_fext: no victim");
    if (!(swing > 0) || !std::isfinite(swing))
        fail("worst_fext: swing must be positive");
    Fext worst{-infinity, "", true};
    for (const Excursion &victim : victims) {
        if (!std::isfinite(victim.high) || !std::isfinite(victim.low) || victim.low > victim.high)
            fail("worst_fext: " + victim.name + " has no valid excursion");
        if (victim.high > worst.percent)
            worst = {victim.high, victim.name, true};
        if (-victim.low > worst.percent)
            worst = {-victim.low, victim.name, false};
    }
    worst.percent *= 100 / swing;
    return worst;
}

double worst_offset(const std::vector<double> &values, double nominal) {
    if (values.empty())
        fail("worst_offset: no values");
    double worst = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        double offset = values[k] - nominal;
        if (!std::isfinite(offset))
            fail("worst_offset: value " + std::to_string(k) + " is not finite");
        if (std::fabs(offset) > std::fabs(worst))
            worst = offset;
    }
    return worst;
}

DelayTable unwrap_delays(const std::vector<double> &phases, double period) {
    if (!(period > 0) || !std::isfinite(period))
        fail("unwrap_delays: period must be positive");
    if (phases.size() < 2)
        fail("unwrap_delays: needs at least two codes");
    for (std::size_t code = 0; code < phases.size(); ++code)
        if (!(phases[code] >= 0 && phases[code] < period))
            fail("unwrap_delays: phase of code " + std::to_string(code) + " is outside one period");

    DelayTable table{{0.0}, 0.0};
    for (std::size_t code = 1; code < phases.size(); ++code) {
        double step = phases[code] - phases[code - 1];
        step -= period * std::floor(step / period + 0.5);
        table.delay.push_back(table.delay.back() + step);
        table.reversal = std::max(table.reversal, -step);
    }
    return table;
}

FineSpan fine_span(const std::vector<double> &delay, int coarse_codes, int fine_codes) {
    if (coarse_codes < 2 || fine_codes < 2)
        fail("fine_span: needs two coarse and two fine codes");
    if (delay.size() != static_cast<std::size_t>(coarse_codes * fine_codes))
        fail("fine_span: table has " + std::to_string(delay.size()) + " codes, expected " +
             std::to_string(coarse_codes * fine_codes));

    FineSpan span{};
    span.range = delay[(coarse_codes - 1) * fine_codes] - delay[0];
    span.tap = span.range / (coarse_codes - 1);
    if (!(span.tap > 0))
        fail("fine_span: coarse taps do not add delay");
    span.least = infinity;
    span.most = -infinity;
    double sum = 0;
    for (int coarse = 0; coarse < coarse_codes; ++coarse) {
        double taps = (delay[coarse * fine_codes + fine_codes - 1] - delay[coarse * fine_codes]) / span.tap;
        span.least = std::min(span.least, taps);
        span.most = std::max(span.most, taps);
        sum += taps;
    }
    span.mean = sum / coarse_codes;
    return span;
}

Pulses narrowest_pulses(const Trace &trace, double low, double high, double t_start, double t_stop) {
    if (!(low < high))
        fail("narrowest_pulses: low level must be under the high level");
    Pulses result{infinity, infinity, 0};

    // high pulses at the low level
    std::vector<double> ups = crossings(trace, low, Edge::Rising, t_start, t_stop);
    std::vector<double> downs = crossings(trace, low, Edge::Falling, t_start, t_stop);
    for (double up : ups) {
        auto down = std::upper_bound(downs.begin(), downs.end(), up);
        if (down == downs.end())
            break;
        result.narrowest_high = std::min(result.narrowest_high, *down - up);
        ++result.count;
    }

    // low pulses at the high level
    downs = crossings(trace, high, Edge::Falling, t_start, t_stop);
    ups = crossings(trace, high, Edge::Rising, t_start, t_stop);
    for (double down : downs) {
        auto up = std::upper_bound(ups.begin(), ups.end(), down);
        if (up == ups.end())
            break;
        result.narrowest_low = std::min(result.narrowest_low, *up - down);
    }

    if (result.count == 0 || !std::isfinite(result.narrowest_low))
        fail("narrowest_pulses: no whole pulse in the window");
    return result;
}

Window timing_window(const std::vector<double> &clock_edges, const std::vector<double> &data_changes) {
    if (clock_edges.empty())
        fail("timing_window: no clock edge");
    if (!std::is_sorted(clock_edges.begin(), clock_edges.end()) ||
        !std::is_sorted(data_changes.begin(), data_changes.end()))
        fail("timing_window: times must be in order");

    Window window{infinity, infinity, static_cast<long>(clock_edges.size())};
    for (double edge : clock_edges) {
        auto after = std::lower_bound(data_changes.begin(), data_changes.end(), edge);
        if (after != data_changes.begin())
            window.setup = std::min(window.setup, edge - *(after - 1));
        if (after != data_changes.end())
            window.hold = std::min(window.hold, *after - edge);
    }
    if (!std::isfinite(window.setup) || !std::isfinite(window.hold))
        fail("timing_window: data never changes around the clock edges");
    return window;
}

Window worse(const Window &a, const Window &b) {
    return {std::min(a.setup, b.setup), std::min(a.hold, b.hold), a.edges + b.edges};
}

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

using Traces = std::map<std::string, Trace>;

double supply(const Traces &traces) {
    const Trace &vdd = column(traces, "v(vdd)");
    double level = vdd.value.front();
    if (!(level > 1.5 && level < 2.1))
        fail("supply of " + std::to_string(level) + " V is not a 1.8 V corner");
    return level;
}

double first(const std::vector<double> &times, const std::string &what) {
    if (times.empty())
        fail("no " + what);
    return times.front();
}

double wrapped(double t, double period) { return t - period * std::floor(t / period); }

// dline deck schedule
const double gate_first = 9 * ns;
const double gate_spacing = 9 * ns;
const int gate_changes = 5;
const double gated_end = 58 * ns;
const double swap_before = 9 * ns;
const double swap_after = 27 * ns;
const double sweep_start = 58 * ns;
const double coarse_slot = 3.2 * ns;
const double fine_slot = 3 * ns;
const double strobe_period = 1 * ns;
const int coarse_codes = 16;
const int fine_codes = 8;
const int fine_ends[] = {0, fine_codes - 1};
const int fine_steps = static_cast<int>(std::size(fine_ends));

// des_timing deck: the divider runs and the shift registers are full from here on
const double des_begin = 9 * ns;
const double des_end = 68 * ns;

}  // namespace

Report xtalk_report(const std::vector<std::string> &files) {
    if (files.empty())
        fail("xtalk: no waveform file");
    std::vector<Excursion> all, write, read;
    double swing = 0;
    for (const std::string &file : files) {
        Traces traces = read_wrdata(file);
        swing = supply(traces);
        const Trace &write_victim = column(traces, "v(w_dq_far)");
        const Trace &read_victim = column(traces, "v(r_dq_near)");
        const double stop = write_victim.time.back();
        const std::string run = std::filesystem::path(file).filename().string();
        write.push_back(excursion("write in " + run, write_victim, 0, stop));
        read.push_back(excursion("read in " + run, read_victim, 0, stop));
        all.push_back(write.back());
        all.push_back(read.back());
    }
    Fext worst = worst_fext(all, swing);
    Report report;
    report.notes.push_back("worst crosstalk: " + worst.name + (worst.high ? ", above 0 V" : ", below 0 V"));
    report.figures = {{"fext_pct", worst.percent},
                      {"fext_write_pct", worst_fext(write, swing).percent},
                      {"fext_read_pct", worst_fext(read, swing).percent}};
    return report;
}

Report dline_report(const std::string &file) {
    Traces traces = read_wrdata(file);
    const double vdd = supply(traces);
    const double half = 0.5 * vdd, low = 0.2 * vdd, high = 0.8 * vdd;
    const Trace &clk = column(traces, "v(clk)");
    const Trace &clkb = column(traces, "v(clkb)");
    Trace strobe = difference(column(traces, "v(strobe_p)"), column(traces, "v(strobe_n)"));
    const double stop = clk.time.back();
    const double strobe_edge = first(crossings(strobe, 0, Edge::Rising, 0, stop), "strobe edge");

    // runts over the gated changes
    Pulses at_clk = narrowest_pulses(clk, low, high, 0, gated_end);
    Pulses at_clkb = narrowest_pulses(clkb, low, high, 0, gated_end);
    if (at_clk.count < 10 || at_clkb.count < 10)
        fail("fewer than 10 clock pulses over the gated changes");
    double narrowest = std::min(std::min(at_clk.narrowest_high, at_clk.narrowest_low),
                                std::min(at_clkb.narrowest_high, at_clkb.narrowest_low));

    // gate shut across each change and open again after it
    int gate_errors = 0;
    for (int change = 0; change < gate_changes; ++change) {
        double base = gate_first + change * gate_spacing;
        for (const Trace *phase : {&clk, &clkb})
            if (!crossings(*phase, low, Edge::Rising, base + 4.6 * ns, base + 7.5 * ns).empty())
                ++gate_errors;
        if (crossings(clk, half, Edge::Rising, base + 7.5 * ns, base + 13 * ns).empty())
            ++gate_errors;
    }

    // swap
    double before = first(crossings(clk, half, Edge::Rising, swap_before, stop), "clk edge before swap");
    double after = first(crossings(clk, half, Edge::Rising, swap_after, stop), "clk edge with swap");
    double swap_shift = wrapped(after - before, strobe_period);

    // sampling edge of each stepped code, on the clk pulse that rises 2 to 3 ns after a coarse
    // step and 1.5 to 2.5 ns after a fine step
    const int codes = coarse_codes * fine_steps;
    std::vector<double> phases, high_time, clkb_lag;
    for (int code = 0; code < codes; ++code) {
        double slot = sweep_start + (code / fine_steps) * (coarse_slot + fine_slot);
        double start = code % fine_steps == 0 ? slot + 2 * ns : slot + coarse_slot + 1.5 * ns;
        std::string where = " for code " + std::to_string(code);
        double up = first(crossings(clk, half, Edge::Rising, start, stop), "clk rise" + where);
        double down = first(crossings(clk, half, Edge::Falling, up, stop), "clk fall" + where);
        double other = first(crossings(clkb, half, Edge::Rising, up, stop), "clkb rise" + where);
        phases.push_back(wrapped(up - strobe_edge, strobe_period));
        high_time.push_back(down - up);
        clkb_lag.push_back(other - up);
    }
    DelayTable table = unwrap_delays(phases, strobe_period);
    FineSpan span = fine_span(table.delay, coarse_codes, fine_steps);

    // clk and clkb come from matched paths, so only their rising edges are held to half a period;
    // clk's high time is the slicer's evaluation time and is printed beside it
    Report report;
    const double duty_error = worst_offset(clkb_lag, 0.5 * strobe_period);
    const double high_error = worst_offset(high_time, 0.5 * strobe_period);
    for (int code = 0; code < codes; ++code) {
        char row[120];
        const int coarse = code / fine_steps, fine = fine_ends[code % fine_steps];
        std::snprintf(row, sizeof row, "code %3d (%2d,%d) delay %8.2f ps, clk high %7.2f ps, clkb after %7.2f ps",
                      coarse * fine_codes + fine, coarse, fine, table.delay[code] / ps, high_time[code] / ps,
                      clkb_lag[code] / ps);
        report.notes.push_back(row);
    }
    report.figures = {{"range_ui", span.range / (0.5 * strobe_period)},
                      {"tap_ps", span.tap / ps},
                      {"fine_range_taps", span.mean},
                      {"fine_range_min_taps", span.least},
                      {"fine_range_max_taps", span.most},
                      {"fine_reversal_ps", table.reversal / ps},
                      {"min_pulse_ps", narrowest / ps},
                      {"duty_error_ps", duty_error / ps},
                      {"clk_high_error_ps", high_error / ps},
                      {"swap_shift_ps", swap_shift / ps},
                      {"gate_errors", static_cast<double>(gate_errors)}};
    return report;
}

Report duty_report(const std::string &file) {
    // the gate opens by 9.4 ns, and a code reaches clk within 4 ns of being set
    struct Held {
        const char *code;
        double from, to;
    };
    const Held held[] = {{"(0,0)", 10 * ns, 14 * ns}, {"(8,3)", 19 * ns, 23 * ns}, {"(15,7)", 28 * ns, 31 * ns}};
    Traces traces = read_wrdata(file);
    const double half = 0.5 * supply(traces);
    const Trace &clk = column(traces, "v(clk)");
    const Trace &clkb = column(traces, "v(clkb)");
    const double stop = clk.time.back();
    if (stop < 31.9 * ns)
        fail("duty: the run ends at " + std::to_string(stop / ns) + " ns, before 32 ns");

    Report report;
    std::vector<double> lags, highs;
    for (const Held &h : held) {
        std::vector<double> rises = crossings(clk, half, Edge::Rising, h.from, h.to);
        if (rises.size() < 3)
            fail(std::string("duty: fewer than three clk pulses for code ") + h.code);
        std::vector<double> code_lags;
        for (double up : rises) {
            std::string where = std::string(" for code ") + h.code;
            double down = first(crossings(clk, half, Edge::Falling, up, stop), "clk fall" + where);
            double other = first(crossings(clkb, half, Edge::Rising, up, stop), "clkb rise" + where);
            code_lags.push_back(other - up);
            highs.push_back(down - up);
        }
        char row[100];
        std::snprintf(row, sizeof row, "code %s: clkb after clk %.2f ps at worst", h.code,
                      (worst_offset(code_lags, 0.5 * strobe_period) + 0.5 * strobe_period) / ps);
        report.notes.push_back(row);
        lags.insert(lags.end(), code_lags.begin(), code_lags.end());
    }
    report.figures = {{"duty_error_ps", worst_offset(lags, 0.5 * strobe_period) / ps},
                      {"clk_high_error_ps", worst_offset(highs, 0.5 * strobe_period) / ps}};
    return report;
}

Report des_timing_report(const std::string &file) {
    Traces traces = read_wrdata(file);
    const double half = 0.5 * supply(traces);
    auto edges = [&](const std::string &name, Edge edge) {
        return crossings(column(traces, "v(" + name + ")"), half, edge, des_begin, des_end);
    };
    auto changes = [&](const std::string &name) {
        const Trace &trace = column(traces, "v(" + name + ")");
        return crossings(trace, half, Edge::Any, trace.time.front(), trace.time.back());
    };
    std::vector<double> clk = edges("clk", Edge::Rising);
    std::vector<double> clkb = edges("clkb", Edge::Rising);
    std::vector<double> word_clock = edges("ck250_rx", Edge::Rising);
    if (clk.size() < 50 || clkb.size() < 50 || word_clock.size() < 12)
        fail("too few clock edges in the window");

    Window even_capture = timing_window(clk, changes("d_r"));
    Window odd_capture = timing_window(clkb, changes("d_f"));
    Window odd_retime = timing_window(clk, changes("xdes.odd_f"));
    Window shift = timing_window(clk, changes("xdes.even0"));
    for (const char *net : {"xdes.even1", "xdes.even2", "xdes.odd0", "xdes.odd1", "xdes.odd2"})
        shift = worse(shift, timing_window(clk, changes(net)));
    Window load = timing_window(word_clock, changes("xdes.even0"));
    for (const char *net : {"xdes.even1", "xdes.even2", "xdes.even3", "xdes.odd0", "xdes.odd1", "xdes.odd2",
                            "xdes.odd3"})
        load = worse(load, timing_window(word_clock, changes(net)));

    // q after each ck250_rx rise
    double q_first = infinity, q_last = -infinity;
    for (int bit = 0; bit < 8; ++bit)
        for (double t : edges("q" + std::to_string(bit), Edge::Any)) {
            auto rise = std::upper_bound(word_clock.begin(), word_clock.end(), t);
            if (rise == word_clock.begin())
                continue;
            q_first = std::min(q_first, t - *(rise - 1));
            q_last = std::max(q_last, t - *(rise - 1));
        }
    if (!(q_first <= q_last))
        fail("q never changes after a ck250_rx rise in the window");

    // words as the logic takes them, on the falling ck250_rx edge
    std::vector<int> stream;
    for (double t : edges("ck250_rx", Edge::Falling))
        for (int bit = 0; bit < 8; ++bit)
            stream.push_back(sample(column(traces, "v(q" + std::to_string(bit) + ")"), t) > half);
    if (stream.size() < 80)
        fail("fewer than 10 words in the window");
    BitCompare words = compare_prbs(prbs7(127), stream);

    Report report;
    report.notes.push_back("checked " + std::to_string(stream.size() / 8) + " words, PRBS7 phase " +
                           std::to_string(words.shift));
    report.figures = {{"even_setup_ps", even_capture.setup / ps},
                      {"even_hold_ps", even_capture.hold / ps},
                      {"odd_setup_ps", odd_capture.setup / ps},
                      {"odd_hold_ps", odd_capture.hold / ps},
                      {"odd_retime_setup_ps", odd_retime.setup / ps},
                      {"odd_retime_hold_ps", odd_retime.hold / ps},
                      {"shift_setup_ps", shift.setup / ps},
                      {"shift_hold_ps", shift.hold / ps},
                      {"load_setup_ps", load.setup / ps},
                      {"load_hold_ps", load.hold / ps},
                      {"q_delay_min_ps", q_first / ps},
                      {"q_delay_max_ps", q_last / ps},
                      {"word_errors", static_cast<double>(words.errors)},
                      {"bits_checked", static_cast<double>(words.bits)}};
    return report;
}

}  // namespace culvo
