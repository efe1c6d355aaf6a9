// Unit tests for the flow bench's report readers
#include "check.h"
#include "../flow/flow_reports.h"

#include <cstdio>
#include <filesystem>
#include <stdexcept>
#include <string>

#include <unistd.h>

using namespace culvo;
namespace fs = std::filesystem;

namespace {

fs::path scratch;

std::string fixture(const std::string &name) { return read_text("tests/cases/" + name); }

// corner slacks

void test_slacks_known_answer() {
    auto slacks = corner_slacks(fixture("flow_corners.rpt"), {"slow", "fast"});
    CHECK_NEAR(slacks["slow"].setup_ns, -0.214, 1e-9);
    CHECK_NEAR(slacks["slow"].hold_ns, 0.087, 1e-9);
    CHECK_NEAR(slacks["fast"].setup_ns, 1.305, 1e-9);
    CHECK_NEAR(slacks["fast"].hold_ns, 0.031, 1e-9);
}

void test_slacks_bad_input() {
    CHECK_THROWS(corner_slacks(fixture("flow_corners_garbled.rpt"), {"slow", "fast"}), "not a number");
    CHECK_THROWS(corner_slacks(fixture("flow_corners_short.rpt"), {"slow", "fast"}), "corner fast");
    CHECK_THROWS(corner_slacks(fixture("flow_corners_unconstrained.rpt"), {"slow", "fast"}), "no constrained path");
    CHECK_THROWS(corner_slacks(fixture("flow_corners.rpt"), {"slow", "typical"}), "corner typical");
    CHECK_THROWS(corner_slacks("", {"slow", "fast"}), "corner slow");
}

// derate

void test_derate_known_answer() {
    CHECK_NEAR(derate_percent(fixture("flow_final.sdc")), 5.0, 1e-9);
}

void test_derate_smaller_in_both_orders() {
    CHECK_NEAR(derate_percent(fixture("flow_final_early3.sdc")), 3.0, 1e-9);
    CHECK_NEAR(derate_percent(fixture("flow_final_late2.sdc")), 2.0, 1e-9);
}

void test_derate_bad_input() {
    CHECK_THROWS(derate_percent(fixture("flow_final_no_late.sdc")), "no early and late");
    CHECK_THROWS(derate_percent(fixture("flow_final_cells_only.sdc")), "not on every cell and net");
    CHECK_THROWS(derate_percent("set_timing_derate -late 1.05x\nset_timing_derate -early 0.95\n"), "not a number");
    CHECK_THROWS(derate_percent(""), "no early and late");
}

// route violations

void test_route_known_answer() {
    CHECK(route_violations(fixture("flow_route.log")) == 0);
    CHECK(route_violations(fixture("flow_route_left.log")) == 2);
}

void test_route_bad_input() {
    CHECK_THROWS(route_violations(fixture("flow_route_cut.log")), "did not complete");
    CHECK_THROWS(route_violations(fixture("flow_route_garbled.log")), "unreadable count");
    CHECK_THROWS(route_violations(fixture("flow_step.log")), "no violation count");
}

// CPU time

void test_cpu_known_answer() {
    CHECK_NEAR(step_cpu_seconds(fixture("flow_step.log")), 60.34, 1e-9);
    CHECK_NEAR(step_cpu_seconds(fixture("flow_route.log")), 483.67, 1e-9);
}

void test_cpu_bad_input() {
    CHECK_THROWS(step_cpu_seconds(fixture("flow_route_cut.log")), "0 CPU time lines");
    CHECK_THROWS(step_cpu_seconds(fixture("flow_step_twice.log")), "2 CPU time lines");
}

// a whole run's folders

fs::path place(const std::string &kind, const std::string &name, const std::string &fixture_name) {
    fs::path folder = scratch / kind / "sky130hd" / "culvo_phy" / "base";
    fs::create_directories(folder);
    fs::copy_file("tests/cases/" + fixture_name, folder / name, fs::copy_options::overwrite_existing);
    return folder / name;
}

void build_run() {
    fs::remove_all(scratch);
    place("reports", "6_corners.rpt", "flow_corners.rpt");
    place("results", "6_final.sdc", "flow_final.sdc");
    place("logs", "5_2_route.log", "flow_route.log");
    for (const char *step : {"1_2_yosys.log", "2_1_floorplan.log", "4_1_cts.log", "6_report.log"})
        place("logs", step, "flow_step.log");
}

double figure(const std::vector<std::pair<std::string, double>> &figures, const std::string &name) {
    for (const auto &[key, value] : figures)
        if (key == name)
            return value;
    throw std::runtime_error("no figure " + name);
}

void test_run_known_answer() {
    build_run();
    auto figures = flow_figures(scratch.string(), "culvo_phy");
    CHECK(figures.size() == 7);
    CHECK_NEAR(figure(figures, "setup_slack_slow_ns"), -0.214, 1e-9);
    CHECK_NEAR(figure(figures, "hold_slack_slow_ns"), 0.087, 1e-9);
    CHECK_NEAR(figure(figures, "setup_slack_fast_ns"), 1.305, 1e-9);
    CHECK_NEAR(figure(figures, "hold_slack_fast_ns"), 0.031, 1e-9);
    CHECK_NEAR(figure(figures, "derate_pct"), 5.0, 1e-9);
    CHECK_NEAR(figure(figures, "route_violations"), 0, 0);
    CHECK_NEAR(figure(figures, "cpu_s"), 4 * 60.34 + 483.67, 1e-6);
}

void test_run_bad_input() {
    const fs::path logs = scratch / "logs" / "sky130hd" / "culvo_phy" / "base";

    build_run();
    fs::remove(scratch / "reports" / "sky130hd" / "culvo_phy" / "base" / "6_corners.rpt");
    CHECK_THROWS(flow_figures(scratch.string(), "culvo_phy"), "cannot read");

    build_run();
    fs::remove(logs / "4_1_cts.log");
    CHECK_THROWS(flow_figures(scratch.string(), "culvo_phy"), "no step log 4_1_cts.log");

    build_run();
    place("logs", "5_3_fillcell.tmp.log", "flow_route_cut.log");
    CHECK_THROWS(flow_figures(scratch.string(), "culvo_phy"), "never finished");

    build_run();
    place("logs", "3_3_place_gp.log", "flow_route_cut.log");
    CHECK_THROWS(flow_figures(scratch.string(), "culvo_phy"), "3_3_place_gp.log");

    CHECK_THROWS(flow_figures((scratch / "nothing").string(), "culvo_phy"), "cannot read");
}

} // namespace

int main() {
    scratch = fs::temp_directory_path() / ("culvo_flow_reports_" + std::to_string(::getpid()));

    run_test("slacks_known_answer", test_slacks_known_answer);
    run_test("slacks_bad_input", test_slacks_bad_input);
    run_test("derate_known_answer", test_derate_known_answer);
    run_test("derate_smaller_in_both_orders", test_derate_smaller_in_both_orders);
    run_test("derate_bad_input", test_derate_bad_input);
    run_test("route_known_answer", test_route_known_answer);
    run_test("route_bad_input", test_route_bad_input);
    run_test("cpu_known_answer", test_cpu_known_answer);
    run_test("cpu_bad_input", test_cpu_bad_input);
    run_test("run_known_answer", test_run_known_answer);
    run_test("run_bad_input", test_run_bad_input);

    fs::remove_all(scratch);
    std::printf("test_flow_reports: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
