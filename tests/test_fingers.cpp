// Tests of the finger merge for extracted netlists
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "../layout/fingers.h"
#include "check.h"

using namespace culvo;

namespace {

std::string cases = "tests/cases";

std::string read(const std::string &path) {
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> lines_with(const std::string &text, const std::string &needle) {
    std::vector<std::string> found;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        if (line.find(needle) != std::string::npos)
            found.push_back(line);
    return found;
}

double parameter(const std::string &line, const std::string &key) {
    std::size_t at = line.find(" " + key + "=");
    if (at == std::string::npos)
        return -1;
    return std::stod(line.substr(at + key.size() + 2));
}

const std::string schematic = ".subckt cell a b out vdd vss";

void test_merge() {
    std::string merged = merge_fingers(read(cases + "/fingers_extracted.spice"), schematic);
    CHECK(lines_with(merged, ".subckt cell a b out vdd vss").size() == 1);
    CHECK(lines_with(merged, ".ends cell").size() == 1);

    // three lines and four fingers on gate a, in both orientations, become one device
    auto on_a = lines_with(merged, " out a vss vss ");
    CHECK(on_a.size() == 1);
    if (on_a.size() == 1) {
        CHECK_NEAR(parameter(on_a[0], "m"), 4, 1e-12);
        CHECK_NEAR(parameter(on_a[0], "mult"), 4, 1e-12);
        CHECK_NEAR(parameter(on_a[0], "ad"), 1.0, 1e-9);
        CHECK_NEAR(parameter(on_a[0], "as"), 1.75, 1e-9);
        CHECK_NEAR(parameter(on_a[0], "pd"), 3.5, 1e-9);
        CHECK_NEAR(parameter(on_a[0], "ps"), 5.5, 1e-9);
    }

    // another gate stays apart, with its scaled area read
    auto on_b = lines_with(merged, " out b vss vss ");
    CHECK(on_b.size() == 1);
    if (on_b.size() == 1) {
        CHECK(parameter(on_b[0], "m") < 0 && parameter(on_b[0], "mult") < 0);
        CHECK_NEAR(parameter(on_b[0], "ad"), 500, 1e-9);
    }

    // the resistor and the two capacitors that are not 0, on renamed nets
    CHECK(lines_with(merged, "sky130_fd_pr__res_high_po_0p35 l=1").size() == 1);
    CHECK(lines_with(merged, "#").empty());
    CHECK(lines_with(merged, "a_10_20_ vdd").size() == 2);
    CHECK(lines_with(merged, "cw").size() == 3);

    // capacitors of one pair add up, and a net with capacitors only is taken out in series
    auto out_vss = lines_with(merged, " out vss ");
    CHECK(out_vss.size() == 1 && out_vss[0].find(" 3e-15") != std::string::npos);
    auto a_out = lines_with(merged, " a out ");
    CHECK(a_out.size() == 1 && a_out[0].find(" 1e-15") != std::string::npos);
    CHECK(lines_with(merged, "a_30_40").empty());
    CHECK(lines_with(merged, "FLOATING").empty());
}

void test_refused() {
    const std::string good = read(cases + "/fingers_extracted.spice");
    CHECK_THROWS(merge_fingers(good, ".subckt cell a b out vdd vss extra"), "port extra of the schematic");
    CHECK_THROWS(merge_fingers(good, ".subckt cell a b out vdd"), "port vss of the layout");
    CHECK_THROWS(merge_fingers(good, "cell a b"), "not a .subckt line");
    std::string short_device = ".subckt c a\nX0 a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n";
    CHECK_THROWS(merge_fingers(short_device, ".subckt c a"), "four nets");
    std::string no_width = ".subckt c a\nX0 a a a a sky130_fd_pr__nfet_01v8 l=1\n.ends\n";
    CHECK_THROWS(merge_fingers(no_width, ".subckt c a"), "without w and l");
    std::string bad_number = ".subckt c a\nX0 a a a a sky130_fd_pr__nfet_01v8 ad=x w=1 l=1\n.ends\n";
    CHECK_THROWS(merge_fingers(bad_number, ".subckt c a"), "not a number");
    CHECK_THROWS(merge_fingers(".subckt c a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n", ".subckt c a"),
                 "no complete subcircuit");
    CHECK_THROWS(merge_fingers(".subckt c a\nR0 a 0 1k\n.ends\n", ".subckt c a"), "does not write");
    CHECK_THROWS(merge_fingers("", ".subckt c a"), "no complete subcircuit");
    CHECK(subckt_line(".subckt x p\n+ q\n.ends\n", "x") == ".subckt x p  q");
    CHECK_THROWS(subckt_line(".subckt x p\n.ends\n", "y"), "no .subckt y");
}

}  // namespace

int main(int argc, char **argv) {
    if (argc > 1)
        cases = argv[1];
    test_merge();
    test_refused();
    std::printf("test_fingers: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
