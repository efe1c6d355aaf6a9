// Block figure file: one "name = value ..." line a figure
#include "figures.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

constexpr int kVersion = 2;

[[noreturn]] void fail_at(const std::string &path, long line, const std::string &reason) {
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + reason);
}

bool parse_number(const std::string &token, double &number) {
    const char *first = token.data();
    const char *last = first + token.size();
    if (first != last && *first == '+')
        ++first;
    auto result = std::from_chars(first, last, number);
    return result.ec == std::errc() && result.ptr == last && std::isfinite(number);
}

std::string trim(const std::string &text) {
    std::size_t a = 0, b = text.size();
    while (a < b && std::isspace(static_cast<unsigned char>(text[a])))
        ++a;
    while (b > a && std::isspace(static_cast<unsigned char>(text[b - 1])))
        --b;
    return text.substr(a, b - a);
}

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

const char *const kResponses[] = {
    "pad_rise", "pad_fall", "slicer_rise", "slicer_fall",
    "pad_aggressor1_rise", "pad_aggressor1_fall", "pad_aggressor2_rise", "pad_aggressor2_fall",
    "slicer_aggressor1_rise", "slicer_aggressor1_fall", "slicer_aggressor2_rise", "slicer_aggressor2_fall"};

const char *const kScalars[] = {
    "vdd", "vref_run", "response_start", "response_step", "response_points", "pad_to_slicer_rise",
    "pad_to_slicer_fall", "kickback_clock", "amp_gain", "amp_offset", "amp_output_level", "slicer_offset",
    "slicer_sensitivity", "slicer_polarity", "strobe_pad_rise", "strobe_pad_fall", "decision_delay_rise", "decision_delay_fall",
    "fine_row_difference", "strobe_window_first", "strobe_level_rise", "strobe_level_fall", "cpu_seconds"};

Response *response_of(BlockFigures &f, const std::string &name) {
    std::map<std::string, Response *> table = {
        {"pad_rise", &f.pad_rise},
        {"pad_fall", &f.pad_fall},
        {"slicer_rise", &f.slicer_rise},
        {"slicer_fall", &f.slicer_fall},
        {"pad_aggressor1_rise", &f.pad_aggressor1_rise},
        {"pad_aggressor1_fall", &f.pad_aggressor1_fall},
        {"pad_aggressor2_rise", &f.pad_aggressor2_rise},
        {"pad_aggressor2_fall", &f.pad_aggressor2_fall},
        {"slicer_aggressor1_rise", &f.slicer_aggressor1_rise},
        {"slicer_aggressor1_fall", &f.slicer_aggressor1_fall},
        {"slicer_aggressor2_rise", &f.slicer_aggressor2_rise},
        {"slicer_aggressor2_fall", &f.slicer_aggressor2_fall}};
    return table.at(name);
}

double *scalar_of(BlockFigures &f, const std::string &name) {
    std::map<std::string, double *> table = {
        {"vdd", &f.vdd},
        {"vref_run", &f.vref_run},
        {"pad_to_slicer_rise", &f.pad_to_slicer_rise},
        {"pad_to_slicer_fall", &f.pad_to_slicer_fall},
        {"kickback_clock", &f.kickback_clock},
        {"amp_gain", &f.amp_gain},
        {"amp_offset", &f.amp_offset},
        {"amp_output_level", &f.amp_output_level},
        {"slicer_offset", &f.slicer_offset},
        {"slicer_sensitivity", &f.slicer_sensitivity},
        {"slicer_polarity", &f.slicer_polarity},
        {"strobe_pad_rise", &f.strobe_pad_rise},
        {"strobe_pad_fall", &f.strobe_pad_fall},
        {"decision_delay_rise", &f.decision_delay_rise},
        {"decision_delay_fall", &f.decision_delay_fall},
        {"fine_row_difference", &f.fine_row_difference},
        {"strobe_window_first", &f.strobe_window_first},
        {"strobe_level_rise", &f.strobe_level_rise},
        {"strobe_level_fall", &f.strobe_level_fall},
        {"cpu_seconds", &f.cpu_seconds}};
    auto found = table.find(name);
    return found == table.end() ? nullptr : found->second;
}

void check_response(const Response &r, const std::string &name, const Response &grid) {
    if (r.values.size() != grid.values.size() || r.start != grid.start || r.step != grid.step)
        throw std::runtime_error("response " + name + " is not on the common grid");
}

}  // namespace

double Response::at(double t) const {
    if (values.empty() || !(step > 0))
        throw std::runtime_error("empty response");
    double x = (t - start) / step;
    if (x <= 0)
        return values.front();
    std::size_t k = static_cast<std::size_t>(x);
    if (k + 1 >= values.size())
        return values.back();
    double f = x - k;
    return values[k] + f * (values[k + 1] - values[k]);
}

void write_figures(const BlockFigures &f, const std::string &path) {
    const Response &grid = f.pad_rise;
    for (const char *name : kResponses)
        check_response(*response_of(const_cast<BlockFigures &>(f), name), name, grid);

    std::ostringstream out;
    out << "# culvo block figures\n";
    out << "version = " << kVersion << "\n";
    out << "corner = " << f.corner << "\n";
    out << "response_start = " << format(grid.start) << "\n";
    out << "response_step = " << format(grid.step) << "\n";
    out << "response_points = " << grid.values.size() << "\n";
    for (const char *name : kScalars) {
        std::string key = name;
        if (key == "response_start" || key == "response_step" || key == "response_points")
            continue;
        out << key << " = " << format(*scalar_of(const_cast<BlockFigures &>(f), key)) << "\n";
    }
    auto list = [&](const std::string &key, const std::vector<double> &values) {
        out << key << " =";
        for (double v : values)
            out << " " << format(v);
        out << "\n";
    };
    list("trim_table", f.trim_table);
    list("vref_table", f.vref_table);
    list("decision_rise", f.decision_rise);
    list("decision_fall", f.decision_fall);
    list("kickback_low", f.kickback_low);
    list("kickback_high", f.kickback_high);
    list("strobe_output", f.strobe_output);
    for (const char *name : kResponses)
        list(name, response_of(const_cast<BlockFigures &>(f), name)->values);

    std::ofstream file(path);
    file << out.str();
    if (!file)
        throw std::runtime_error("cannot write " + path);
}

BlockFigures read_figures(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        fail_at(path, 0, "cannot open block figure file");

    std::map<std::string, std::vector<double>> numbers;
    std::map<std::string, long> where;
    std::string corner;
    std::string line;
    long number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string text = trim(line);
        if (text.empty() || text[0] == '#')
            continue;
        std::size_t equals = text.find('=');
        if (equals == std::string::npos)
            fail_at(path, number, "no '=' in line");
        std::string key = trim(text.substr(0, equals));
        std::string rest = trim(text.substr(equals + 1));
        if (key.empty())
            fail_at(path, number, "line has no name");
        if (where.count(key))
            fail_at(path, number, "'" + key + "' repeats line " + std::to_string(where[key]));
        where[key] = number;
        if (key == "corner") {
            if (rest.empty() || rest.find(' ') != std::string::npos)
                fail_at(path, number, "corner must be one word");
            corner = rest;
            continue;
        }
        std::istringstream tokens(rest);
        std::string token;
        std::vector<double> values;
        while (tokens >> token) {
            double value;
            if (!parse_number(token, value))
                fail_at(path, number, "'" + token + "' in " + key + " is not a finite number");
            values.push_back(value);
        }
        if (values.empty())
            fail_at(path, number, key + " has no value");
        numbers[key] = values;
    }
    if (in.bad())
        fail_at(path, number, "read error");
    if (where.empty())
        fail_at(path, number, "no figures in file");

    // the keys that must be present, with their counts
    auto need = [&](const std::string &key, std::size_t count) -> const std::vector<double> & {
        auto found = numbers.find(key);
        if (found == numbers.end()) {
            if (key == "corner")
                fail_at(path, number, "missing corner");
            fail_at(path, number, "missing " + key);
        }
        if (found->second.size() != count)
            fail_at(path, where[key],
                    key + " has " + std::to_string(found->second.size()) + " values, needs " + std::to_string(count));
        return found->second;
    };
    if (corner.empty())
        fail_at(path, number, "missing corner");
    if (need("version", 1)[0] != kVersion)
        fail_at(path, where["version"], "version " + format(numbers["version"][0]) + " is not " +
                                            std::to_string(kVersion));

    BlockFigures f;
    f.corner = corner;
    double points = need("response_points", 1)[0];
    if (points < 2 || points != std::floor(points))
        fail_at(path, where["response_points"], "response_points must be a whole number above 1");
    Response grid;
    grid.start = need("response_start", 1)[0];
    grid.step = need("response_step", 1)[0];
    if (!(grid.step > 0))
        fail_at(path, where["response_step"], "response_step must be positive");
    for (const char *name : kScalars) {
        std::string key = name;
        double value = need(key, 1)[0];
        if (double *slot = scalar_of(f, key))
            *slot = value;
    }
    for (const char *name : kResponses) {
        Response *r = response_of(f, name);
        *r = grid;
        r->values = need(name, static_cast<std::size_t>(points));
    }
    f.trim_table = need("trim_table", kTrimCodes);
    f.vref_table = need("vref_table", kVrefCodes);
    f.decision_rise = need("decision_rise", kDelayCodes);
    f.decision_fall = need("decision_fall", kDelayCodes);
    f.kickback_low = need("kickback_low", kKickbackBins);
    f.kickback_high = need("kickback_high", kKickbackBins);
    f.strobe_output = need("strobe_output", kLevelCodes);

    // nothing left over
    std::map<std::string, bool> known = {{"version", true}, {"corner", true}, {"trim_table", true},
                                         {"vref_table", true}, {"decision_rise", true}, {"decision_fall", true},
                                         {"kickback_low", true}, {"kickback_high", true},
                                         {"strobe_output", true}};
    for (const char *name : kScalars)
        known[name] = true;
    for (const char *name : kResponses)
        known[name] = true;
    for (const auto &[key, line_of_key] : where)
        if (!known.count(key))
            fail_at(path, line_of_key, "unknown figure '" + key + "'");

    if (!(f.vdd > 0))
        fail_at(path, where["vdd"], "vdd must be positive");
    for (int code = 1; code < kVrefCodes; ++code)
        if (!(f.vref_table[code] > f.vref_table[code - 1]))
            fail_at(path, where["vref_table"], "vref_table does not rise at code " + std::to_string(code));
    if (f.slicer_polarity != 1 && f.slicer_polarity != -1)
        fail_at(path, where["slicer_polarity"], "slicer_polarity must be 1 or -1");
    const double first = f.strobe_window_first;
    if (first != std::floor(first) || first < 0 || first + kLevelCodes > kTrimCodes)
        fail_at(path, where["strobe_window_first"], "strobe_window_first must be a code with the window inside 0 to 127");
    if (f.strobe_level_rise != std::floor(f.strobe_level_rise) || f.strobe_level_fall != std::floor(f.strobe_level_fall) ||
        f.strobe_level_rise < 0 || f.strobe_level_rise > kTrimCodes || f.strobe_level_fall < -1 ||
        f.strobe_level_fall >= f.strobe_level_rise)
        fail_at(path, where["strobe_level_rise"], "strobe_level_rise and strobe_level_fall must be codes with fall below rise");
    if (!(f.amp_gain > 0))
        fail_at(path, where["amp_gain"], "amp_gain must be positive");
    return f;
}

}  // namespace culvo
