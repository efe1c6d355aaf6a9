// Amplifier figures from ngspice wrdata output
#include "ac_figures.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

std::string text(double x) {
    std::ostringstream out;
    out << x;
    return out.str();
}

double decibels(double magnitude) {
    if (!(magnitude > 0) || !std::isfinite(magnitude))
        fail("response magnitude " + text(magnitude) + " is not a positive number");
    return 20 * std::log10(magnitude);
}

}  // namespace

AcFigures ac_figures(const Trace &response) {
    const std::vector<double> &f = response.time;
    if (f.size() < 2 || f.size() != response.value.size())
        fail("response needs at least two points with one value each");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!(f[i] > 0))
            fail("frequency " + text(f[i]) + " is not positive");
        if (i > 0 && !(f[i] > f[i - 1]))
            fail("frequency does not rise at " + text(f[i]) + " Hz");
    }

    std::vector<double> level;
    for (double magnitude : response.value)
        level.push_back(decibels(magnitude));
    double gain = level.front();
    double corner = gain - 3;

    std::size_t last_above = f.size();
    for (std::size_t i = 0; i < f.size(); ++i)
        if (level[i] >= corner)
            last_above = i;
    if (last_above + 1 >= f.size())
        fail("response never falls 3 dB below its low-frequency gain");

    double l1 = std::log(f[last_above]), l2 = std::log(f[last_above + 1]);
    double r1 = level[last_above], r2 = level[last_above + 1];
    double bandwidth = std::exp(l1 + (l2 - l1) * (r1 - corner) / (r1 - r2));

    double highest = *std::max_element(level.begin(), level.end());
    return {gain, bandwidth, highest - gain};
}

TrimRange trim_range(const std::vector<double> &offsets) {
    if (offsets.size() != 128)
        fail("trim range needs 128 codes, got " + std::to_string(offsets.size()));
    for (double offset : offsets)
        if (!std::isfinite(offset))
            fail("trim offset " + text(offset) + " is not a number");
    double middle = offsets[64];
    double range = std::min(std::fabs(offsets.front() - middle), std::fabs(offsets.back() - middle));
    double step = 0;
    for (std::size_t i = 1; i < offsets.size(); ++i)
        step = std::max(step, std::fabs(offsets[i] - offsets[i - 1]));
    return {range, step};
}

std::map<std::string, std::vector<double>> read_table(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        fail(path + ":0: cannot open table");
    std::string line;
    std::vector<std::string> names;
    std::map<std::string, std::vector<double>> table;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string token; words >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (names.empty()) {
            names = tokens;
            for (const auto &name : names)
                if (!table.emplace(name, std::vector<double>()).second)
                    fail(path + ":" + std::to_string(number) + ": column " + name + " appears twice");
            continue;
        }
        if (tokens.size() != names.size())
            fail(path + ":" + std::to_string(number) + ": " + std::to_string(tokens.size()) + " values for " +
                 std::to_string(names.size()) + " columns");
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(tokens[i], &used);
            } catch (const std::exception &) {
                used = 0;
            }
            if (used != tokens[i].size() || !std::isfinite(value))
                fail(path + ":" + std::to_string(number) + ": \"" + tokens[i] + "\" is not a number");
            table[names[i]].push_back(value);
        }
    }
    if (names.empty() || table[names.front()].empty())
        fail(path + ":" + std::to_string(number) + ": no data");
    return table;
}

std::vector<double> merge_trim_sweeps(const Trace &up, const Trace &down) {
    const double reach = 0.25, agreement = 0.5e-3;
    std::vector<double> merged(128, 0);
    std::vector<int> seen(128, 0);
    for (const Trace *sweep : {&up, &down}) {
        if (sweep->time.size() != 128 || sweep->value.size() != 128)
            fail("trim sweep needs 128 codes, got " + std::to_string(sweep->time.size()));
        for (std::size_t i = 0; i < 128; ++i) {
            double code = sweep->time[i];
            long index = std::lround(code);
            if (index < 0 || index > 127 || std::fabs(code - index) > 1e-6)
                fail("trim sweep has no code " + text(code));
            double offset = sweep->value[i];
            if (!std::isfinite(offset) || std::fabs(offset) >= reach)
                continue;
            if (seen[index] && std::fabs(merged[index] - offset) > agreement)
                fail("trim sweeps disagree at code " + std::to_string(index));
            merged[index] = offset;
            seen[index] = 1;
        }
    }
    for (int code = 0; code < 128; ++code)
        if (!seen[code])
            fail("no sane trim offset at code " + std::to_string(code));
    return merged;
}

std::vector<EdgeDelay> edge_delays(const Trace &pad_over_vref, const Trace &output, double ui, double t_start) {
    if (!(ui > 0))
        fail("unit interval must be positive");
    double t_stop = pad_over_vref.time.back();
    std::vector<double> inputs = crossings(pad_over_vref, 0, Edge::Any, t_start, t_stop);
    if (inputs.empty())
        fail("pad never crosses VREF after " + text(t_start) + " s");

    std::vector<EdgeDelay> delays;
    double previous = t_start;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        double t = inputs[i];
        bool rising = sample(pad_over_vref, t + 0.1 * ui) > 0;
        double limit = i + 1 < inputs.size() ? inputs[i + 1] : output.time.back();
        std::vector<double> outs = crossings(output, 0, Edge::Any, t, limit);
        if (outs.size() != 1)
            fail("pad edge at " + text(t) + " s gives " + std::to_string(outs.size()) +
                 " output crossings before the next edge");
        bool out_rising = sample(output, std::min(outs[0] + 0.05 * ui, output.time.back())) > 0;
        if (out_rising != rising)
            fail("output at " + text(outs[0]) + " s crosses the wrong way");
        long run = std::lround((t - previous) / ui);
        delays.push_back({t, rising, run, outs[0] - t});
        previous = t;
    }
    return delays;
}

double kickback(const Trace &output, const Trace &clock, const Trace &latch_p, const Trace &latch_n, double vdd,
                double t_start, double t_stop) {
    if (!(vdd > 0))
        fail("supply must be positive");
    std::vector<double> edges = crossings(clock, vdd / 2, Edge::Rising, t_start, t_stop);
    if (edges.empty())
        fail("no clock edge between " + text(t_start) + " and " + text(t_stop) + " s");
    Trace split = difference(latch_p, latch_n);
    double worst = 0;
    for (double edge : edges) {
        std::vector<double> decided = crossings(split, vdd / 2, Edge::Rising, edge, t_stop);
        std::vector<double> other = crossings(split, -vdd / 2, Edge::Falling, edge, t_stop);
        double decision = -1;
        if (!decided.empty())
            decision = decided.front();
        if (!other.empty() && (decision < 0 || other.front() < decision))
            decision = other.front();
        if (decision < 0)
            fail("slicer clocked at " + text(edge) + " s never decides");
        worst = std::max(worst, std::fabs(sample(output, edge) - sample(output, decision)));
    }
    return worst;
}

double disturbance_after(const Trace &output, const Trace &clock, double vdd, double delay, double t_start,
                         double t_stop) {
    if (!(vdd > 0))
        fail("supply must be positive");
    if (!(delay > 0))
        fail("delay must be positive");
    std::vector<double> edges = crossings(clock, vdd / 2, Edge::Rising, t_start, t_stop - delay);
    if (edges.empty())
        fail("no clock edge between " + text(t_start) + " and " + text(t_stop - delay) + " s");
    if (t_stop > output.time.back())
        fail("output ends at " + text(output.time.back()) + " s, before " + text(t_stop) + " s");
    double worst = 0;
    for (double edge : edges)
        worst = std::max(worst, std::fabs(sample(output, edge + delay) - sample(output, edge)));
    return worst;
}

SlicerDecisions slicer_decisions(const Trace &clock, const Trace &outp, const Trace &outn, double vdd, bool positive,
                                 double half_period, double t_start, double t_stop) {
    if (!(vdd > 0))
        fail("supply must be positive");
    if (!(half_period > 0))
        fail("half period must be positive");
    std::vector<double> edges = crossings(clock, vdd / 2, Edge::Rising, t_start, t_stop - half_period);
    if (edges.empty())
        fail("no clock edge between " + text(t_start) + " and " + text(t_stop - half_period) + " s");
    if (t_stop > outp.time.back() || t_stop > outn.time.back())
        fail("slicer outputs end before " + text(t_stop) + " s");
    SlicerDecisions result;
    for (double edge : edges) {
        std::vector<double> p_falls = crossings(outp, vdd / 2, Edge::Falling, edge, edge + half_period);
        std::vector<double> n_falls = crossings(outn, vdd / 2, Edge::Falling, edge, edge + half_period);
        const double p_fall = p_falls.empty() ? INFINITY : p_falls.front();
        const double n_fall = n_falls.empty() ? INFINITY : n_falls.front();
        const double taken = positive ? n_fall : p_fall;
        const double other = positive ? p_fall : n_fall;
        ++result.decisions;
        if (!std::isfinite(taken) || other < taken) {
            ++result.wrong;
            continue;
        }
        result.resolve = std::max(result.resolve, taken - edge);
    }
    return result;
}

}  // namespace culvo
