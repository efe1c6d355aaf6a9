// Figures of the flow bench from one finished run of the stock flow
#include "flow_reports.h"

#include <cstdio>
#include <stdexcept>

int main(int argc, char **argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: flow_figures WORK_HOME DESIGN\n");
        return 2;
    }

    // every figure is read before any is printed, so a failure prints none
    try {
        for (const auto &[name, value] : culvo::flow_figures(argv[1], argv[2])) {
            if (name == "route_violations")
                std::printf("%s = %.0f\n", name.c_str(), value);
            else
                std::printf("%s = %.4g\n", name.c_str(), value);
        }
    } catch (const std::exception &error) {
        std::fprintf(stderr, "flow_figures: %s\n", error.what());
        return 1;
    }
    return 0;
}
