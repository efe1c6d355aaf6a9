// Channel ladder pulse response in transient against an inverse DFT of its own S21.

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

namespace {

using Complex = std::complex<double>;
using Spectrum = std::vector<Complex>;

constexpr double kPi = 3.14159265358979323846;

// The transient and the IDFT solve the same linear network. What is left is
// the transient's time-step error and the linear interpolation between its
// points, both under 0.2 % of the peak here. A 1 ps shift of the output
// already costs about 2 %, and a factor of 2 or a wrong sign costs far more.
constexpr double kTolerancePct = 1.0;

// Must match the source in tests/cases/channel_pulse.sp. The test checks the
// simulated source against it before comparing anything.
struct Pulse {
    double amplitude = 1.0;
    double delay = 100e-12;
    double rise = 50e-12;
    double top = 450e-12;
    double fall = 50e-12;

    double at(double time) const {
        double t = time - delay;
        if (t <= 0) return 0;
        if (t < rise) return amplitude * t / rise;
        t -= rise;
        if (t <= top) return amplitude;
        t -= top;
        if (t < fall) return amplitude * (1 - t / fall);
        return 0;
    }
};

struct AcData {
    std::vector<double> frequency;
    Spectrum s21;
};

struct TranData {
    std::vector<double> time;
    std::vector<double> source;
    std::vector<double> output;
};

struct Comparison {
    double reference_peak = 0;
    double test_peak = 0;
    double peak_error_pct = 0;
    double worst_error_pct = 0;
    std::size_t worst_index = 0;
};

int passed = 0;
int failed = 0;

void check(bool ok, const std::string& name, const std::string& detail = "") {
    if (ok) {
        ++passed;
        std::cout << "PASS " << name << "\n";
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << "\n";
    }
}

// Forward transform X[k] = sum x[n] exp(-j 2 pi k n / N). The inverse carries the 1/N.
Spectrum dft(const Spectrum& input, bool inverse) {
    const std::size_t count = input.size();
    const double sign = inverse ? 1.0 : -1.0;
    Spectrum output(count);
    for (std::size_t k = 0; k < count; ++k) {
        Complex sum = 0;
        for (std::size_t n = 0; n < count; ++n) {
            // reduce k*n first so the angle stays small and exact
            const double angle = sign * 2 * kPi * static_cast<double>((k * n) % count) / count;
            sum += input[n] * Complex(std::cos(angle), std::sin(angle));
        }
        output[k] = inverse ? sum / static_cast<double>(count) : sum;
    }
    return output;
}

// Reads a wrdata file written with wr_singlescale and wr_vecnames.
bool read_table(const std::string& path, const std::vector<std::string>& header,
                std::vector<std::vector<double>>& rows, std::string& error) {
    std::ifstream file(path);
    if (!file) {
        error = "cannot open " + path;
        return false;
    }

    std::string line;
    if (!std::getline(file, line)) {
        error = path + " is empty";
        return false;
    }
    std::istringstream names(line);
    std::vector<std::string> found;
    for (std::string name; names >> name;) found.push_back(name);
    if (found != header) {
        error = path + " does not start with the expected column names";
        return false;
    }

    rows.clear();
    int line_number = 1;
    while (std::getline(file, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::vector<double> row;
        std::string field;
        while (fields >> field) {
            char* end = nullptr;
            const double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value)) {
                error = path + " line " + std::to_string(line_number) + ": '" + field + "' is not a number";
                return false;
            }
            row.push_back(value);
        }
        if (row.size() != header.size()) {
            error = path + " line " + std::to_string(line_number) + ": " + std::to_string(row.size()) +
                    " columns, expected " + std::to_string(header.size());
            return false;
        }
        rows.push_back(row);
    }
    return true;
}

bool read_ac(const std::string& path, AcData& data, std::string& error) {
    std::vector<std::vector<double>> rows;
    if (!read_table(path, {"frequency", "s21_re", "s21_im"}, rows, error)) return false;
    if (rows.size() < 3) {
        error = path + " has " + std::to_string(rows.size()) + " frequencies, too few for a DFT";
        return false;
    }

    // the DFT needs DC and equal steps
    const double step = rows[1][0] - rows[0][0];
    if (rows[0][0] != 0 || step <= 0) {
        error = path + " does not start at DC with a rising frequency";
        return false;
    }
    for (std::size_t k = 0; k < rows.size(); ++k) {
        if (std::abs(rows[k][0] - k * step) > 1e-6 * step) {
            error = path + " row " + std::to_string(k) + " is off the uniform grid of " + std::to_string(step) + " Hz";
            return false;
        }
    }

    data.frequency.clear();
    data.s21.clear();
    for (const auto& row : rows) {
        data.frequency.push_back(row[0]);
        data.s21.emplace_back(row[1], row[2]);
    }
    return true;
}

bool read_tran(const std::string& path, TranData& data, std::string& error) {
    std::vector<std::vector<double>> rows;
    if (!read_table(path, {"time", "v(src)", "v(dq_far)"}, rows, error)) return false;
    if (rows.size() < 2) {
        error = path + " has too few time points";
        return false;
    }
    data = TranData();
    for (const auto& row : rows) {
        if (!data.time.empty() && row[0] < data.time.back()) {
            error = path + " has time running backwards";
            return false;
        }
        data.time.push_back(row[0]);
        data.source.push_back(row[1]);
        data.output.push_back(row[2]);
    }
    return true;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at) {
    if (at <= time.front()) return value.front();
    if (at >= time.back()) return value.back();
    const auto upper = std::upper_bound(time.begin(), time.end(), at);
    const std::size_t high = upper - time.begin();
    const std::size_t low = high - 1;
    const double span = time[high] - time[low];
    if (span <= 0) return value[high];
    return value[low] + (value[high] - value[low]) * (at - time[low]) / span;
}

// Far-end voltage for a pulse source behind the 50 ohm port: V2 = S21 / 2 * Vs.
// The AC grid from DC to Nyquist sets the DFT length and the time step.
std::vector<double> pulse_response(const AcData& ac, const Pulse& pulse, double& step) {
    const std::size_t half = ac.s21.size() - 1;
    const std::size_t count = 2 * half;
    const double period = 1.0 / ac.frequency[1];
    step = period / count;

    Spectrum samples(count);
    for (std::size_t n = 0; n < count; ++n) samples[n] = pulse.at(n * step);
    const Spectrum input = dft(samples, false);

    Spectrum product(count);
    for (std::size_t k = 0; k <= half; ++k) product[k] = 0.5 * ac.s21[k] * input[k];
    product[half] = product[half].real();
    for (std::size_t k = 1; k < half; ++k) product[count - k] = std::conj(product[k]);

    const Spectrum output = dft(product, true);
    std::vector<double> response(count);
    for (std::size_t n = 0; n < count; ++n) response[n] = output[n].real();
    return response;
}

Comparison compare(const std::vector<double>& reference, const std::vector<double>& test) {
    Comparison result;
    for (std::size_t n = 0; n < reference.size(); ++n) {
        result.reference_peak = std::max(result.reference_peak, std::abs(reference[n]));
        result.test_peak = std::max(result.test_peak, std::abs(test[n]));
    }
    if (result.reference_peak <= 0) {
        result.peak_error_pct = result.worst_error_pct = INFINITY;
        return result;
    }

    result.peak_error_pct = 100 * (result.test_peak - result.reference_peak) / result.reference_peak;
    double worst = -1;
    for (std::size_t n = 0; n < reference.size(); ++n) {
        const double error = std::abs(test[n] - reference[n]);
        if (error > worst) {
            worst = error;
            result.worst_index = n;
        }
    }
    result.worst_error_pct = 100 * worst / result.reference_peak;
    return result;
}

AcData synthetic_ac(std::size_t half, double frequency_step, double delay, Complex gain) {
    AcData ac;
    for (std::size_t k = 0; k <= half; ++k) {
        const double frequency = k * frequency_step;
        const double angle = -2 * kPi * frequency * delay;
        ac.frequency.push_back(frequency);
        ac.s21.push_back(gain * Complex(std::cos(angle), std::sin(angle)));
    }
    return ac;
}

std::string scratch_file(const std::string& name, const std::string& text) {
    const auto path = std::filesystem::temp_directory_path() /
                      ("channel_ifft_" + std::to_string(getpid()) + "_" + name);
    std::ofstream(path) << text;
    return path.string();
}

void unit_checks() {
    // sign convention
    {
        const std::size_t count = 16;
        Spectrum impulse(count);
        impulse[3] = 1;
        const Spectrum spectrum = dft(impulse, false);
        double error = 0;
        for (std::size_t k = 0; k < count; ++k) {
            const double angle = -2 * kPi * k * 3.0 / count;
            error = std::max(error, std::abs(spectrum[k] - Complex(std::cos(angle), std::sin(angle))));
        }
        check(error < 1e-12, "dft of a delayed impulse", "error " + std::to_string(error));
    }

    // round trip on an odd length
    {
        Spectrum signal(37);
        for (std::size_t n = 0; n < signal.size(); ++n) signal[n] = Complex(std::sin(0.3 * n) + 0.1 * n, std::cos(1.7 * n));
        const Spectrum back = dft(dft(signal, false), true);
        double error = 0;
        for (std::size_t n = 0; n < signal.size(); ++n) error = std::max(error, std::abs(back[n] - signal[n]));
        check(error < 1e-12, "dft round trip", "error " + std::to_string(error));
    }

    // delay through exp(-j w tau) must come back later by tau
    {
        const Pulse pulse;
        const std::size_t half = 256;
        const double time_step = 2e-12;
        const int shift = 7;
        const AcData ac = synthetic_ac(half, 1.0 / (2 * half * time_step), shift * time_step, 2.0);
        double step = 0;
        const std::vector<double> response = pulse_response(ac, pulse, step);
        double error = 0;
        for (std::size_t n = 0; n < response.size(); ++n)
            error = std::max(error, std::abs(response[n] - pulse.at((static_cast<double>(n) - shift) * step)));
        check(std::abs(step - time_step) < 1e-18 && error < 1e-9, "pulse delayed by 14 ps",
              "error " + std::to_string(error));
    }

    // matched through path gives half the source voltage
    {
        const Pulse pulse;
        const AcData ac = synthetic_ac(256, 1.0 / (512 * 2e-12), 0, 1.0);
        double step = 0;
        const std::vector<double> response = pulse_response(ac, pulse, step);
        const double peak = *std::max_element(response.begin(), response.end());
        check(std::abs(peak - 0.5) < 1e-9, "through path halves the source", "peak " + std::to_string(peak));
    }

    // worst error found wherever it sits
    {
        const std::vector<double> reference = {0, 1, 2, 1, 0};
        const Comparison early = compare(reference, {0, 1.3, 2, 1.1, 0});
        const Comparison late = compare(reference, {0, 1.1, 2, 1.3, 0});
        check(std::abs(early.worst_error_pct - 15) < 1e-9 && early.worst_index == 1 &&
                  std::abs(late.worst_error_pct - 15) < 1e-9 && late.worst_index == 3,
              "worst error in both orders");
        const Comparison low = compare(reference, {0, 1, 1.9, 1, 0});
        const Comparison high = compare({0, 1, 1.9, 1, 0}, reference);
        check(std::abs(low.peak_error_pct + 5) < 1e-9 && std::abs(high.peak_error_pct - 100.0 / 19) < 1e-9,
              "peak error sign in both orders");
    }

    // bad AC files
    {
        AcData ac;
        std::string error;
        const std::string missing = (std::filesystem::temp_directory_path() / "channel_ifft_no_such_file.txt").string();
        check(!read_ac(missing, ac, error) && error.find("cannot open") != std::string::npos,
              "missing AC file is refused", error);

        const std::string garbled = scratch_file("garbled.txt",
            "frequency s21_re s21_im\n0 0.79 0\n2e8 0.79 -nan(x)\n4e8 0.78 -0.05\n");
        check(!read_ac(garbled, ac, error) && error.find("not a number") != std::string::npos,
              "garbled AC file is refused", error);

        const std::string short_row = scratch_file("short.txt",
            "frequency s21_re s21_im\n0 0.79 0\n2e8 0.79\n4e8 0.78 -0.05\n");
        check(!read_ac(short_row, ac, error) && error.find("columns") != std::string::npos,
              "AC row with a missing column is refused", error);

        const std::string uneven = scratch_file("uneven.txt",
            "frequency s21_re s21_im\n0 0.79 0\n2e8 0.79 -0.02\n5e8 0.78 -0.05\n");
        check(!read_ac(uneven, ac, error) && error.find("uniform") != std::string::npos,
              "AC file off a uniform grid is refused", error);

        const std::string unnamed = scratch_file("unnamed.txt",
            "0 0.79 0\n2e8 0.79 -0.02\n4e8 0.78 -0.05\n");
        check(!read_ac(unnamed, ac, error) && error.find("column names") != std::string::npos,
              "AC file without its header is refused", error);

        const std::string good = scratch_file("good.txt",
            "frequency s21_re s21_im\n0 0.79 0\n2e8 0.79 -0.02\n4e8 0.78 -0.05\n");
        check(read_ac(good, ac, error) && ac.s21.size() == 3 && ac.s21[2] == Complex(0.78, -0.05),
              "small AC file is read", error);

        for (const auto& path : {garbled, short_row, uneven, unnamed, good}) std::filesystem::remove(path);
    }
}

bool run_ngspice(const std::string& deck, const std::string& output, const std::string& log) {
    const std::string command = "ngspice -b -D channel_out='" + output + "' " + deck + " > '" + log + "' 2>&1";
    return std::system(command.c_str()) == 0;
}

void channel_check() {
    const std::string ac_deck = "tests/cases/channel_ac.sp";
    const std::string pulse_deck = "tests/cases/channel_pulse.sp";
    if (!std::filesystem::exists(ac_deck) || !std::filesystem::exists(pulse_deck)) {
        check(false, "channel pulse against IDFT", "decks not found; run from the repository root");
        return;
    }

    const auto folder = std::filesystem::temp_directory_path() / ("channel_ifft_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    const std::string ac_file = (folder / "channel_ac.txt").string();
    const std::string pulse_file = (folder / "channel_pulse.txt").string();

    // ngspice exits 0 after many errors, so the files are what count
    run_ngspice(ac_deck, ac_file, (folder / "channel_ac.log").string());
    run_ngspice(pulse_deck, pulse_file, (folder / "channel_pulse.log").string());

    AcData ac;
    TranData tran;
    std::string error;
    if (!read_ac(ac_file, ac, error)) {
        check(false, "channel AC data", error + " (ngspice log in " + folder.string() + ")");
        return;
    }
    check(true, "channel AC data");
    if (!read_tran(pulse_file, tran, error)) {
        check(false, "channel transient data", error + " (ngspice log in " + folder.string() + ")");
        return;
    }
    check(true, "channel transient data");

    // the deck's source must be the pulse we transform
    const Pulse pulse;
    double source_error = 0;
    for (std::size_t n = 0; n < tran.time.size(); ++n)
        source_error = std::max(source_error, std::abs(tran.source[n] - pulse.at(tran.time[n])));
    check(source_error < 1e-6, "transient source matches the test pulse",
          "differs by " + std::to_string(source_error) + " V");

    double step = 0;
    const std::vector<double> from_s21 = pulse_response(ac, pulse, step);
    std::vector<double> reference;
    std::vector<double> test;
    for (std::size_t n = 0; n < from_s21.size() && n * step <= tran.time.back(); ++n) {
        reference.push_back(interpolate(tran.time, tran.output, n * step));
        test.push_back(from_s21[n]);
    }
    if (reference.size() < from_s21.size() / 2) {
        check(false, "channel pulse against IDFT", "transient ends before half the DFT period");
        return;
    }

    const Comparison result = compare(reference, test);
    std::printf("transient peak   %.5f V\n", result.reference_peak);
    std::printf("IDFT peak        %.5f V\n", result.test_peak);
    std::printf("peak error       %+.3f %%\n", result.peak_error_pct);
    std::printf("worst error      %.3f %% of peak at %.1f ps\n", result.worst_error_pct,
                result.worst_index * step * 1e12);
    const bool ok = std::abs(result.peak_error_pct) <= kTolerancePct && result.worst_error_pct <= kTolerancePct;
    char limit[64];
    std::snprintf(limit, sizeof limit, "beyond the tolerance of %.1f %% of peak", kTolerancePct);
    check(ok, "channel pulse against IDFT", limit);
    if (ok) std::filesystem::remove_all(folder);
}

}  // namespace

int main() {
    unit_checks();
    channel_check();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
