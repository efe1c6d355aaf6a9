// Datasheet table of the specification's rows from a CI run's values.csv
#include "ci_rows.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

// comma-separated fields, a field in double quotes may hold commas and "" for a quote
std::vector<std::string> split(const std::string &line) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (std::size_t i = 0; i < line.size(); ++i) {
        const char c = line[i];
        if (quoted && c == '"' && i + 1 < line.size() && line[i + 1] == '"') {
            fields.back() += '"';
            ++i;
        } else if (c == '"') {
            quoted = !quoted;
        } else if (c == ',' && !quoted) {
            fields.emplace_back();
        } else {
            fields.back() += c;
        }
    }
    if (quoted)
        throw std::runtime_error("unclosed quote");
    return fields;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

// "tt sample 12" and "tt, sigma of 30 samples" belong to corner tt
std::string corner_of(const std::string &where) {
    const auto end = where.find_first_of(" ,");
    return end == std::string::npos ? where : where.substr(0, end);
}

// what a statistic's where says after its corner, "sigma of 30 samples"
std::string statistic_of(const std::string &where) {
    const auto comma = where.find(", ");
    return comma == std::string::npos ? "" : where.substr(comma + 2);
}

int corner_rank(const std::string &corner) {
    static const std::vector<std::string> order{"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"};
    const auto found = std::find(order.begin(), order.end(), corner);
    return found == order.end() ? static_cast<int>(order.size()) : static_cast<int>(found - order.begin());
}

}  // namespace

std::vector<RowValue> read_values(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open " + path);
    // signoff writes the file with CRLF line ends
    auto next = [&](std::string &line) {
        if (!std::getline(in, line))
            return false;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        return true;
    };
    std::string line;
    if (!next(line) || line != "row,where,value,unit,netlist")
        throw std::runtime_error(path + ": the first line is not row,where,value,unit,netlist");
    std::vector<RowValue> values;
    int number_of_line = 1;
    while (next(line)) {
        ++number_of_line;
        const std::string where = path + ":" + std::to_string(number_of_line);
        std::vector<std::string> fields;
        try {
            fields = split(line);
        } catch (const std::exception &error) {
            throw std::runtime_error(where + ": " + error.what());
        }
        if (fields.size() != 5)
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, not 5");
        RowValue v{fields[0], fields[1], fields[3], fields[4], 0};
        if (v.row.empty() || v.where.empty())
            throw std::runtime_error(where + ": no row or corner");
        std::size_t used = 0;
        try {
            v.value = std::stod(fields[2], &used);
        } catch (const std::exception &) {
            used = 0;
        }
        if (used == 0 || used != fields[2].size() || !std::isfinite(v.value))
            throw std::runtime_error(where + ": value \"" + fields[2] + "\" is not a number");
        values.push_back(v);
    }
    if (values.empty())
        throw std::runtime_error(path + ": no values");
    return values;
}

std::string rows_table(const std::vector<RowValue> &values, const std::string &title) {
    std::vector<std::string> rows, corners;
    std::map<std::string, std::map<std::string, std::vector<double>>> cells;
    std::map<std::string, std::map<std::string, std::string>> statistics;
    std::map<std::string, std::string> units;
    std::map<std::string, std::set<std::string>> netlists;
    for (const RowValue &v : values) {
        if (std::find(rows.begin(), rows.end(), v.row) == rows.end())
            rows.push_back(v.row);
        const std::string corner = corner_of(v.where);
        if (std::find(corners.begin(), corners.end(), corner) == corners.end())
            corners.push_back(corner);
        cells[v.row][corner].push_back(v.value);
        if (!statistic_of(v.where).empty())
            statistics[v.row][corner] = statistic_of(v.where);
        units[v.row] = v.unit;
        netlists[v.row].insert(v.netlist);
    }
    std::stable_sort(corners.begin(), corners.end(),
                     [](const std::string &a, const std::string &b) { return corner_rank(a) < corner_rank(b); });

    std::ostringstream out;
    out << ".. list-table:: " << title << "\n   :header-rows: 1\n\n   * - Row\n";
    for (const auto &corner : corners)
        out << "     - " << corner << "\n";
    out << "     - Unit\n     - Netlist\n";
    for (const auto &row : rows) {
        out << "   * - " << row << "\n";
        for (const auto &corner : corners) {
            const auto found = cells[row].find(corner);
            out << "     -";
            if (found != cells[row].end()) {
                const std::vector<double> &all = found->second;
                if (all.size() == 1) {
                    out << " " << number(all[0]);
                    if (!statistics[row][corner].empty())
                        out << " (" << statistics[row][corner] << ")";
                } else {
                    const auto [low, high] = std::minmax_element(all.begin(), all.end());
                    out << " " << number(*low) << " to " << number(*high) << " (" << all.size() << " samples)";
                }
            }
            out << "\n";
        }
        std::string joined;
        for (const auto &netlist : netlists[row])
            joined += (joined.empty() ? "" : ", ") + netlist;
        out << "     -" << (units[row].empty() ? "" : " " + units[row]) << "\n     - " << joined << "\n";
    }
    return out.str();
}

}  // namespace culvo
