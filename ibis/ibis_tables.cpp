// IBIS tables: arithmetic, text formatting and reading back
#include "ibis_tables.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <numeric>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

std::string lower(std::string text) {
    for (char &c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string &text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

std::vector<std::string> words(const std::string &text) {
    std::istringstream in(text);
    std::vector<std::string> out;
    std::string word;
    while (in >> word) out.push_back(word);
    return out;
}

// IBIS numbers: e notation, or a scale letter with any unit letters after it (1.5pF)
std::optional<double> parse_ibis_number(const std::string &text) {
    const char *begin = text.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin) return std::nullopt;
    std::string rest = end;
    if (!rest.empty()) {
        static const std::string scales = "TGMkmunpf";
        static const double factors[] = {1e12, 1e9, 1e6, 1e3, 1e-3, 1e-6, 1e-9, 1e-12, 1e-15};
        auto at = scales.find(rest[0]);
        if (at != std::string::npos) {
            value *= factors[at];
            rest = rest.substr(1);
        }
        for (char c : rest)
            if (!std::isalpha(static_cast<unsigned char>(c))) return std::nullopt;
    }
    if (!std::isfinite(value)) return std::nullopt;
    return value;
}

}  // namespace

Curve make_curve(std::vector<double> x, std::vector<double> y) {
    if (x.size() != y.size()) fail("curve: " + std::to_string(x.size()) + " x and " + std::to_string(y.size()) + " y");
    if (x.size() < 2) fail("curve: fewer than two points");
    for (std::size_t i = 0; i < x.size(); ++i)
        if (!std::isfinite(x[i]) || !std::isfinite(y[i])) fail("curve: a value is not finite");
    std::vector<std::size_t> order(x.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });
    Curve curve;
    for (std::size_t i : order) {
        if (!curve.x.empty() && x[i] <= curve.x.back()) fail("curve: x repeats at " + std::to_string(x[i]));
        curve.x.push_back(x[i]);
        curve.y.push_back(y[i]);
    }
    return curve;
}

double interpolate(const Curve &curve, double at) {
    if (curve.x.size() < 2 || curve.x.size() != curve.y.size()) fail("interpolate: not a curve");
    if (at <= curve.x.front()) return curve.y.front();
    if (at >= curve.x.back()) return curve.y.back();
    auto upper = std::upper_bound(curve.x.begin(), curve.x.end(), at);
    std::size_t i = upper - curve.x.begin();
    double share = (at - curve.x[i - 1]) / (curve.x[i] - curve.x[i - 1]);
    return curve.y[i - 1] + share * (curve.y[i] - curve.y[i - 1]);
}

std::vector<double> even_grid(double lo, double hi, int rows) {
    if (rows < 2 || !(hi > lo)) fail("grid: needs two rows and hi above lo");
    std::vector<double> grid;
    for (int k = 0; k < rows; ++k) grid.push_back(lo + (hi - lo) * k / (rows - 1));
    return grid;
}

std::vector<double> round_grid(double lo, double hi, int max_rows) {
    if (!(hi > lo)) fail("grid: hi must lie above lo");
    for (double step : {0.01, 0.02, 0.05, 0.1}) {
        const long first = static_cast<long>(std::ceil(lo / step - 1e-9));
        const long last = static_cast<long>(std::floor(hi / step + 1e-9));
        if (last - first + 1 > max_rows) continue;
        if (last - first < 1) fail("grid: fewer than two rows");
        std::vector<double> grid;
        for (long k = first; k <= last; ++k) grid.push_back(k * step);
        return grid;
    }
    fail("grid: more than " + std::to_string(max_rows) + " rows even at 100 mV");
}

Span sweep_span(const Sweep &sweep) {
    if (sweep.volts.size() < 2) fail("sweep: fewer than two points");
    auto [lo, hi] = std::minmax_element(sweep.volts.begin(), sweep.volts.end());
    return {*lo, *hi};
}

std::vector<double> subtract_tables(const Sweep &on, const Sweep &off, const std::vector<double> &grid,
                                    bool supply_relative, double vcc) {
    const Curve with = make_curve(on.volts, on.amps), without = make_curve(off.volts, off.amps);
    const Span a = sweep_span(on), b = sweep_span(off);
    std::vector<double> out;
    for (double v : grid) {
        double pin = supply_relative ? vcc - v : v;
        if (pin < std::max(a.lo, b.lo) - 1e-9 || pin > std::min(a.hi, b.hi) + 1e-9)
            fail("subtract: pin voltage " + std::to_string(pin) + " V lies outside a sweep");
        out.push_back(interpolate(with, pin) - interpolate(without, pin));
    }
    return out;
}

Ramp ramp_of(const std::vector<double> &time, const std::vector<double> &volts) {
    if (time.size() != volts.size() || time.size() < 3) fail("ramp: needs matching time and voltage, three points");
    const double start = volts.front(), end = volts.back();
    const double swing = end - start;
    if (std::fabs(swing) < 1e-3) fail("ramp: the waveform does not move");
    auto crossing = [&](double share) {
        double level = start + share * swing;
        for (std::size_t i = 1; i < time.size(); ++i) {
            double a = (volts[i - 1] - level) * (swing > 0 ? 1 : -1);
            double b = (volts[i] - level) * (swing > 0 ? 1 : -1);
            if (a < 0 && b >= 0) return time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a);
        }
        fail("ramp: no crossing of " + std::to_string(share * 100) + " %");
    };
    const double t20 = crossing(0.2), t80 = crossing(0.8);
    if (!(t80 > t20)) fail("ramp: 80 % comes before 20 %");
    return {0.6 * std::fabs(swing), t80 - t20};
}

double capacitance_from_ac(double hz, double v_real, double v_imag, double i_real, double i_imag) {
    const std::complex<double> v(v_real, v_imag), i(i_real, i_imag);
    if (!(hz > 0) || std::abs(v) == 0) fail("capacitance: needs a frequency and a pin voltage");
    const double c = (i / v).imag() / (2 * M_PI * hz);
    if (!std::isfinite(c) || c <= 0) fail("capacitance: the pin does not look capacitive");
    return c;
}

std::string ibis_number(double value) {
    if (!std::isfinite(value)) fail("ibis_number: value is not finite");
    char text[32];
    std::snprintf(text, sizeof text, "%.3e", value);
    std::string out = text;
    // a value that rounds to zero is written without its sign
    if (std::strtod(text, nullptr) == 0) out = "0.000e+00";
    return out;
}

double rounded(double value) { return std::strtod(ibis_number(value).c_str(), nullptr); }

std::string table_row(double first, const std::array<std::optional<double>, kColumns> &values) {
    char cell[24];
    std::string line;
    std::snprintf(cell, sizeof cell, "%-12s", ibis_number(first).c_str());
    line += cell;
    for (const auto &value : values) {
        std::snprintf(cell, sizeof cell, " %12s", value ? ibis_number(*value).c_str() : "NA");
        line += cell;
    }
    line = trim(line);
    if (line.size() > kMaxLine) fail("table row longer than " + std::to_string(kMaxLine) + " characters");
    return line;
}

std::vector<double> waveform_times(double start, double stop, int rows) {
    if (rows < 3 || rows > kMaxRows) fail("waveform: 3 to " + std::to_string(kMaxRows) + " rows");
    if (!(start > 0) || !(stop > start)) fail("waveform: needs 0 < start < stop");
    std::vector<double> times = {0};
    for (double t : even_grid(start, stop, rows - 1)) times.push_back(t);
    return times;
}

Column column_of_corner(const std::string &corner) {
    if (corner == "tt") return kTyp;
    if (corner.rfind("ss", 0) == 0) return kMin;
    if (corner.rfind("ff", 0) == 0) return kMax;
    fail("corner '" + corner + "' has no IBIS column");
}

IbisModel read_ibis(const std::string &path, const std::string &model, Column column) {
    std::ifstream in(path);
    if (!in) fail(path + ":0: cannot open");
    std::stringstream text;
    text << in.rdbuf();
    return parse_ibis(text.str(), model, column, path);
}

IbisModel parse_ibis(const std::string &text, const std::string &model, Column column, const std::string &where) {
    IbisModel result;
    result.name = model;
    std::istringstream in(text);
    std::string raw;
    long line_number = 0;
    bool inside = false, found = false, have_vcc = false, have_ccomp = false;
    VoltageTable *table = nullptr;
    Waveform *wave = nullptr;
    std::string fixture_key = column == kMin ? "v_fixture_min" : column == kMax ? "v_fixture_max" : "v_fixture";
    std::optional<double> column_fixture;

    auto error = [&](const std::string &message) -> void {
        fail(where + ":" + std::to_string(line_number) + ": " + message);
    };
    auto number = [&](const std::string &word) {
        auto value = parse_ibis_number(word);
        if (!value) error("'" + word + "' is not a number");
        return *value;
    };
    // the chosen column of typ/min/max values; NA in min or max means the typical value
    auto pick = [&](const std::vector<std::string> &values) {
        if (values.empty()) error("no values");
        if (lower(values[0]) == "na") error("typical value is NA");
        if (static_cast<int>(values.size()) <= column || lower(values[column]) == "na") return number(values[0]);
        return number(values[column]);
    };
    auto close_wave = [&]() {
        if (wave && column_fixture) wave->v_fixture = *column_fixture;
        column_fixture.reset();
    };

    while (std::getline(in, raw)) {
        ++line_number;
        std::string line = trim(raw.substr(0, raw.find('|')));
        if (line.empty()) continue;
        if (line[0] == '[') {
            auto close = line.find(']');
            if (close == std::string::npos) error("keyword without ]");
            std::string key = lower(line.substr(1, close - 1));
            std::vector<std::string> rest = words(line.substr(close + 1));
            close_wave();
            table = nullptr;
            wave = nullptr;
            if (key == "model") {
                inside = !rest.empty() && rest[0] == model;
                found = found || inside;
                continue;
            }
            if (key == "end") inside = false;
            if (!inside) continue;
            if (key == "voltage range") {
                result.vcc = pick(rest);
                have_vcc = true;
            } else if (key == "pulldown") {
                table = &result.pulldown;
            } else if (key == "pullup") {
                table = &result.pullup;
            } else if (key == "gnd clamp") {
                table = &result.gnd_clamp;
            } else if (key == "power clamp") {
                table = &result.power_clamp;
            } else if (key == "rising waveform" || key == "falling waveform") {
                auto &list = key[0] == 'r' ? result.rising : result.falling;
                list.emplace_back();
                wave = &list.back();
            }
            continue;
        }
        if (!inside) continue;

        std::vector<std::string> parts = words(line);
        if (lower(parts[0]) == "c_comp") {
            result.c_comp = pick({parts.begin() + 1, parts.end()});
            have_ccomp = true;
        } else if (wave && line.find('=') != std::string::npos) {
            std::string key = lower(trim(line.substr(0, line.find('='))));
            double value = number(trim(line.substr(line.find('=') + 1)));
            if (key == "r_fixture") wave->r_fixture = value;
            if (key == "v_fixture") wave->v_fixture = value;
            if (key == fixture_key) column_fixture = value;
        } else if (table || wave) {
            if (parts.size() < 2 || parts.size() > 4) error("a table row holds 2 to 4 columns");
            double first = number(parts[0]);
            double value = pick({parts.begin() + 1, parts.end()});
            if (table) {
                table->volts.push_back(first);
                table->amps.push_back(value);
            } else {
                wave->time.push_back(first);
                wave->volts.push_back(value);
            }
        }
    }
    close_wave();
    if (!found) fail(where + ": no [Model] " + model);
    if (!have_vcc) fail(where + ": [Model] " + model + " has no [Voltage Range]");
    if (!have_ccomp) fail(where + ": [Model] " + model + " has no C_comp");
    for (const auto *t : {&result.gnd_clamp, &result.power_clamp})
        if (t->volts.size() < 2) fail(where + ": [Model] " + model + " lacks a clamp table");
    for (const auto &w : result.rising)
        if (w.time.size() < 2 || w.r_fixture <= 0) fail(where + ": a [Rising Waveform] of " + model + " is incomplete");
    for (const auto &w : result.falling)
        if (w.time.size() < 2 || w.r_fixture <= 0) fail(where + ": a [Falling Waveform] of " + model + " is incomplete");
    return result;
}

}  // namespace culvo
