// Figures of the flow bench, read from the reports and logs of the stock OpenROAD flow
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace culvo {

struct CornerSlack {
    double setup_ns;
    double hold_ns;
};

// "slow setup worst slack 0.1234" lines, exactly one for each corner and check
std::map<std::string, CornerSlack> corner_slacks(const std::string &report, const std::vector<std::string> &corners);

// the smaller of the early and late derates of an SDC written by the flow, in percent
double derate_percent(const std::string &sdc);

// violations left by the detailed router, from its log once routing has completed
int route_violations(const std::string &route_log);

// user and system seconds of one step, from the time line that the flow appends to its log
double step_cpu_seconds(const std::string &step_log);

// summed over every step log of a finished run
double flow_cpu_seconds(const std::string &log_folder);

// the bench's figures, in the order printed, from the flow's WORK_HOME
std::vector<std::pair<std::string, double>> flow_figures(const std::string &work_home, const std::string &design);

std::string read_text(const std::string &path);

} // namespace culvo
