// IBIS tables: arithmetic, text formatting and reading back
#pragma once

#include <array>
#include <optional>
#include <string>
#include <vector>

namespace culvo {

// Every function reports bad input as std::runtime_error.

// IBIS allows at most 100 rows in a table and 80 characters in a line
constexpr int kMaxRows = 100;
constexpr std::size_t kMaxLine = 79;

// Columns of a table, in the order the file holds them
enum Column { kTyp = 0, kMin = 1, kMax = 2 };
constexpr int kColumns = 3;

// Points of a curve with strictly increasing x
struct Curve {
    std::vector<double> x, y;
};

// Sorts by x and rejects a repeated x, a size mismatch, fewer than two points or a value
// that is not finite.
Curve make_curve(std::vector<double> x, std::vector<double> y);

// Linear between points, held at the end values outside them
double interpolate(const Curve &curve, double at);

// rows points from lo to hi, both ends included
std::vector<double> even_grid(double lo, double hi, int rows);

// Table voltages inside lo to hi, whole multiples of the finest step of 10, 20, 50 and
// 100 mV that keeps to max_rows
std::vector<double> round_grid(double lo, double hi, int max_rows);

// V-I sweep of one pin: pad voltage and current into the pin at each source step
struct Sweep {
    std::vector<double> volts, amps;
};

// The part of `on` that the buffer adds to `off`, on the table's voltage grid. With
// supply_relative the grid holds Vcc - Vpin, as [Pullup] and [POWER Clamp] do.
std::vector<double> subtract_tables(const Sweep &on, const Sweep &off, const std::vector<double> &grid,
                                    bool supply_relative, double vcc);

// The pad voltages that a sweep reached
struct Span {
    double lo, hi;
};
Span sweep_span(const Sweep &sweep);

// 20 to 80 % of a transition into a load: dv is 60 % of the swing (positive for both edges),
// dt the time between the two crossings. The levels are the waveform's first and last values.
struct Ramp {
    double dv, dt;
};
Ramp ramp_of(const std::vector<double> &time, const std::vector<double> &volts);

// Capacitance of a pin from a small-signal run: pin voltage and current into the pin
// (real and imaginary parts) at frequency hz
double capacitance_from_ac(double hz, double v_real, double v_imag, double i_real, double i_imag);

// Number as IBIS text: four significant digits in e notation, "0.000e+00" for zero
std::string ibis_number(double value);

// value rounded to the digits that ibis_number prints
double rounded(double value);

// One table row: the first column and up to three values, absent ones as NA. Throws when
// the line would pass kMaxLine.
std::string table_row(double first, const std::array<std::optional<double>, kColumns> &values);

// Waveform table times: 0, then rows - 1 points evenly from start to stop
std::vector<double> waveform_times(double start, double stop, int rows);

// Reads back the parts of an IBIS file that the eye bench needs, for one column.
struct VoltageTable {
    std::vector<double> volts, amps;
};

struct Waveform {
    double r_fixture = 0, v_fixture = 0;
    std::vector<double> time, volts;
};

struct IbisModel {
    std::string name;
    double vcc = 0, c_comp = 0;
    VoltageTable pulldown, pullup, gnd_clamp, power_clamp;
    std::vector<Waveform> rising, falling;
};

// Throws naming the line for a missing model, keyword or column, or a garbled number.
IbisModel read_ibis(const std::string &path, const std::string &model, Column column);
IbisModel parse_ibis(const std::string &text, const std::string &model, Column column, const std::string &where);

// Column of a signoff corner: tt typical, ss_* min (slow and weak), ff_* max.
Column column_of_corner(const std::string &corner);

}  // namespace culvo
