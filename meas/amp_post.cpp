// Figures of the amp bench from the files its deck writes into its run folder
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <functional>
#include <iostream>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "ac_figures.h"
#include "culvo_meas.h"

namespace {

const double ui = 500e-12;

// edges of the DQ pattern, and the quiet stretch of its twenty ones
const double pattern_start = 0;
const double quiet_start = 16e-9;
const double quiet_stop = 23.8e-9;

void print(const std::string &name, double value) { std::printf("%s = %.6g\n", name.c_str(), value); }

std::map<std::string, culvo::Trace> load(const std::string &dir, const std::string &file) {
    return culvo::read_wrdata(dir + "/" + file);
}

void ac_group(const std::string &dir, const std::string &file, const std::string &suffix) {
    auto traces = load(dir, file);
    culvo::AcFigures figures = culvo::ac_figures(culvo::column(traces, "response"));
    print("gain" + suffix + "_db", figures.gain_db);
    print("bandwidth" + suffix + "_ghz", figures.bandwidth_hz / 1e9);
    if (suffix.empty())
        print("peaking_db", figures.peaking_db);
}

void trim_group(const std::string &dir) {
    culvo::Trace up, down;
    for (auto [file, sweep] : {std::pair{"trim.txt", &up}, std::pair{"trim_down.txt", &down}}) {
        auto table = culvo::read_table(dir + "/" + file);
        if (!table.count("v-sweep") || !table.count("offset"))
            throw std::runtime_error(std::string(file) + " lacks the v-sweep or offset column");
        sweep->time = table["v-sweep"];
        sweep->value = table["offset"];
    }
    std::vector<double> offsets = culvo::merge_trim_sweeps(up, down);
    culvo::TrimRange trim = culvo::trim_range(offsets);
    print("trim_range_mv", trim.range * 1e3);
    print("trim_step_mv", trim.step * 1e3);
}

double mean_delay(const std::vector<culvo::EdgeDelay> &delays, std::function<bool(const culvo::EdgeDelay &)> keep,
                  const std::string &what) {
    double sum = 0;
    long count = 0;
    for (const auto &edge : delays)
        if (keep(edge)) {
            sum += edge.delay;
            ++count;
        }
    if (count == 0)
        throw std::runtime_error("pattern has no " + what + " edge");
    return sum / count;
}

std::vector<culvo::EdgeDelay> delays_of(const std::map<std::string, culvo::Trace> &traces) {
    culvo::Trace pad = culvo::difference(culvo::column(traces, "v(dq_pad)"), culvo::column(traces, "v(vref)"));
    culvo::Trace output = culvo::difference(culvo::column(traces, "v(outp)"), culvo::column(traces, "v(outn)"));
    return culvo::edge_delays(pad, output, ui, pattern_start);
}

void delay_group(const std::string &dir) {
    auto traces = load(dir, "tran.txt");
    std::vector<culvo::EdgeDelay> delays = delays_of(traces);
    auto rise = [](const culvo::EdgeDelay &e) { return e.rising; };
    auto fall = [](const culvo::EdgeDelay &e) { return !e.rising; };
    print("delay_rise_ps", mean_delay(delays, rise, "rising") * 1e12);
    print("delay_fall_ps", mean_delay(delays, fall, "falling") * 1e12);
    for (bool rising : {true, false}) {
        std::string direction = rising ? "rise" : "fall";
        auto single = [rising](const culvo::EdgeDelay &e) { return e.rising == rising && e.run_ui == 1; };
        auto run7 = [rising](const culvo::EdgeDelay &e) { return e.rising == rising && e.run_ui == 7; };
        auto held = [rising](const culvo::EdgeDelay &e) { return e.rising == rising && e.run_ui >= 8; };
        print("delay_" + direction + "_single_ps", mean_delay(delays, single, direction + " single") * 1e12);
        print("delay_" + direction + "_run7_ps", mean_delay(delays, run7, direction + " seven") * 1e12);
        print("delay_" + direction + "_long_ps", mean_delay(delays, held, direction + " long") * 1e12);
    }
    auto order = [](const culvo::EdgeDelay &a, const culvo::EdgeDelay &b) { return a.delay < b.delay; };
    auto [fastest, slowest] = std::minmax_element(delays.begin(), delays.end(), order);
    print("delay_spread_ps", (slowest->delay - fastest->delay) * 1e12);
}

void kickback_group(const std::string &dir) {
    auto traces = load(dir, "tran.txt");
    culvo::Trace output = culvo::difference(culvo::column(traces, "v(outp)"), culvo::column(traces, "v(outn)"));
    const culvo::Trace &clk = culvo::column(traces, "v(clk)");
    double vdd = *std::max_element(clk.value.begin(), clk.value.end());
    double rising = culvo::kickback(output, clk, culvo::column(traces, "v(xslr.outp)"),
                                    culvo::column(traces, "v(xslr.outn)"), vdd, quiet_start, quiet_stop);
    double falling = culvo::kickback(output, culvo::column(traces, "v(clkb)"), culvo::column(traces, "v(xslf.outp)"),
                                     culvo::column(traces, "v(xslf.outn)"), vdd, quiet_start, quiet_stop);
    print("kickback_mv", std::max(rising, falling) * 1e3);

    // Each slicer's kick comes as the other slicer resets, so the two nearly cancel. What matters is
    // the move of the output between one slicer's sampling instant and the other's, half a period
    // later. The slow settling of the long run of ones is counted with it.
    const double half_period = 500e-12;
    double after_rising = culvo::disturbance_after(output, clk, vdd, half_period, quiet_start, quiet_stop);
    double after_falling =
        culvo::disturbance_after(output, culvo::column(traces, "v(clkb)"), vdd, half_period, quiet_start, quiet_stop);
    print("kickback_other_mv", std::max(after_rising, after_falling) * 1e3);
}

// Both slicers with the amplifier's output held 5 mV above zero until 8 ns, then 5 mV below.
// The clocks start at 4.41 ns, and decisions within 1.3 ns of the step are left out.
// level is the smallest output, signed as the data, at any sampling instant.
void slicer_5mv_group(const std::string &dir) {
    auto traces = load(dir, "slicers_5mv.txt");
    const culvo::Trace &clk = culvo::column(traces, "v(clk)");
    const double vdd = *std::max_element(clk.value.begin(), clk.value.end());
    const double half_period = 500e-12;
    const culvo::Trace output = culvo::difference(culvo::column(traces, "v(outp)"), culvo::column(traces, "v(outn)"));
    long decisions = 0, wrong = 0;
    double resolve = 0, level = INFINITY;
    for (const char *slicer : {"xslr", "xslf"}) {
        const culvo::Trace &clock = culvo::column(traces, std::string(slicer) == "xslr" ? "v(clk)" : "v(clkb)");
        const culvo::Trace &outp = culvo::column(traces, std::string("v(") + slicer + ".outp)");
        const culvo::Trace &outn = culvo::column(traces, std::string("v(") + slicer + ".outn)");
        for (auto [positive, start, stop] : {std::tuple{true, 5.3e-9, 8e-9}, std::tuple{false, 9.3e-9, 12.5e-9}}) {
            culvo::SlicerDecisions d = culvo::slicer_decisions(clock, outp, outn, vdd, positive, half_period, start, stop);
            for (double edge : culvo::crossings(clock, vdd / 2, culvo::Edge::Rising, start, stop - half_period))
                level = std::min(level, (positive ? 1 : -1) * culvo::sample(output, edge));
            decisions += d.decisions;
            wrong += d.wrong;
            resolve = std::max(resolve, d.resolve);
        }
    }
    print("slicer_5mv_decisions", decisions);
    print("slicer_5mv_wrong", wrong);
    print("slicer_5mv_resolve_ps", resolve * 1e12);
    print("slicer_5mv_level_mv", level * 1e3);
}

void code_delay_group(const std::string &dir, const std::string &code) {
    std::vector<culvo::EdgeDelay> delays = delays_of(load(dir, "tran_code" + code + ".txt"));
    auto rise = [](const culvo::EdgeDelay &e) { return e.rising; };
    auto fall = [](const culvo::EdgeDelay &e) { return !e.rising; };
    print("delay_rise_code" + code + "_ps", mean_delay(delays, rise, "rising") * 1e12);
    print("delay_fall_code" + code + "_ps", mean_delay(delays, fall, "falling") * 1e12);
}

}  // namespace

int main(int argc, char **argv) {
    bool ac_only = false, trim_only = false;
    std::string dir;
    for (int i = 1; i < argc; ++i) {
        if (std::strcmp(argv[i], "--ac-only") == 0)
            ac_only = true;
        else if (std::strcmp(argv[i], "--trim") == 0)
            trim_only = true;
        else if (dir.empty())
            dir = argv[i];
        else {
            std::cerr << "usage: amp_post [--ac-only | --trim] [run folder]\n";
            return 2;
        }
    }
    if (ac_only && trim_only) {
        std::cerr << "usage: amp_post [--ac-only | --trim] [run folder]\n";
        return 2;
    }
    if (dir.empty()) {
        const char *env = std::getenv("SIGNOFF_DIR");
        if (!env) {
            std::cerr << "amp_post: no run folder given and SIGNOFF_DIR is not set\n";
            return 2;
        }
        dir = env;
    }

    // Each group prints what it measured. A group that fails prints nothing, so its rows error.
    // the trim deck (amp_trim) writes the trim tables and the code 9 and 119 runs, the amp deck the rest
    std::vector<std::pair<std::string, std::function<void()>>> groups;
    if (trim_only) {
        groups.push_back({"ac code 9", [&] { ac_group(dir, "ac_code9.txt", "_code9"); }});
        groups.push_back({"ac code 119", [&] { ac_group(dir, "ac_code119.txt", "_code119"); }});
        groups.push_back({"trim", [&] { trim_group(dir); }});
        groups.push_back({"delay code 9", [&] { code_delay_group(dir, "9"); }});
        groups.push_back({"delay code 119", [&] { code_delay_group(dir, "119"); }});
    } else {
        groups.push_back({"ac", [&] { ac_group(dir, "ac.txt", ""); }});
        if (!ac_only) {
            groups.push_back({"delay", [&] { delay_group(dir); }});
            groups.push_back({"kickback", [&] { kickback_group(dir); }});
            groups.push_back({"slicers at 5 mV", [&] { slicer_5mv_group(dir); }});
        }
    }
    int status = 0;
    for (auto &[name, run] : groups) {
        try {
            run();
        } catch (const std::exception &error) {
            std::cerr << "amp_post: " << name << ": " << error.what() << "\n";
            status = 1;
        }
    }
    return status;
}
