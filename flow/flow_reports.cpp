// Readers for the stock flow's reports and logs
#include "flow_reports.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

const std::string number = R"(([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?))";

double to_number(const std::string &text, const std::string &what) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        used = 0;
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    return value;
}

std::vector<std::string> lines_of(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

} // namespace

std::map<std::string, CornerSlack> corner_slacks(const std::string &report, const std::vector<std::string> &corners) {
    const std::regex line_pattern(R"(^(\S+) (setup|hold) worst slack (\S+)$)");
    std::map<std::string, std::map<std::string, double>> found;
    for (const auto &line : lines_of(report)) {
        if (line.empty())
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, line_pattern))
            throw std::runtime_error("corner report: unexpected line '" + line + "'");
        const std::string corner = match[1], check = match[2];
        if (found[corner].count(check))
            throw std::runtime_error("corner report: " + corner + " " + check + " given twice");
        double slack = to_number(match[3], "corner report, " + corner + " " + check);
        // the timer's worst slack with nothing constrained is about 1e30
        if (std::fabs(slack) > 1e3)
            throw std::runtime_error("corner report: " + corner + " " + check + " has no constrained path");
        found[corner][check] = slack;
    }

    std::map<std::string, CornerSlack> slacks;
    for (const auto &corner : corners) {
        auto &checks = found[corner];
        if (!checks.count("setup") || !checks.count("hold"))
            throw std::runtime_error("corner report: no setup and hold slack for corner " + corner);
        slacks[corner] = {checks["setup"], checks["hold"]};
    }
    return slacks;
}

double derate_percent(const std::string &sdc) {
    const std::regex derate_pattern(R"(^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$)");
    double early = -1, late = -1;
    for (const auto &line : lines_of(sdc)) {
        if (line.find("set_timing_derate") == std::string::npos)
            continue;
        // a derate on cells, nets, clocks or data alone would leave the rest underated
        std::smatch match;
        if (!std::regex_match(line, match, derate_pattern))
            throw std::runtime_error("SDC: derate not on every cell and net: '" + line + "'");
        double factor = to_number(match[2], "SDC derate");
        if (factor <= 0 || factor > 2)
            throw std::runtime_error("SDC: derate factor " + std::string(match[2]) + " out of range");
        double &kept = match[1] == "early" ? early : late;
        if (kept >= 0)
            throw std::runtime_error("SDC: two " + std::string(match[1]) + " derates");
        kept = factor;
    }
    if (early < 0 || late < 0)
        throw std::runtime_error("SDC: no early and late derate");
    return std::min(1 - early, late - 1) * 100;
}

int route_violations(const std::string &route_log) {
    const std::regex count_pattern(R"(^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.?\s*$)");
    const std::regex done_pattern(R"(\[INFO DRT-0198\] Complete detail routing\.)");
    int last = -1;
    bool done = false;
    for (const auto &line : lines_of(route_log)) {
        std::smatch match;
        // a later incremental route, after antenna repair, counts again
        if (line.find("Number of violations") != std::string::npos) {
            if (!std::regex_match(line, match, count_pattern))
                throw std::runtime_error("route log: unreadable count '" + line + "'");
            last = std::stoi(match[1]);
            done = false;
        } else if (std::regex_search(line, done_pattern)) {
            done = true;
        }
    }
    if (last < 0)
        throw std::runtime_error("route log: no violation count");
    if (!done)
        throw std::runtime_error("route log: detailed routing did not complete");
    return last;
}

double step_cpu_seconds(const std::string &step_log) {
    const std::regex time_pattern("CPU time: user " + number + " sys " + number + " ");
    int found = 0;
    double seconds = 0;
    for (const auto &line : lines_of(step_log)) {
        std::smatch match;
        if (!std::regex_search(line, match, time_pattern))
            continue;
        ++found;
        seconds = to_number(match[1], "CPU time") + to_number(match[2], "CPU time");
    }
    if (found != 1)
        throw std::runtime_error("step log: " + std::to_string(found) + " CPU time lines, want 1");
    return seconds;
}

std::string read_text(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

namespace {

bool ends_with(const std::string &text, const std::string &tail) {
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

} // namespace

double flow_cpu_seconds(const std::string &log_folder) {
    namespace fs = std::filesystem;
    const fs::path logs = log_folder;
    if (!fs::is_directory(logs))
        throw std::runtime_error("no log folder " + log_folder);
    std::vector<std::string> names;
    for (const auto &entry : fs::directory_iterator(logs))
        if (entry.is_regular_file() && ends_with(entry.path().filename().string(), ".log"))
            names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());

    for (const std::string step : {"1_2_yosys.log", "2_1_floorplan.log", "4_1_cts.log", "5_2_route.log",
                                   "6_report.log"})
        if (!std::binary_search(names.begin(), names.end(), step))
            throw std::runtime_error("no step log " + step + " in " + log_folder);

    double seconds = 0;
    for (const auto &name : names) {
        if (ends_with(name, ".tmp.log"))
            throw std::runtime_error("step log " + name + " was never finished");
        try {
            seconds += step_cpu_seconds(read_text((logs / name).string()));
        } catch (const std::runtime_error &error) {
            throw std::runtime_error(name + ": " + error.what());
        }
    }
    return seconds;
}

std::vector<std::pair<std::string, double>> flow_figures(const std::string &work_home, const std::string &design) {
    const std::string tail = "/sky130hd/" + design + "/base/";
    auto slacks = corner_slacks(read_text(work_home + "/reports" + tail + "6_corners.rpt"), {"slow", "fast"});
    double derate = derate_percent(read_text(work_home + "/results" + tail + "6_final.sdc"));
    int violations = route_violations(read_text(work_home + "/logs" + tail + "5_2_route.log"));
    double cpu = flow_cpu_seconds(work_home + "/logs" + tail);
    return {{"setup_slack_slow_ns", slacks["slow"].setup_ns},
            {"hold_slack_slow_ns", slacks["slow"].hold_ns},
            {"setup_slack_fast_ns", slacks["fast"].setup_ns},
            {"hold_slack_fast_ns", slacks["fast"].hold_ns},
            {"derate_pct", derate},
            {"route_violations", static_cast<double>(violations)},
            {"cpu_s", cpu}};
}

} // namespace culvo
