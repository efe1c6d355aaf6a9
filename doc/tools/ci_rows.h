// The specification's rows from signoff's values.csv, as an RST table for the datasheet
#pragma once

#include <string>
#include <vector>

namespace culvo {

struct RowValue {
    std::string row, where, unit, netlist;
    double value = 0;
};

// every line after the header; throws on a missing file or a line it cannot read
std::vector<RowValue> read_values(const std::string &path);

// one line a row and one column a corner, samples of a corner given as their range
std::string rows_table(const std::vector<RowValue> &values, const std::string &title);

}  // namespace culvo
