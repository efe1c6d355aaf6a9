// Waveform measurements on ngspice wrdata output
#include "culvo_meas.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

namespace culvo {

namespace {

const double two_pi = 6.283185307179586;

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

[[noreturn]] void fail_at(const std::string &path, long line, const std::string &reason) {
    fail(path + ":" + std::to_string(line) + ": " + reason);
}

std::string format_time(double t) {
    std::ostringstream out;
    out << t;
    return out.str();
}

std::vector<std::string> split(const std::string &line) {
    std::vector<std::string> tokens;
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        std::size_t start = i;
        while (i < line.size() && !std::isspace(static_cast<unsigned char>(line[i])))
            ++i;
        if (i > start)
            tokens.push_back(line.substr(start, i - start));
    }
    return tokens;
}

// from_chars is locale independent but takes no leading '+'
bool parse_number(const std::string &token, double &number) {
    const char *first = token.data();
    const char *last = first + token.size();
    if (first != last && *first == '+') {
        ++first;
        if (first != last && (*first == '+' || *first == '-'))
            return false;
    }
    auto result = std::from_chars(first, last, number);
    return result.ec == std::errc() && result.ptr == last;
}

void check_trace(const Trace &trace) {
    if (trace.time.size() < 2 || trace.time.size() != trace.value.size())
        fail("trace needs at least two points with one value each");
}

void check_inside(const Trace &trace, double t, const char *what) {
    check_trace(trace);
    if (!(t >= trace.time.front() && t <= trace.time.back()))
        fail(std::string(what) + " at " + format_time(t) + " s is outside the trace (" +
             format_time(trace.time.front()) + " to " + format_time(trace.time.back()) + " s)");
}

// smallest k with origin + k * ui at or after t
long first_after(double origin, double ui, double t) {
    long k = static_cast<long>(std::ceil((t - origin) / ui));
    while (origin + (k - 1) * ui >= t)
        --k;
    while (origin + k * ui < t)
        ++k;
    return k;
}

double wrap(double t, double ui) {
    double phase = std::fmod(t, ui);
    if (phase < 0)
        phase += ui;
    if (phase >= ui)
        phase = 0;
    return phase;
}

}  // namespace

std::map<std::string, Trace> read_wrdata(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        fail_at(path, 0, "cannot open waveform file");

    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;
    std::string line;
    long line_number = 0;
    long last_line = 0;

    while (std::getline(in, line)) {
        ++line_number;
        std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;
        last_line = line_number;

        // header
        if (names.empty()) {
            double number;
            if (std::all_of(tokens.begin(), tokens.end(),
                            [&](const std::string &token) { return parse_number(token, number); }))
                fail_at(path, line_number, "no header line of vector names (set wr_vecnames)");
            if (tokens.size() < 2)
                fail_at(path, line_number, "header names no vector after the scale");
            std::set<std::string> seen;
            for (const std::string &name : tokens) {
                if (seen.insert(name).second)
                    continue;
                if (name == tokens[0])
                    fail_at(path, line_number, "scale column '" + name + "' repeats (set wr_singlescale)");
                fail_at(path, line_number, "duplicate column '" + name + "'");
            }
            names = tokens;
            columns.resize(names.size());
            continue;
        }

        // data row
        if (tokens.size() != names.size())
            fail_at(path, line_number,
                    "row has " + std::to_string(tokens.size()) + " columns, header has " + std::to_string(names.size()));
        for (std::size_t c = 0; c < tokens.size(); ++c) {
            double number;
            if (!parse_number(tokens[c], number))
                fail_at(path, line_number, "'" + tokens[c] + "' in column '" + names[c] + "' is not a number");
            if (!std::isfinite(number))
                fail_at(path, line_number, "'" + tokens[c] + "' in column '" + names[c] + "' is not finite");
            columns[c].push_back(number);
        }
        const std::vector<double> &time = columns[0];
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            fail_at(path, line_number, "time decreases from " + format_time(time[time.size() - 2]) + " to " +
                                           format_time(time.back()));
    }

    if (in.bad())
        fail_at(path, line_number, "read error");
    if (names.empty())
        fail_at(path, line_number == 0 ? 1 : line_number, "empty waveform file");
    if (columns[0].size() < 2)
        fail_at(path, last_line, "fewer than two rows of data");

    std::map<std::string, Trace> traces;
    for (std::size_t c = 1; c < names.size(); ++c)
        traces[names[c]] = Trace{columns[0], std::move(columns[c])};
    return traces;
}

const Trace &column(const std::map<std::string, Trace> &traces, const std::string &name) {
    auto found = traces.find(name);
    if (found == traces.end()) {
        std::string present;
        for (const auto &entry : traces)
            present += (present.empty() ? "" : " ") + entry.first;
        fail("no column '" + name + "' in waveform (columns: " + present + ")");
    }
    return found->second;
}

double sample(const Trace &trace, double t) {
    check_inside(trace, t, "sample");
    const std::vector<double> &time = trace.time;
    std::size_t i = std::upper_bound(time.begin(), time.end(), t) - time.begin();
    if (i == time.size())
        return trace.value.back();
    if (i == 0)
        return trace.value.front();
    double t0 = time[i - 1], t1 = time[i];
    double v0 = trace.value[i - 1], v1 = trace.value[i];
    if (t1 == t0)
        return v1;
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

std::vector<double> crossings(const Trace &trace, double level, Edge edge, double t_start, double t_stop) {
    check_trace(trace);
    if (t_stop < t_start)
        fail("crossing window ends before it starts");

    // A run of samples exactly at the level counts as one crossing at its
    // middle, and only when the signal leaves on the other side.
    std::vector<double> times;
    const std::vector<double> &t = trace.time;
    const std::vector<double> &v = trace.value;
    long last_side = 0;
    std::size_t last_index = 0;
    for (std::size_t i = 0; i < t.size(); ++i) {
        long side = v[i] > level ? 1 : (v[i] < level ? -1 : 0);
        if (side == 0)
            continue;
        if (last_side != 0 && side != last_side) {
            double when;
            if (last_index + 1 == i)
                when = t[last_index] + (level - v[last_index]) / (v[i] - v[last_index]) * (t[i] - t[last_index]);
            else
                when = 0.5 * (t[last_index + 1] + t[i - 1]);
            bool rising = side > 0;
            bool wanted = edge == Edge::Any || (edge == Edge::Rising) == rising;
            if (wanted && when >= t_start && when <= t_stop)
                times.push_back(when);
        }
        last_side = side;
        last_index = i;
    }
    return times;
}

std::vector<int> prbs7(std::size_t count, unsigned seed) {
    if (seed == 0 || seed > 0x7F)
        fail("prbs7 seed must be a nonzero 7-bit value, got " + std::to_string(seed));
    std::vector<int> bits;
    bits.reserve(count);
    unsigned state = seed;
    for (std::size_t i = 0; i < count; ++i) {
        unsigned bit = ((state >> 6) ^ (state >> 5)) & 1u;
        state = ((state << 1) | bit) & 0x7Fu;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

BitCompare compare_prbs(const std::vector<int> &pattern, const std::vector<int> &received) {
    if (pattern.empty())
        fail("compare_prbs: empty pattern");
    if (received.empty())
        fail("compare_prbs: no received bits");
    for (int bit : pattern)
        if (bit != 0 && bit != 1)
            fail("compare_prbs: pattern holds " + std::to_string(bit) + ", not a bit");
    for (int bit : received)
        if (bit != 0 && bit != 1)
            fail("compare_prbs: received bits hold " + std::to_string(bit) + ", not a bit");

    const std::size_t period = pattern.size();
    BitCompare best{std::numeric_limits<long>::max(), static_cast<long>(received.size()), 0};
    for (std::size_t shift = 0; shift < period; ++shift) {
        long errors = 0;
        for (std::size_t i = 0; i < received.size(); ++i)
            errors += received[i] != pattern[(i + shift) % period];
        if (errors < best.errors) {
            best.errors = errors;
            best.shift = static_cast<long>(shift);
        }
    }
    return best;
}

double phase_of(const std::vector<double> &times, double ui) {
    if (times.empty())
        fail("phase_of: no times");
    if (!(ui > 0))
        fail("phase_of: ui must be positive");

    // Wrap first so that absolute times of a few microseconds keep their precision.
    double c = 0, s = 0;
    for (double t : times) {
        double angle = two_pi * wrap(t, ui) / ui;
        c += std::cos(angle);
        s += std::sin(angle);
    }
    return wrap(std::atan2(s, c) / two_pi * ui, ui);
}

std::vector<int> sample_bits(const Trace &trace, double threshold, double phase, double ui, double t_start,
                             double t_stop) {
    if (!(ui > 0))
        fail("sample_bits: ui must be positive");
    check_inside(trace, t_start, "sample_bits window start");
    check_inside(trace, t_stop, "sample_bits window end");

    std::vector<int> bits;
    for (long k = first_after(phase, ui, t_start); phase + k * ui <= t_stop; ++k)
        bits.push_back(sample(trace, phase + k * ui) > threshold ? 1 : 0);
    return bits;
}

Eye eye(const Trace &trace, double threshold, double ui, double t_start, double t_stop,
        const std::vector<int> &pattern, int points) {
    if (!(ui > 0))
        fail("eye: ui must be positive");
    if (points < 2)
        fail("eye: needs at least two phase points");
    if (pattern.empty())
        fail("eye: empty pattern");
    check_inside(trace, t_start, "eye window start");
    check_inside(trace, t_stop, "eye window end");

    // crossing point
    std::vector<double> edges = crossings(trace, threshold, Edge::Any, t_start, t_stop);
    if (edges.empty())
        fail("eye: signal never crosses " + format_time(threshold) + " V in the window");
    double crossing = phase_of(edges, ui);

    // full bits
    std::vector<double> starts;
    for (long k = first_after(crossing, ui, t_start); crossing + (k + 1) * ui <= t_stop; ++k)
        starts.push_back(crossing + k * ui);
    if (starts.size() < 8)
        fail("eye: only " + std::to_string(starts.size()) + " full bits in the window, needs 8");

    // labels from the sent pattern
    std::vector<int> decided;
    for (double start : starts)
        decided.push_back(sample(trace, start + 0.5 * ui) > threshold ? 1 : 0);
    BitCompare match = compare_prbs(pattern, decided);
    std::vector<int> labels;
    for (std::size_t j = 0; j < starts.size(); ++j)
        labels.push_back(pattern[(j + match.shift) % pattern.size()]);
    if (std::count(labels.begin(), labels.end(), 1) == 0 || std::count(labels.begin(), labels.end(), 0) == 0)
        fail("eye: the window holds only one bit value");

    // Height and width are both taken at the slicer's threshold, from the
    // smaller distance of either rail's worst bit from it: an eye whose
    // crossing sits off the threshold is lower and narrower there than its
    // vertical opening suggests.
    const double step = ui / points;
    std::vector<double> opening(points);
    double largest_swing = 0;
    for (int p = 0; p < points; ++p) {
        double low_of_ones = std::numeric_limits<double>::infinity();
        double high_of_zeros = -std::numeric_limits<double>::infinity();
        for (std::size_t j = 0; j < starts.size(); ++j) {
            double v = sample(trace, starts[j] + p * step);
            largest_swing = std::max(largest_swing, std::fabs(v - threshold));
            if (labels[j])
                low_of_ones = std::min(low_of_ones, v);
            else
                high_of_zeros = std::max(high_of_zeros, v);
        }
        opening[p] = std::min(low_of_ones - threshold, threshold - high_of_zeros);
    }

    auto at = [&](long p) { return opening[((p % points) + points) % points]; };
    auto phase = [&](double offset) { return wrap(crossing + offset, ui); };

    Eye result{};
    result.shift = match.shift;
    result.bits = static_cast<long>(starts.size());
    result.origin = starts.front();
    long best = std::max_element(opening.begin(), opening.end()) - opening.begin();
    result.height = 2 * opening[best];

    if (opening[best] <= 0) {
        result.width_ui = 0;
        result.centre = result.left = result.right = phase(best * step);
        return result;
    }

    // A settled eye has a flat top, so the centre is the middle of the points
    // within a part per million of the best rather than the first of them.
    double flat = opening[best] - 1e-6 * std::max(opening[best], largest_swing);
    long flat_left = 0, flat_right = 0;
    while (flat_left < points - 1 && at(best - flat_left - 1) >= flat)
        ++flat_left;
    while (flat_left + flat_right < points - 1 && at(best + flat_right + 1) >= flat)
        ++flat_right;
    result.centre = phase((best + 0.5 * (flat_right - flat_left)) * step);

    // open run around the best point
    long open_left = 0, open_right = 0;
    while (open_left < points - 1 && at(best - open_left - 1) > 0)
        ++open_left;
    while (open_left + open_right < points - 1 && at(best + open_right + 1) > 0)
        ++open_right;
    if (open_left + open_right == points - 1) {
        long lowest = std::min_element(opening.begin(), opening.end()) - opening.begin();
        result.width_ui = 1;
        result.left = result.right = phase(lowest * step);
        return result;
    }

    long a = best - open_left;
    long b = best + open_right;
    double left = (a - 1 + -at(a - 1) / (at(a) - at(a - 1))) * step;
    double right = (b + at(b) / (at(b) - at(b + 1))) * step;
    result.width_ui = (right - left) / ui;
    result.left = phase(left);
    result.right = phase(right);
    return result;
}

Margins sampling_margins(const Eye &eye, double sample_phase, double ui) {
    if (!(ui > 0))
        fail("sampling_margins: ui must be positive");
    double left = eye.left;
    double right = eye.left + eye.width_ui * ui;
    double middle = 0.5 * (left + right);
    double sample = sample_phase + std::round((middle - sample_phase) / ui) * ui;
    return Margins{sample - left, right - sample};
}

double integrate(const Trace &trace, double t0, double t1) {
    if (t1 < t0)
        fail("integrate: window ends before it starts");
    check_inside(trace, t0, "integral start");
    check_inside(trace, t1, "integral end");

    const std::vector<double> &t = trace.time;
    std::size_t i = std::upper_bound(t.begin(), t.end(), t0) - t.begin();
    double sum = 0;
    double previous_t = t0, previous_v = sample(trace, t0);
    for (; i < t.size() && t[i] < t1; ++i) {
        sum += 0.5 * (previous_v + trace.value[i]) * (t[i] - previous_t);
        previous_t = t[i];
        previous_v = trace.value[i];
    }
    sum += 0.5 * (previous_v + sample(trace, t1)) * (t1 - previous_t);
    return sum;
}

double supply_energy(const Trace &source_current, double volts, double t0, double t1) {
    return -volts * integrate(source_current, t0, t1);
}

int centre_of_pass_run(const std::vector<long> &errors, const std::vector<double> &margins) {
    if (errors.size() != margins.size() || errors.empty())
        throw std::runtime_error("centre_of_pass_run: errors and margins must be non-empty and of one size");
    int best = -1;
    std::size_t best_length = 0;
    for (std::size_t first = 0; first < errors.size();) {
        if (errors[first] != 0) {
            ++first;
            continue;
        }
        std::size_t last = first;
        while (last + 1 < errors.size() && errors[last + 1] == 0) ++last;
        const std::size_t length = last - first + 1;

        // even runs have two middle taps
        std::size_t centre = first + (length - 1) / 2;
        if (length % 2 == 0 && margins[centre + 1] > margins[centre]) ++centre;

        if (length > best_length || (length == best_length && margins[centre] > margins[best])) {
            best = static_cast<int>(centre);
            best_length = length;
        }
        first = last + 1;
    }
    if (best < 0) throw std::runtime_error("centre_of_pass_run: no tap is free of errors");
    return best;
}

Margins decision_margins(const Eye &eye, const std::vector<double> &instants, double ui) {
    if (!(ui > 0))
        fail("decision_margins: ui must be positive");
    if (!(eye.width_ui > 0))
        fail("decision_margins: the eye is closed at the threshold");
    if (instants.empty())
        fail("decision_margins: no decision instants");
    Margins result{std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
    for (double t : instants) {
        Margins one = sampling_margins(eye, t, ui);
        result.left = std::min(result.left, one.left);
        result.right = std::min(result.right, one.right);
    }
    return result;
}

Margins worst(const Margins &a, const Margins &b) {
    return Margins{std::min(a.left, b.left), std::min(a.right, b.right)};
}

double height_at_instants(const Trace &trace, double threshold, const Eye &eye, const std::vector<int> &pattern,
                          const std::vector<double> &instants, double ui) {
    if (!(ui > 0))
        fail("height_at_instants: ui must be positive");
    if (pattern.empty())
        fail("height_at_instants: empty pattern");
    if (eye.bits <= 0)
        fail("height_at_instants: the eye holds no bits");

    // instants outside the eye's bits are left out
    double low_of_ones = std::numeric_limits<double>::infinity();
    double high_of_zeros = -std::numeric_limits<double>::infinity();
    long used = 0;
    for (double t : instants) {
        double k = std::floor((t - eye.origin) / ui);
        if (k < 0 || k >= eye.bits)
            continue;
        const long index = (static_cast<long>(k) + eye.shift) % static_cast<long>(pattern.size());
        const double v = sample(trace, t);
        if (pattern[index])
            low_of_ones = std::min(low_of_ones, v);
        else
            high_of_zeros = std::max(high_of_zeros, v);
        ++used;
    }
    if (used < 8)
        fail("height_at_instants: only " + std::to_string(used) + " decision instants inside the eye, needs 8");
    if (!std::isfinite(low_of_ones) || !std::isfinite(high_of_zeros))
        fail("height_at_instants: the decisions saw only one bit value");
    return 2 * std::min(low_of_ones - threshold, threshold - high_of_zeros);
}

std::vector<double> sampling_instants(const Trace &clock, double clock_level, double decision_delay,
                                      double t_start, double t_stop) {
    if (!std::isfinite(decision_delay))
        fail("sampling_instants: the decision delay is not finite");
    std::vector<double> instants = crossings(clock, clock_level, Edge::Rising, t_start, t_stop);
    if (instants.empty())
        fail("sampling_instants: no rising clock edge in the window");
    for (double &t : instants)
        t += decision_delay;
    return instants;
}

EdgeDelays edge_delays(const Trace &input, double input_level, const Trace &output, double output_level,
                       double t_start, double t_stop) {
    EdgeDelays result{0, 0, 0, 0};
    for (Edge direction : {Edge::Rising, Edge::Falling}) {
        std::vector<double> in = crossings(input, input_level, direction, t_start, t_stop);
        std::vector<double> out = crossings(output, output_level, direction, t_start, output.time.back());
        if (in.empty())
            fail(std::string("edge_delays: no ") + (direction == Edge::Rising ? "rising" : "falling") +
                 " input edge in the window");
        double sum = 0;
        for (std::size_t k = 0; k < in.size(); ++k) {
            const double next = k + 1 < in.size() ? in[k + 1] : std::numeric_limits<double>::infinity();
            auto found = std::upper_bound(out.begin(), out.end(), in[k]);
            if (found == out.end() || *found >= next)
                fail("edge_delays: the input edge at " + format_time(in[k]) + " s never reaches the output");
            sum += *found - in[k];
        }
        if (direction == Edge::Rising) {
            result.rise = sum / in.size();
            result.rising_edges = static_cast<long>(in.size());
        } else {
            result.fall = sum / in.size();
            result.falling_edges = static_cast<long>(in.size());
        }
    }
    return result;
}

BitWindow bit_window(double start, double stop, double ui) {
    if (!(ui > 0))
        fail("bit_window: ui must be positive");
    const double whole = std::floor((stop - start) / ui * (1 + 1e-12));
    if (!(whole >= 1))
        fail("bit_window: no whole bit between " + format_time(start) + " and " + format_time(stop) + " s");
    return BitWindow{start, static_cast<long>(whole), ui};
}

double energy_per_bit(const Trace &source_current, double volts, const BitWindow &window) {
    if (window.bits < 1 || !(window.ui > 0))
        fail("energy_per_bit: the window holds no bit");
    return supply_energy(source_current, volts, window.start, window.start + window.bits * window.ui) / window.bits;
}

double error_pct(double model, double reference) {
    if (!std::isfinite(model))
        fail("error_pct: the model figure is not finite");
    if (!(reference > 0) || !std::isfinite(reference))
        fail("error_pct: the reference must be positive, got " + format_time(reference));
    return std::fabs(model - reference) / reference * 100;
}

double margin_error(const Margins &model, const Margins &reference) {
    for (double t : {model.left, model.right, reference.left, reference.right})
        if (!std::isfinite(t))
            fail("margin_error: a margin is not finite");
    return std::max(std::fabs(model.left - reference.left), std::fabs(model.right - reference.right));
}

void check_codes(const Codes &codes) {
    auto within = [](const char *name, int value, int count) {
        if (value < 0 || value >= count)
            fail(std::string("code ") + name + " = " + std::to_string(value) + " is outside 0.." +
                 std::to_string(count - 1));
    };
    within("vref", codes.vref, 64);
    within("trim", codes.trim, 128);
    within("strobe_trim", codes.strobe_trim, 128);
    within("coarse", codes.coarse, 16);
    within("fine", codes.fine, 8);
    within("swap", codes.swap, 2);
    within("slew", codes.slew, 4);
}

Codes read_codes(const std::string &path, const std::string &corner) {
    std::ifstream in(path);
    if (!in)
        fail_at(path, 0, "cannot open codes file");
    std::string line;
    long line_number = 0;
    bool found = false;
    Codes chosen;
    while (std::getline(in, line)) {
        ++line_number;
        std::vector<std::string> tokens = split(line);
        if (tokens.empty() || tokens[0][0] == '#')
            continue;
        if (tokens.size() != 8)
            fail_at(path, line_number, "expected a corner and 7 codes, found " + std::to_string(tokens.size()) +
                                           " fields");
        int values[7];
        for (int k = 0; k < 7; ++k) {
            const std::string &token = tokens[k + 1];
            auto result = std::from_chars(token.data(), token.data() + token.size(), values[k]);
            if (result.ec != std::errc() || result.ptr != token.data() + token.size())
                fail_at(path, line_number, "'" + token + "' is not an integer code");
        }
        if (tokens[0] != corner)
            continue;
        if (found)
            fail_at(path, line_number, "corner " + corner + " appears twice");
        found = true;
        chosen = Codes{values[0], values[1], values[2], values[3], values[4], values[5], values[6]};
        try {
            check_codes(chosen);
        } catch (const std::runtime_error &error) {
            fail_at(path, line_number, error.what());
        }
    }
    if (in.bad())
        fail_at(path, line_number, "read error");
    if (!found)
        fail_at(path, line_number, "no codes for corner " + corner);
    return chosen;
}

std::map<std::string, double> read_name_values(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        fail_at(path, 0, "cannot open");
    std::map<std::string, double> values;
    std::string line;
    long line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::vector<std::string> tokens = split(line);
        if (tokens.empty() || tokens[0][0] == '#')
            continue;
        const std::size_t equals = line.find('=');
        if (equals == std::string::npos)
            fail_at(path, line_number, "expected 'name = value'");
        std::vector<std::string> name = split(line.substr(0, equals));
        std::vector<std::string> value = split(line.substr(equals + 1));
        double number;
        if (name.size() != 1 || value.size() != 1)
            fail_at(path, line_number, "expected 'name = value'");
        if (!parse_number(value[0], number) || !std::isfinite(number))
            fail_at(path, line_number, "'" + value[0] + "' is not a finite number");
        if (!values.emplace(name[0], number).second)
            fail_at(path, line_number, "'" + name[0] + "' appears twice");
    }
    if (in.bad())
        fail_at(path, line_number, "read error");
    return values;
}

ModelResult read_model_result(const std::string &path) {
    std::map<std::string, double> values = read_name_values(path);
    auto field = [&](const char *name) {
        auto found = values.find(name);
        if (found == values.end())
            fail(path + ": no '" + name + "' in the model result");
        return found->second;
    };
    auto code = [&](const char *name) {
        double value = field(name);
        if (value != std::round(value) || std::fabs(value) > 1e6)
            fail(path + ": '" + name + "' is not an integer code");
        return static_cast<int>(value);
    };
    ModelResult result;
    result.codes = Codes{code("vref"), code("trim"), code("strobe_trim"), code("coarse"),
                         code("fine"), code("swap"), code("slew")};
    try {
        check_codes(result.codes);
    } catch (const std::runtime_error &error) {
        fail(path + ": " + error.what());
    }
    result.eye_height_mv = field("eye_height_mv");
    result.eye_width_ui = field("eye_width_ui");
    const bool early = values.count("margin_early_ps") > 0, late = values.count("margin_late_ps") > 0;
    if (early != late)
        fail(path + ": the model result holds one sampling margin without the other");
    if (early)
        result.margins = Margins{field("margin_early_ps") * 1e-12, field("margin_late_ps") * 1e-12};
    return result;
}

bool operating_point_failed(const std::string &path) {
    std::ifstream log(path);
    if (!log)
        fail_at(path, 0, "cannot open ngspice log");
    std::string line;
    while (std::getline(log, line))
        if (line.find("Transient op failed") != std::string::npos ||
            line.find("operating point could not be simulated") != std::string::npos)
            return true;
    return false;
}

void check_ngspice_log(const std::string &path) {
    std::ifstream log(path);
    if (!log)
        fail_at(path, 0, "cannot open ngspice log");
    std::string line;
    long line_number = 0;
    bool finished = false;
    while (std::getline(log, line)) {
        ++line_number;
        if (line.find("simulation(s) aborted") != std::string::npos || line.rfind("Error", 0) == 0 ||
            line.find("ERROR") != std::string::npos || line.find("doAnalyses: TRAN") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos)
            fail_at(path, line_number, "ngspice reported: " + line);
        if (line.find("No. of Data Rows") != std::string::npos)
            finished = true;
    }
    if (!finished)
        fail_at(path, line_number, "no finished analysis in the log");
}

Trace difference(const Trace &a, const Trace &b) {
    if (a.time != b.time)
        throw std::runtime_error("difference: traces on different time grids");
    Trace out = a;
    for (std::size_t i = 0; i < out.value.size(); ++i)
        out.value[i] -= b.value[i];
    return out;
}

RunPlace run_place_from_environment() {
    auto from = [](const char *name, const std::string &fallback) {
        const char *value = std::getenv(name);
        return value && *value ? std::string(value) : fallback;
    };
    RunPlace place;
    place.header = from("SIGNOFF_HEADER", "");
    place.netlist = from("SIGNOFF_NETLIST", "");
    place.dir = from("SIGNOFF_DIR", "");
    place.corner = from("SIGNOFF_CORNER", "tt");
    const std::string vdd = from("SIGNOFF_VDD", "1.8");
    if (!parse_number(vdd, place.vdd) || !(place.vdd > 0))
        fail("SIGNOFF_VDD '" + vdd + "' is not a supply voltage");
    return place;
}

bool take_run_option(RunPlace &place, int argc, char **argv, int &i) {
    const std::string arg = argv[i];
    std::string *text = arg == "--header"    ? &place.header
                        : arg == "--netlist" ? &place.netlist
                        : arg == "--dir"     ? &place.dir
                        : arg == "--corner"  ? &place.corner
                                             : nullptr;
    if (!text && arg != "--vdd")
        return false;
    if (i + 1 >= argc)
        fail(arg + " needs a value");
    const std::string value = argv[++i];
    if (text) {
        *text = value;
    } else if (!parse_number(value, place.vdd) || !(place.vdd > 0)) {
        fail("--vdd '" + value + "' is not a supply voltage");
    }
    return true;
}

std::string absolute_path(const std::string &path) {
    if (path.empty() || path[0] == '/')
        return path;
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd))
        fail("getcwd failed");
    return std::string(cwd) + "/" + path;
}

std::map<std::string, double> run_jobs(const std::vector<Job> &work, int jobs) {
    struct Running {
        pid_t pid;
        std::string log;
    };
    std::vector<Running> running;
    std::vector<std::string> failed;
    std::map<std::string, double> cpu;
    auto reap = [&]() {
        int status = 0;
        struct rusage usage {};
        pid_t pid = wait4(-1, &status, 0, &usage);
        if (pid < 0)
            fail("wait4 failed");
        for (auto it = running.begin(); it != running.end(); ++it) {
            if (it->pid != pid)
                continue;
            if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
                failed.push_back(it->log);
            cpu[it->log] = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                           1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
            running.erase(it);
            break;
        }
    };
    for (const auto &job : work) {
        while (static_cast<int>(running.size()) >= std::max(jobs, 1))
            reap();

        // a child would write out our unflushed lines a second time
        std::fflush(nullptr);
        pid_t pid = fork();
        if (pid < 0)
            fail("fork failed");
        if (pid == 0) {
            bool opened = std::freopen(job.log.c_str(), "w", stdout) != nullptr;
            if (job.err.empty())
                opened = opened && dup2(fileno(stdout), 2) >= 0;
            else
                opened = opened && std::freopen(job.err.c_str(), "w", stderr) != nullptr;
            if (!opened || job.argv.empty())
                _exit(127);
            std::vector<char *> args;
            for (const auto &arg : job.argv)
                args.push_back(const_cast<char *>(arg.c_str()));
            args.push_back(nullptr);
            execvp(args[0], args.data());
            _exit(127);
        }
        running.push_back({pid, job.log});
    }
    while (!running.empty())
        reap();
    if (!failed.empty())
        fail("a run failed (see " + failed.front() + ")");
    return cpu;
}

}  // namespace culvo
