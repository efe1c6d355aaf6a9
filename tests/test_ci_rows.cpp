// Tests of the datasheet's table of rows from values.csv
#include <string>

#include "../doc/tools/ci_rows.h"
#include "check.h"

using namespace culvo;

namespace {

std::string cases = "tests/cases";

bool has(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

void test_table() {
    const std::vector<RowValue> values = read_values(cases + "/ci_values.csv");
    CHECK(values.size() == 9);
    const std::string table = rows_table(values, "Rows");

    // corners in the plan's order whatever the file's, others after them
    const auto tt = table.find("     - tt\n"), ss_cold = table.find("     - ss_cold\n");
    const auto ff_cold = table.find("     - ff_cold\n"), extra = table.find("     - tt_extra\n");
    CHECK(tt < ss_cold && ss_cold < ff_cold && ff_cold < extra && extra != std::string::npos);

    // amp_gain: tt, ss_cold, ff_cold, tt_extra (empty), unit, netlist
    CHECK(has(table, "   * - amp_gain\n     - 14.2\n     - 12.78\n     - 13.12\n     -\n     - dB\n     - schematic\n"));

    // samples as their range, lowest first whatever their order
    CHECK(has(table, "     - -4.02 to 2.5 (3 samples)\n"));

    // a statistic keeps its name beside the figure
    CHECK(has(table, "   * - offset_untrimmed\n     - 2.99 (sigma of 3 samples)\n"));

    // a row on two netlists names both
    CHECK(has(table, "   * - prbs_read\n     - 0\n     -\n     -\n     - 1\n     -\n     - extracted, schematic\n"));
}

// signoff's own files end their lines in CRLF
void test_crlf() {
    const std::vector<RowValue> values = read_values(cases + "/ci_values_crlf.csv");
    CHECK(values.size() == 2);
    CHECK(values.size() == 2 && values[1].netlist == "extracted" && values[1].value == 1.5);
}

void test_bad_files() {
    CHECK_THROWS(read_values(cases + "/ci_values_absent.csv"), "cannot open");
    CHECK_THROWS(read_values(cases + "/ci_values_short.csv"), "ci_values_short.csv:2: 4 fields");
    CHECK_THROWS(read_values(cases + "/ci_values_text.csv"), "is not a number");
    CHECK_THROWS(read_values(cases + "/ci_values_header.csv"), "first line");
    CHECK_THROWS(read_values(cases + "/ci_values_quote.csv"), "ci_values_quote.csv:2: unclosed quote");
}

}  // namespace

int main(int argc, char **argv) {
    if (argc > 1)
        cases = argv[1];
    test_table();
    test_crlf();
    test_bad_files();
    std::printf("test_ci_rows: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
