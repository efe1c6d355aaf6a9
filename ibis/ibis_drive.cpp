// An IBIS driver switching bit by bit into a linear load known by its edge responses
#include "ibis_drive.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace culvo {

namespace {

[[noreturn]] void fail(const std::string &message) { throw std::runtime_error(message); }

Curve table_curve(const VoltageTable &table, const char *name) {
    try {
        return make_curve(table.volts, table.amps);
    } catch (const std::runtime_error &error) {
        fail(std::string(name) + ": " + error.what());
    }
}

Switching switching_of(const Driver &driver, const std::vector<Waveform> &waves, const char *name) {
    if (waves.size() != 2) fail(std::string(name) + ": needs two waveforms, has " + std::to_string(waves.size()));
    const Waveform &a = waves[0], &b = waves[1];
    if (a.time.size() != b.time.size() || a.time.size() < 3) fail(std::string(name) + ": waveforms differ in rows");
    for (std::size_t k = 0; k < a.time.size(); ++k)
        if (std::fabs(a.time[k] - b.time[k]) > 1e-15) fail(std::string(name) + ": waveforms differ in time");
    if (std::fabs(a.v_fixture - b.v_fixture) < 0.1) fail(std::string(name) + ": fixtures at one voltage");

    auto slope = [](const Waveform &w, std::size_t k) {
        std::size_t lo = k == 0 ? 0 : k - 1, hi = k + 1 < w.time.size() ? k + 1 : k;
        return (w.volts[hi] - w.volts[lo]) / (w.time[hi] - w.time[lo]);
    };
    // the rest of the pin current, in the clamps and C_comp
    auto rest = [&](const Waveform &w, std::size_t k) {
        const double v = w.volts[k];
        return (w.v_fixture - v) / w.r_fixture - interpolate(driver.gnd_clamp, v) -
               interpolate(driver.power_clamp, driver.vcc - v) - driver.c_comp * slope(w, k);
    };

    Switching out;
    for (std::size_t k = 0; k < a.time.size(); ++k) {
        Coefficients c = solve_coefficients(
            interpolate(driver.pullup, driver.vcc - a.volts[k]), interpolate(driver.pulldown, a.volts[k]), rest(a, k),
            interpolate(driver.pullup, driver.vcc - b.volts[k]), interpolate(driver.pulldown, b.volts[k]), rest(b, k));
        out.time.push_back(a.time[k]);
        out.pullup.push_back(c.pullup);
        out.pulldown.push_back(c.pulldown);
    }
    return out;
}

struct Coefficient {
    Curve pullup, pulldown;
};

Coefficient curves_of(const Switching &s) {
    return {make_curve(s.time, s.pullup), make_curve(s.time, s.pulldown)};
}

}  // namespace

double dead_time(const Switching &s) {
    if (s.time.empty() || s.pullup.size() != s.time.size() || s.pulldown.size() != s.time.size())
        fail("dead time: empty switching table");
    for (std::size_t k = 0; k < s.time.size(); ++k)
        if (std::fabs(s.pullup[k] - s.pullup[0]) > 0.02 || std::fabs(s.pulldown[k] - s.pulldown[0]) > 0.02)
            return k == 0 ? s.time[0] : s.time[k - 1];
    fail("dead time: the coefficients never move");
}

Coefficients solve_coefficients(double pullup1, double pulldown1, double rest1, double pullup2, double pulldown2,
                                double rest2) {
    const double det = pullup1 * pulldown2 - pullup2 * pulldown1;
    const double scale = std::fabs(pullup1 * pulldown2) + std::fabs(pullup2 * pulldown1);
    if (!(scale > 0) || std::fabs(det) < 1e-6 * scale) fail("switching: the two fixtures give no solution");
    return {(rest1 * pulldown2 - rest2 * pulldown1) / det, (pullup1 * rest2 - pullup2 * rest1) / det};
}

Driver make_driver(const IbisModel &model) {
    Driver driver;
    driver.vcc = model.vcc;
    driver.c_comp = model.c_comp;
    if (!(driver.vcc > 0) || !(driver.c_comp > 0)) fail(model.name + ": needs Vcc and C_comp");
    driver.pullup = table_curve(model.pullup, "[Pullup]");
    driver.pulldown = table_curve(model.pulldown, "[Pulldown]");
    driver.gnd_clamp = table_curve(model.gnd_clamp, "[GND Clamp]");
    driver.power_clamp = table_curve(model.power_clamp, "[POWER Clamp]");
    driver.rise = switching_of(driver, model.rising, "[Rising Waveform]");
    driver.fall = switching_of(driver, model.falling, "[Falling Waveform]");
    return driver;
}

double pin_current(const Driver &driver, double ku, double kd, double v) {
    return ku * interpolate(driver.pullup, driver.vcc - v) + kd * interpolate(driver.pulldown, v) +
           interpolate(driver.gnd_clamp, v) + interpolate(driver.power_clamp, driver.vcc - v);
}

LoadResponse load_response(const Trace &near, const Trace &far, double ramp_start, double step, double source_ohms,
                           std::size_t length) {
    if (!(step > 0) || !(source_ohms > 0) || length < 3) fail("load response: needs a step, a source and 3 points");
    if (near.time.empty() || far.time.empty() || near.time.back() < ramp_start + (length - 1) * step - 1e-15 ||
        far.time.back() < ramp_start + (length - 1) * step - 1e-15)
        fail("load response: the run ends before the response");

    // a source of 1 V behind source_ohms is 1 / source_ohms of current with source_ohms across it
    LoadResponse load;
    load.step = step;
    load.shunt_ohms = source_ohms;
    for (std::size_t n = 0; n < length; ++n) {
        const double t = ramp_start + n * step;
        load.near.push_back(n == 0 ? 0.0 : source_ohms * sample(near, t));
        load.far.push_back(n == 0 ? 0.0 : source_ohms * sample(far, t));
    }
    return load;
}

Drive drive_load(const Driver &driver, const LoadResponse &load, const std::vector<int> &bits, double t0, double ui,
                 double stop) {
    const std::size_t length = load.near.size();
    if (length < 3 || load.far.size() != length || !(load.step > 0) || !(load.shunt_ohms > 0))
        fail("drive: the load response is incomplete");
    if (load.near[0] != 0 || load.far[0] != 0) fail("drive: the load response must start at 0");
    if (bits.empty() || !(ui > 0) || !(stop > t0)) fail("drive: needs bits, a bit time and a stop after t0");

    // input edges
    struct Edge {
        double time;
        bool rising;
    };
    std::vector<Edge> edges;
    int level = 0;
    const double rise_dead = dead_time(driver.rise), fall_dead = dead_time(driver.fall);
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != 0 && bits[k] != 1) fail("drive: bits must be 0 or 1");
        if (bits[k] != level) edges.push_back({t0 + k * ui, bits[k] == 1});
        level = bits[k];
    }
    const Coefficient rise = curves_of(driver.rise), fall = curves_of(driver.fall);

    const double step = load.step;
    const std::size_t steps = static_cast<std::size_t>(std::floor(stop / step)) + 1;
    const std::size_t last = length - 1;
    const double r1 = load.near[1], r_end = load.near[last], f_end = load.far[last];

    // Norton current into the load for a pin voltage, the driver's current out of the pin
    // plus what the run's shunt would have taken
    auto norton = [&](double ku, double kd, double v) { return -pin_current(driver, ku, kd, v) + v / load.shunt_ohms; };

    // g(v) = v - gain * norton(v) - offset rises with v, so a bracket and Newton steps find its root
    auto solve = [&](double ku, double kd, double gain, double offset) {
        auto g = [&](double v) { return v - gain * norton(ku, kd, v) - offset; };
        double lo = -5, hi = 2 * driver.vcc + 5;
        if (g(lo) > 0 || g(hi) < 0) fail("drive: no pin voltage solves the step");
        double v = 0.5 * (lo + hi);
        for (int i = 0; i < 100; ++i) {
            double gv = g(v);
            if (gv > 0) hi = v;
            else lo = v;
            if (hi - lo < 1e-9) break;
            double slope = (g(v + 1e-6) - gv) / 1e-6;
            double next = slope > 0 ? v - gv / slope : 0.5 * (lo + hi);
            v = next > lo && next < hi ? next : 0.5 * (lo + hi);
        }
        return v;
    };

    std::vector<double> current(steps), near(steps), far(steps);
    std::size_t next_edge = 0;
    const Edge *active = nullptr;
    for (std::size_t k = 0; k < steps; ++k) {
        const double t = k * step;
        while (next_edge < edges.size() &&
               edges[next_edge].time + (edges[next_edge].rising ? rise_dead : fall_dead) <= t + 1e-15)
            active = &edges[next_edge++];
        double ku, kd;
        if (!active) {
            ku = driver.fall.pullup.back();
            kd = driver.fall.pulldown.back();
        } else {
            const Coefficient &table = active->rising ? rise : fall;
            ku = interpolate(table.pullup, t - active->time);
            kd = interpolate(table.pulldown, t - active->time);
        }

        if (k == 0) {
            // settled start
            near[0] = solve(ku, kd, r_end, 0);
            current[0] = norton(ku, kd, near[0]);
            far[0] = f_end * current[0];
            continue;
        }

        // history: every earlier current step through the responses, the oldest settled
        const std::size_t oldest = k + 1 > last ? k + 1 - last : 0;
        double past_near = r_end * current[oldest], past_far = f_end * current[oldest];
        for (std::size_t m = std::max<std::size_t>(oldest + 1, 1); m < k; ++m) {
            const double change = current[m] - current[m - 1];
            past_near += change * load.near[k - m + 1];
            past_far += change * load.far[k - m + 1];
        }
        near[k] = solve(ku, kd, r1, past_near - r1 * current[k - 1]);
        current[k] = norton(ku, kd, near[k]);
        far[k] = past_far + (current[k] - current[k - 1]) * load.far[1];
    }

    Drive out;
    for (std::size_t k = 0; k < steps; ++k) {
        out.near.time.push_back(k * step);
        out.far.time.push_back(k * step);
    }
    out.near.value = near;
    out.far.value = far;
    return out;
}

}  // namespace culvo
