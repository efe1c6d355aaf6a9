// The IBIS file of the Culvo pins, assembled from the runs of its three corners
#include "ibis_file.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

using Row = std::array<std::optional<double>, kColumns>;

// a pad movement of this share of the swing opens and closes the waveform window
constexpr double kMoving = 0.002;
constexpr double kLead = 20e-12, kTail = 50e-12;

constexpr double kFixtureOhms = 50.0;

// VREF spans 44.2 to 55.8 % of VDD, and the amplifier's offset after trim stays within 12 mV
constexpr double kVinl = 0.78, kVinh = 1.02;

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

class Text {
public:
    void line(const std::string &text = "") {
        if (text.size() > kMaxLine) fail("IBIS line longer than " + std::to_string(kMaxLine) + ": " + text);
        out_ << text << "\n";
    }
    std::string str() const { return out_.str(); }

private:
    std::ostringstream out_;
};

std::string padded(const std::string &text, int width) {
    std::string out = text;
    if (static_cast<int>(out.size()) < width) out.resize(width, ' ');
    return out;
}

std::string three(const std::string &label, int width, const std::array<double, kColumns> &values) {
    std::string out = padded(label, width);
    for (double v : values) out += " " + padded(ibis_number(v), 12);
    while (!out.empty() && out.back() == ' ') out.pop_back();
    return out;
}

std::array<double, kColumns> per_corner(const std::vector<CornerRuns> &runs,
                                        const std::function<double(const CornerRuns &, const IbisCorner &)> &value) {
    std::array<double, kColumns> out{};
    for (std::size_t c = 0; c < runs.size(); ++c) out[ibis_corners()[c].column] = value(runs[c], ibis_corners()[c]);
    return out;
}

void table(Text &text, const std::string &keyword, const std::string &first, const std::vector<double> &grid,
           const std::vector<std::vector<double>> &columns) {
    if (grid.size() > static_cast<std::size_t>(kMaxRows)) fail(keyword + ": more than 100 rows");
    text.line("[" + keyword + "]");
    text.line("| " + padded(first, 11) + " " + padded("I(typ)", 12) + " " + padded("I(min)", 12) + " I(max)");
    for (std::size_t k = 0; k < grid.size(); ++k) {
        Row row;
        for (std::size_t c = 0; c < columns.size(); ++c) row[ibis_corners()[c].column] = columns[c][k];
        text.line(table_row(grid[k], row));
    }
    text.line("|");
}

// the pad voltages every given sweep reached
Span common_span(const std::vector<const Sweep *> &sweeps) {
    Span span{-1e9, 1e9};
    for (const Sweep *sweep : sweeps) {
        Span own = sweep_span(*sweep);
        span.lo = std::max(span.lo, own.lo);
        span.hi = std::min(span.hi, own.hi);
    }
    return span;
}

// clamp tables of a pin, on grids that every corner's sweep reached
void clamp_tables(Text &text, const std::vector<CornerRuns> &runs, const std::function<const Sweep &(const CornerRuns &)> &off) {
    Span gnd{-1e9, 1e9}, power{-1e9, 0};
    for (std::size_t c = 0; c < runs.size(); ++c) {
        const double vcc = ibis_corners()[c].vdd;
        Span span = sweep_span(off(runs[c]));
        gnd.lo = std::max(gnd.lo, span.lo);
        gnd.hi = std::min(gnd.hi, vcc);
        power.lo = std::max(power.lo, vcc - span.hi);
    }
    gnd.hi = std::min(gnd.hi, ibis_corners()[0].vdd);

    // The disabled pin's current is split at Vcc. [GND Clamp] holds it up to Vcc and [POWER Clamp]
    // what it adds above, so the two tables summed give the sweep back.
    Sweep zero;
    std::vector<double> gnd_grid = round_grid(gnd.lo, gnd.hi, kMaxRows);
    std::vector<double> power_grid = round_grid(power.lo, 0, kMaxRows);
    std::vector<std::vector<double>> gnd_columns, power_columns;
    for (std::size_t c = 0; c < runs.size(); ++c) {
        const Sweep &sweep = off(runs[c]);
        const double vcc = ibis_corners()[c].vdd;
        zero.volts = sweep.volts;
        zero.amps.assign(sweep.volts.size(), 0.0);
        gnd_columns.push_back(subtract_tables(sweep, zero, gnd_grid, false, vcc));
        const double at_vcc = interpolate(make_curve(sweep.volts, sweep.amps), vcc);
        std::vector<double> power_column = subtract_tables(sweep, zero, power_grid, true, vcc);
        for (double &amps : power_column) amps -= at_vcc;
        power_columns.push_back(power_column);
    }
    table(text, "GND Clamp", "Vpin", gnd_grid, gnd_columns);
    table(text, "POWER Clamp", "Vcc - Vpin", power_grid, power_columns);
}

std::string ramp_value(const Ramp &ramp) { return ibis_number(ramp.dv) + "/" + ibis_number(ramp.dt); }

void waveforms(Text &text, const std::vector<CornerRuns> &runs, bool rising) {
    auto edge_of = [&](const CornerRuns &r, bool to_vdd) -> const Edge50 & {
        return rising ? (to_vdd ? r.rise_vdd : r.rise_gnd) : (to_vdd ? r.fall_vdd : r.fall_gnd);
    };
    std::vector<const Edge50 *> all;
    for (const auto &r : runs)
        for (bool to_vdd : {false, true}) all.push_back(&edge_of(r, to_vdd));
    const std::vector<double> times = edge_table_times(all);

    for (bool to_vdd : {false, true}) {
        text.line(std::string("[") + (rising ? "Rising" : "Falling") + " Waveform]");
        text.line("R_fixture = " + ibis_number(kFixtureOhms));
        auto fixture = [&](int corner) { return to_vdd ? ibis_corners()[corner].vdd : 0.0; };
        text.line("V_fixture = " + ibis_number(fixture(0)));
        text.line("V_fixture_min = " + ibis_number(fixture(1)));
        text.line("V_fixture_max = " + ibis_number(fixture(2)));
        text.line("| " + padded("time", 11) + " " + padded("V(typ)", 12) + " " + padded("V(min)", 12) + " V(max)");
        std::vector<Curve> curves;
        for (const auto &r : runs) curves.push_back(make_curve(edge_of(r, to_vdd).time, edge_of(r, to_vdd).volts));
        for (double t : times) {
            Row row;
            for (std::size_t c = 0; c < runs.size(); ++c) row[ibis_corners()[c].column] = interpolate(curves[c], t);
            text.line(table_row(t, row));
        }
        text.line("|");
    }
}

void header(Text &text, const std::string &command) {
    text.line("| Culvo DQ and RDQS pins on SKY130 (sky130A), from the schematics with wire");
    text.line("| estimates. Written by build/bin/culvo_ibis (ibis/culvo_ibis.cpp) and");
    text.line("| rebuilt by `" + command + "`. Change the generator rather than this file,");
    text.line("| because CI builds it again and fails when the two differ.");
    const char *lines[] = {
        "|",
        "| Columns and the corners of signoff/culvo.limits.toml they come from:",
        "|   typ  tt       1.80 V   27 C  nominal resistors and capacitors",
        "|   min  ss_hot   1.71 V  125 C  high resistors and capacitors (slow, weak)",
        "|   max  ff_cold  1.89 V  -40 C  low resistors and capacitors (fast, strong)",
        "|",
        "| The V-I tables sweep the pin through 1 ohm with the driver high, low and",
        "| disabled, and [Pullup] and [Pulldown] have the disabled pin's current",
        "| taken out. The ESD diodes hold the pad about 1 V beyond the rails at the",
        "| ends of the sweep, so the tables stop there. Waveforms and [Ramp] come",
        "| from 50 ohm fixtures, with a 40 ps input edge at time 0 through 100 ohm",
        "| and two inverters. [Ramp] takes the rising edge into 50 ohm to ground and",
        "| the falling edge into 50 ohm to Vcc. C_comp is the pin's admittance at",
        "| 1 GHz and mid-rail with the driver disabled. The read amplifier's input",
        "| is taken with its gate at VDD, as in the lane decks, which puts its",
        "| internal node on the pin and makes C_comp err high by about 150 fF.",
        "| Values carry four significant digits.",
        "|",
    };
    for (const char *line : lines) text.line(line);
}

}  // namespace

std::vector<double> edge_table_times(const std::vector<const Edge50 *> &edges) {
    if (edges.empty()) fail("waveform times: no edges");
    double start = 1e9, stop = 0;
    for (const Edge50 *edge : edges) {
        if (edge->time.size() < 3 || edge->time.size() != edge->volts.size()) fail("waveform times: edge too short");
        const double first = edge->volts.front(), last = edge->volts.back();
        const double band = kMoving * std::fabs(last - first);
        if (band <= 0) fail("waveform times: an edge does not move");
        for (std::size_t k = 0; k < edge->time.size(); ++k)
            if (std::fabs(edge->volts[k] - first) > band) {
                start = std::min(start, edge->time[k]);
                break;
            }
        for (std::size_t k = edge->time.size(); k-- > 0;)
            if (std::fabs(edge->volts[k] - last) > band) {
                stop = std::max(stop, edge->time[k]);
                break;
            }
    }
    const double end = edges.front()->time.back();
    start = std::max(start - kLead, 1e-12);
    stop = std::min(stop + kTail, end);
    // whole picoseconds keep the time column short and exact
    start = std::floor(start * 1e12) * 1e-12;
    stop = std::ceil(stop * 1e12) * 1e-12;
    std::vector<double> times = waveform_times(start, stop, kMaxRows);
    for (double &t : times) t = std::round(t * 1e13) * 1e-13;
    return times;
}

std::string ibis_file_text(const std::vector<CornerRuns> &runs, const std::string &command) {
    if (runs.size() != ibis_corners().size()) fail("IBIS file: one set of runs a corner");
    Text text;
    text.line("[IBIS Ver]      5.0");
    header(text, command);
    text.line("[File Name]     culvo.ibs");
    text.line("[File Rev]      1.0");
    text.line("[Source]        ngspice 45 runs of the Culvo schematics, SKY130 models");
    text.line("[Notes]         Pin models of one Culvo data slice: DQ as an I/O buffer at");
    text.line("                slew code 2, and RDQS_t and RDQS_c as inputs. The bump is");
    text.line("                the pin, and the interposer trace begins there, so the");
    text.line("                package adds nothing.");
    text.line("|");
    text.line("[Component]     culvo");
    text.line("[Manufacturer]  Culvo");
    text.line("[Package]");
    text.line("| variable      typ          min          max");
    text.line("R_pkg           0.000e+00    NA           NA");
    text.line("L_pkg           0.000e+00    NA           NA");
    text.line("C_pkg           0.000e+00    NA           NA");
    text.line("|");
    text.line("[Pin]  signal_name  model_name");
    text.line("1      DQ           culvo_dq");
    text.line("2      RDQS_t       culvo_rdqs");
    text.line("3      RDQS_c       culvo_rdqs");
    text.line("4      VDD          POWER");
    text.line("5      VSS          GND");
    text.line("|");

    const auto vcc = per_corner(runs, [](const CornerRuns &, const IbisCorner &c) { return c.vdd; });
    const auto temp = per_corner(runs, [](const CornerRuns &, const IbisCorner &c) { return c.temp; });

    // DQ, an I/O at slew code 2
    text.line("[Model]         culvo_dq");
    text.line("Model_type      I/O");
    text.line("Polarity        Non-Inverting");
    text.line("Enable          Active-High");
    text.line("Vinl = " + ibis_number(kVinl));
    text.line("Vinh = " + ibis_number(kVinh));
    text.line("| Vinl and Vinh span the VREF range (44.2 to 55.8 % of VDD) and 12 mV of");
    text.line("| offset.");
    text.line("| variable      typ          min          max");
    text.line(three("C_comp", 15, per_corner(runs, [](const CornerRuns &r, const IbisCorner &) { return r.c_comp_dq; })));
    text.line("|");
    text.line(three("[Temperature Range]", 19, temp));
    text.line(three("[Voltage Range]", 19, vcc));
    text.line("|");

    // pin voltages for [Pulldown], Vcc - Vpin for [Pullup], as far as every corner's sweeps reached
    Span pin{-1e9, 1e9}, relative{-1e9, 1e9};
    for (std::size_t c = 0; c < runs.size(); ++c) {
        Span span = common_span({&runs[c].high, &runs[c].low, &runs[c].off});
        pin.lo = std::max(pin.lo, span.lo);
        pin.hi = std::min(pin.hi, span.hi);
        relative.lo = std::max(relative.lo, ibis_corners()[c].vdd - span.hi);
        relative.hi = std::min(relative.hi, ibis_corners()[c].vdd - span.lo);
    }
    std::vector<double> pulldown_grid = round_grid(pin.lo, pin.hi, kMaxRows);
    std::vector<double> pullup_grid = round_grid(relative.lo, relative.hi, kMaxRows);
    std::vector<std::vector<double>> pulldown, pullup;
    for (std::size_t c = 0; c < runs.size(); ++c) {
        pulldown.push_back(subtract_tables(runs[c].low, runs[c].off, pulldown_grid, false, ibis_corners()[c].vdd));
        pullup.push_back(subtract_tables(runs[c].high, runs[c].off, pullup_grid, true, ibis_corners()[c].vdd));
    }
    table(text, "Pulldown", "Vpin", pulldown_grid, pulldown);
    table(text, "Pullup", "Vcc - Vpin", pullup_grid, pullup);
    clamp_tables(text, runs, [](const CornerRuns &r) -> const Sweep & { return r.off; });

    std::array<std::string, kColumns> rise, fall;
    for (std::size_t c = 0; c < runs.size(); ++c) {
        rise[ibis_corners()[c].column] = ramp_value(ramp_of(runs[c].rise_gnd.time, runs[c].rise_gnd.volts));
        fall[ibis_corners()[c].column] = ramp_value(ramp_of(runs[c].fall_vdd.time, runs[c].fall_vdd.volts));
    }
    text.line("[Ramp]");
    text.line("R_load = " + ibis_number(kFixtureOhms));
    text.line("| variable  typ                  min                  max");
    text.line("dV/dt_r     " + rise[kTyp] + "  " + rise[kMin] + "  " + rise[kMax]);
    text.line("dV/dt_f     " + fall[kTyp] + "  " + fall[kMin] + "  " + fall[kMax]);
    text.line("|");
    waveforms(text, runs, true);
    waveforms(text, runs, false);

    // RDQS, pad and amplifier input without a driver
    text.line("[Model]         culvo_rdqs");
    text.line("Model_type      Input");
    text.line("Vinl = " + ibis_number(kVinl));
    text.line("Vinh = " + ibis_number(kVinh));
    text.line("| The strobe amplifier compares RDQS_t with RDQS_c. Vinl and Vinh are the");
    text.line("| DQ receiver's, for tools that want a single-ended threshold.");
    text.line("| variable      typ          min          max");
    text.line(three("C_comp", 15,
                    per_corner(runs, [](const CornerRuns &r, const IbisCorner &) { return r.c_comp_receiver; })));
    text.line("|");
    text.line(three("[Temperature Range]", 19, temp));
    text.line(three("[Voltage Range]", 19, vcc));
    text.line("|");
    clamp_tables(text, runs, [](const CornerRuns &r) -> const Sweep & { return r.receiver; });
    text.line("[End]");
    return text.str();
}

}  // namespace culvo
