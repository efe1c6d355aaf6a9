// eye_dump: fold a lane run's slicer-input waveform into 2-UI traces for plotting
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "../meas/culvo_meas.h"
#include "lane_deck.h"

using namespace culvo;

int main(int argc, char **argv) {
    try {
        if (argc != 3 && argc != 5)
            throw std::runtime_error("usage: eye_dump READ_WAVEFORM START_NS [RISING_DELAY_PS FALLING_DELAY_PS]");
        auto traces = read_wrdata(argv[1]);
        const Trace &p = column(traces, "v(xrx.amp_p)");
        const Trace &n = column(traces, "v(xrx.amp_n)");
        const double start = std::stod(argv[2]) * 1e-9;
        const double stop = p.time.back();

        // windows start at a crossing, so each trace shows two whole eyes
        Trace diff = difference(p, n);
        const double crossing = phase_of(crossings(diff, 0.0, Edge::Any, start, stop), kUi);
        double t0 = std::ceil((start - crossing) / kUi) * kUi + crossing;
        const double first = t0;
        for (; t0 + 2 * kUi <= stop; t0 += kUi) {
            for (double t = t0; t <= t0 + 2 * kUi + 1e-15; t += 5e-12)
                std::printf("%.1f %.5f\n", (t - t0) * 1e12, sample(diff, t) * 1e3);
            std::printf("\n");
        }
        if (argc == 3) return 0;

        // second data set: each slicer's decision instants, folded into the same window
        std::printf("\n");
        const double delays[2] = {std::stod(argv[3]) * 1e-12, std::stod(argv[4]) * 1e-12};
        const char *clocks[2] = {"v(xrx.clk)", "v(xrx.clkb)"};
        for (int k = 0; k < 2; ++k) {
            const Trace &clock = column(traces, clocks[k]);
            const auto [low, high] = std::minmax_element(clock.value.begin(), clock.value.end());
            for (double edge : crossings(clock, 0.5 * (*low + *high), Edge::Rising, start, stop)) {
                double t = edge + delays[k];
                if (t < first || t > stop) continue;
                double folded = std::fmod(t - first, kUi);
                std::printf("%.1f %.5f\n", folded * 1e12, sample(diff, t) * 1e3);
                std::printf("%.1f %.5f\n", (folded + kUi) * 1e12, sample(diff, t) * 1e3);
            }
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "eye_dump: %s\n", error.what());
        return 1;
    }
}
