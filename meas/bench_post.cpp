// Post program of the xtalk, dline, duty and des_timing benches
#include "bench_figures.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

using namespace culvo;

int main(int argc, char **argv) {
    if (argc < 2 || argc > 3) {
        std::fprintf(stderr, "usage: bench_post xtalk|dline|duty|des_timing [RUN_DIR]\n");
        return 2;
    }
    const std::string bench = argv[1];
    std::string dir;
    if (argc == 3)
        dir = argv[2];
    else if (const char *run = std::getenv("SIGNOFF_DIR"))
        dir = run;
    else {
        std::fprintf(stderr, "bench_post: no run folder given and SIGNOFF_DIR is not set\n");
        return 2;
    }

    // every figure is worked out before any is printed, so a failure prints none
    try {
        Report report;
        if (bench == "xtalk")
            report = xtalk_report({dir + "/xtalk_code2.txt", dir + "/xtalk_code3.txt"});
        else if (bench == "dline")
            report = dline_report(dir + "/dline.txt");
        else if (bench == "duty")
            report = duty_report(dir + "/duty.txt");
        else if (bench == "des_timing")
            report = des_timing_report(dir + "/des_timing.txt");
        else
            throw std::runtime_error("unknown bench '" + bench + "'");
        for (const auto &[name, value] : report.figures)
            if (!std::isfinite(value))
                throw std::runtime_error(name + " is not finite");
        for (const std::string &note : report.notes)
            std::printf("%s\n", note.c_str());
        for (const auto &[name, value] : report.figures)
            std::printf("%s = %.6g\n", name.c_str(), value);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "bench_post %s: %s\n", bench.c_str(), error.what());
        return 1;
    }
    return 0;
}
