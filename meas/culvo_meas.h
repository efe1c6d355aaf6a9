// Waveform measurements on ngspice wrdata output
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace culvo {

// Every function reports bad input or a failed measurement as std::runtime_error.

struct Trace {
    std::vector<double> time, value;
};

// Reads a file written by wrdata with wr_singlescale and wr_vecnames set. The
// result is keyed by vector name (for example "v(pad)") and leaves out the
// scale column. Errors read "PATH:LINE: reason", with line 0 for an unopenable file.
std::map<std::string, Trace> read_wrdata(const std::string &path);

const Trace &column(const std::map<std::string, Trace> &traces, const std::string &name);

double sample(const Trace &trace, double t);

// a - b, point by point; both must share one time grid (one wrdata file)
Trace difference(const Trace &a, const Trace &b);

enum class Edge { Rising, Falling, Any };

std::vector<double> crossings(const Trace &trace, double level, Edge edge, double t_start, double t_stop);

// x^7 + x^6 + 1, the same sequence as the logic's culvo_prbs7
std::vector<int> prbs7(std::size_t count, unsigned seed = 0x7F);

struct BitCompare {
    long errors;
    long bits;
    long shift;
};

// received[i] is compared with pattern[(i + shift) % pattern.size()]
BitCompare compare_prbs(const std::vector<int> &pattern, const std::vector<int> &received);

double phase_of(const std::vector<double> &times, double ui);

std::vector<int> sample_bits(const Trace &trace, double threshold, double phase, double ui, double t_start,
                             double t_stop);

// Phases (centre, left, right) are absolute times modulo ui, the same frame as
// phase_of and sample_bits. The open region runs from left for width_ui, so it
// can wrap past ui and right is then smaller than left. Width, edges and centre
// are taken at the threshold; height is the largest vertical opening, and 0 or
// less when the eye is closed at the threshold.
struct Eye {
    double height;
    double width_ui;
    double centre;
    double left;
    double right;
    long shift;
    long bits;
};

Eye eye(const Trace &trace, double threshold, double ui, double t_start, double t_stop,
        const std::vector<int> &pattern, int points = 200);

struct Margins {
    double left, right;
};

Margins sampling_margins(const Eye &eye, double sample_phase, double ui);

// Delay sweep: the centre of the longest run of error-free taps. Between runs of
// equal length, and between the two middle taps of an even run, the larger
// margin wins. Throws when no tap is free of errors or the sizes differ.
int centre_of_pass_run(const std::vector<long> &errors, const std::vector<double> &margins);

double integrate(const Trace &trace, double t0, double t1);

// Returns joules drawn from the supply. ngspice reports the current through a
// voltage source as negative while the source delivers power.
double supply_energy(const Trace &source_current, double volts, double t0, double t1);

}  // namespace culvo
