// Waveform measurements on ngspice wrdata output
#pragma once

#include <cstddef>
#include <map>
#include <optional>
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
// can wrap past ui and right is then smaller than left. Everything is taken at
// the threshold: height is twice the smaller distance of the worst one and the
// worst zero from it at the best phase, negative when the eye is closed there.
// Bit k of the window starts at origin + k * ui and carries pattern[(k + shift) % size].
struct Eye {
    double height;
    double width_ui;
    double centre;
    double left;
    double right;
    long shift;
    long bits;
    double origin;
};

Eye eye(const Trace &trace, double threshold, double ui, double t_start, double t_stop,
        const std::vector<int> &pattern, int points = 200);

struct Margins {
    double left, right;
};

Margins sampling_margins(const Eye &eye, double sample_phase, double ui);

// Worst edge of a set of absolute decision instants against the eye's open region.
Margins decision_margins(const Eye &eye, const std::vector<double> &instants, double ui);

// each side's smaller margin
Margins worst(const Margins &a, const Margins &b);

// Eye height at the threshold from the trace's values at the decision instants,
// each labelled with the bit the eye puts there: twice the smaller distance of
// the lowest one and the highest zero from the threshold.
double height_at_instants(const Trace &trace, double threshold, const Eye &eye, const std::vector<int> &pattern,
                          const std::vector<double> &instants, double ui);

// The instants at which a slicer takes its input: every rising crossing of its
// clock in the window, plus its decision delay.
std::vector<double> sampling_instants(const Trace &clock, double clock_level, double decision_delay,
                                      double t_start, double t_stop);

// Mean delay from each input crossing to the next output crossing of the same
// direction, for rising and falling edges apart. Every input edge in the window
// must reach the output before the next input edge of its direction.
struct EdgeDelays {
    double rise, fall;
    long rising_edges, falling_edges;
};

EdgeDelays edge_delays(const Trace &input, double input_level, const Trace &output, double output_level,
                       double t_start, double t_stop);

// Delay sweep: the centre of the longest run of error-free taps. Between runs of
// equal length, and between the two middle taps of an even run, the larger
// margin wins. Throws when no tap is free of errors or the sizes differ.
int centre_of_pass_run(const std::vector<long> &errors, const std::vector<double> &margins);

double integrate(const Trace &trace, double t0, double t1);

// Returns joules drawn from the supply. ngspice reports the current through a
// voltage source as negative while the source delivers power.
double supply_energy(const Trace &source_current, double volts, double t0, double t1);

// whole bits from start that end by stop
struct BitWindow {
    double start;
    long bits;
    double ui;
};

BitWindow bit_window(double start, double stop, double ui);

// joules a bit drawn from the supply over the window
double energy_per_bit(const Trace &source_current, double volts, const BitWindow &window);

// |model - reference| in percent of the reference, which must be positive
double error_pct(double model, double reference);

// the worse of the early and late margin differences, model against transistors, in seconds
double margin_error(const Margins &model, const Margins &reference);

// lane codes, as the logic sets them
struct Codes {
    int vref = 32;
    int trim = 64;
    int strobe_trim = 64;
    int coarse = 0;
    int fine = 0;
    int swap = 0;
    int slew = 2;
};

// throws when a code is outside its field
void check_codes(const Codes &codes);

// Fixed codes file: "corner vref trim strobe_trim coarse fine swap slew" a line,
// with '#' comments. A corner may appear once.
Codes read_codes(const std::string &path, const std::string &corner);

// "name = value" lines, skipping '#' comments and blank lines. A name may appear once.
std::map<std::string, double> read_name_values(const std::string &path);

// the model's result for the lane under test: its codes and its eye at the slicer threshold
struct ModelResult {
    Codes codes;
    double eye_height_mv;
    double eye_width_ui;
    // sampling margins of the trained code, absent when the model could not take them
    std::optional<Margins> margins;
};

ModelResult read_model_result(const std::string &path);

// An ngspice batch log must show a finished analysis and no error; ngspice can
// exit 0 after a convergence failure.
void check_ngspice_log(const std::string &path);

// Whether an ngspice batch log ended because no method reached the operating point. Throws
// when the log cannot be opened.
bool operating_point_failed(const std::string &path);

// Where and at which corner a command bench runs: signoff's SIGNOFF_HEADER, SIGNOFF_NETLIST,
// SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD, each of which --header, --netlist, --dir,
// --corner and --vdd can replace.
struct RunPlace {
    std::string header, netlist, dir, corner = "tt";
    double vdd = 1.8;
};

RunPlace run_place_from_environment();

// Takes argv[i] (and its value) when it is one of the five options above; false otherwise.
bool take_run_option(RunPlace &place, int argc, char **argv, int &i);

// a path made absolute against the working folder
std::string absolute_path(const std::string &path);

// A child program whose standard output goes to log and its standard error to err (the same
// file when err is empty).
struct Job {
    std::vector<std::string> argv;
    std::string log, err;
};

// Runs the jobs, at most `jobs` at a time, and returns each one's CPU seconds by log, its own
// children included. Throws once all have ended if any exited non-zero.
std::map<std::string, double> run_jobs(const std::vector<Job> &work, int jobs);

}  // namespace culvo
