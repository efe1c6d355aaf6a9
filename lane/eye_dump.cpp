// eye_dump: fold a lane run's slicer-input waveform into 2-UI traces for plotting
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

#include "../meas/culvo_meas.h"
#include "lane_deck.h"

using namespace culvo;

int main(int argc, char **argv) {
    try {
        if (argc != 3) throw std::runtime_error("usage: eye_dump READ_WAVEFORM START_NS");
        auto traces = read_wrdata(argv[1]);
        const Trace &p = column(traces, "v(xrx.amp_p)");
        const Trace &n = column(traces, "v(xrx.amp_n)");
        const double start = std::stod(argv[2]) * 1e-9;
        const double stop = p.time.back();

        // windows start at a crossing, so each trace shows two whole eyes
        Trace diff = difference(p, n);
        const double crossing = phase_of(crossings(diff, 0.0, Edge::Any, start, stop), kUi);
        double t0 = std::ceil((start - crossing) / kUi) * kUi + crossing;
        for (; t0 + 2 * kUi <= stop; t0 += kUi) {
            for (double t = t0; t <= t0 + 2 * kUi + 1e-15; t += 5e-12)
                std::printf("%.1f %.5f\n", (t - t0) * 1e12, sample(diff, t) * 1e3);
            std::printf("\n");
        }
        return 0;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "eye_dump: %s\n", error.what());
        return 1;
    }
}
