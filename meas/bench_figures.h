// Figures of the block benches, computed from their wrdata output
#pragma once

#include "culvo_meas.h"

#include <string>
#include <utility>
#include <vector>

namespace culvo {

// Every function reports bad input or a failed measurement as std::runtime_error.

// crosstalk

struct Excursion {
    std::string name;
    double high, low;
};

// highest and lowest value of a quiet victim inside the window
Excursion excursion(const std::string &name, const Trace &victim, double t_start, double t_stop);

struct Fext {
    double percent;
    std::string name;
    bool high;
};

// largest excursion either side of 0 V over every victim, as a percentage of swing
Fext worst_fext(const std::vector<Excursion> &victims, double swing);

// delay line

// Each phase is a code's sampling edge modulo the period. A step between
// neighbouring codes is taken as the nearest to zero modulo the period, and the
// reversal is the largest backward step (0 when the table is monotonic).
struct DelayTable {
    std::vector<double> delay;
    double reversal;
};

DelayTable unwrap_delays(const std::vector<double> &phases, double period);

// delays in order of coarse code, then of the fine codes stepped at each coarse code; the tap is
// the mean coarse step at the first fine code and a fine range runs from the first to the last
struct FineSpan {
    double range, tap, least, mean, most;
};

FineSpan fine_span(const std::vector<double> &delay, int coarse_codes, int fine_codes);

// the value's offset from nominal that is largest in size, with its sign
double worst_offset(const std::vector<double> &values, double nominal);

// High pulses are timed between crossings of low and low pulses between
// crossings of high, so a runt that reaches either level counts.
struct Pulses {
    double narrowest_high, narrowest_low;
    long count;
};

Pulses narrowest_pulses(const Trace &trace, double low, double high, double t_start, double t_stop);

// flop timing

// Setup is taken from the last data change before each clock edge and hold to
// the first change after it. An edge with no change after it gives no hold.
struct Window {
    double setup, hold;
    long edges;
};

Window timing_window(const std::vector<double> &clock_edges, const std::vector<double> &data_changes);

// the worse of two windows, edge counts added
Window worse(const Window &a, const Window &b);

// whole benches

struct Report {
    std::vector<std::string> notes;
    std::vector<std::pair<std::string, double>> figures;
};

// xtalk: one wrdata file a slew code, each with v(w_dq_far), v(r_dq_near) and v(vdd)
Report xtalk_report(const std::vector<std::string> &files);

// dline: v(clk), v(clkb), v(strobe_p), v(strobe_n) and v(vdd) on the deck's code schedule, which
// steps fine codes 0 and 7 at every coarse code. The duty error is the odd sampling point's offset,
// clkb's rise after clk's less half a period, worst over the stepped codes.
Report dline_report(const std::string &file);

// duty: v(clk), v(clkb) and v(vdd) of the duty deck, which holds delay codes (0,0), (8,3) and
// (15,7) in turn. The duty error is clkb's rise after clk's less half a strobe period, worst over
// the clk pulses timed for each code; clk's high time is held to the same half period.
Report duty_report(const std::string &file);

// des_timing: clocks, slicer outputs, shift and load nets and q0 to q7 of the des_timing deck
Report des_timing_report(const std::string &file);

}  // namespace culvo
