// Slicer decision delay on a replayed clock edge
#include "decision_deck.h"

#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>

namespace culvo {

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

}  // namespace

std::string decision_delay_deck(const DecisionDeckSetup &setup, const Trace &clock, double crossing,
                                double common_mode, int polarity, const std::string &result_file) {
    if (polarity != 1 && polarity != -1)
        throw std::runtime_error("decision_delay_deck: polarity must be 1 or -1");
    constexpr double kReplayed = 1e-9;
    constexpr double kBefore = 450e-12, kAfter = 450e-12;
    constexpr double kStep = 0.1;
    std::ostringstream deck;
    deck << "* culvo slicer decision delay on a replayed clock edge\n";
    deck << ".include " << setup.header << "\n";
    deck << ".include " << setup.netlist << "\n";
    for (const auto &file : setup.extra_includes) deck << ".include " << file << "\n";
    deck << ".param tstep=0\n";
    deck << "vsup vdd 0 " << number(setup.vdd) << "\n";

    // The clock is replayed with its crossing moved to 1 ns, so it carries the real buffer's
    // edge and load.
    deck << "\n* one rising edge of the slicer's clock, recorded in another run\n";
    deck << "vclk clk 0 pwl(0 " << number(sample(clock, crossing - kBefore));
    int column = 0;
    for (std::size_t i = 0; i < clock.time.size(); ++i) {
        const double t = clock.time[i] - crossing;
        if (t <= -kBefore || t >= kAfter) continue;
        deck << " " << number(kReplayed + t) << " " << number(clock.value[i]);
        if (++column % 6 == 0) deck << "\n+";
    }
    deck << " " << number(kReplayed + kAfter) << " " << number(sample(clock, crossing + kAfter)) << ")\n";

    deck << "\n* 100 mV differential step with 20 ps edges about the amplifier's output level, through its 1 kohm\n";
    // a slicer that decides backwards gets the step the other way, so that it still takes it
    const double low = common_mode - polarity * kStep / 4, high = common_mode + polarity * kStep / 4;
    deck << "vp p_src 0 pwl(0 " << number(low) << " {1n+tstep-10p} " << number(low) << " {1n+tstep+10p} "
         << number(high) << ")\n";
    deck << "vn n_src 0 pwl(0 " << number(high) << " {1n+tstep-10p} " << number(high) << " {1n+tstep+10p} "
         << number(low) << ")\n";
    deck << "rp p_src inp 1k\nrn n_src inn 1k\n";
    deck << "cw_inp inp 0 10f\ncw_inn inn 0 10f\n";
    deck << "xs inp inn clk q qb vdd 0 culvo_slicer\n";
    deck << "cq q 0 5f\ncqb qb 0 5f\n";

    // Bisection on the step time: a step before the decision is taken (outn falls), one after it
    // is not. The decision is read from the side of the StrongARM that fell, because with a step
    // near the decision instant the output latch can still be moving when the clock falls. At
    // ss_hot it had not flipped from its start-up state by then.
    deck << "\n.control\nset num_threads=1\noption method=gear maxord=2\n";
    deck << "let early = -150p\nlet late = 200p\nlet k = 0\n";
    deck << "while k < 12\n";
    deck << "  let middle = (early + late) / 2\n";
    deck << "  alterparam tstep = $&middle\n  reset\n";
    deck << "  tran 1p " << number(kReplayed + kAfter) << "\n";
    deck << "  meas tran lowest_p min v(xs.outp) from=" << number(kReplayed) << " to=" << number(kReplayed + kAfter)
         << "\n";
    deck << "  meas tran lowest_n min v(xs.outn) from=" << number(kReplayed) << " to=" << number(kReplayed + kAfter)
         << "\n";
    deck << "  if lowest_n < lowest_p\n    let early = middle\n  else\n"
         << "    let late = middle\n  end\n";
    deck << "  let k = k + 1\nend\n";
    deck << "let delay = (early + late) / 2\n";
    deck << "echo \"decision_delay = $&delay\" > " << result_file << "\n";
    deck << "quit\n.endc\n.end\n";
    return deck.str();
}

double read_decision_delay(const std::string &result_file) {
    std::map<std::string, double> values = read_name_values(result_file);
    auto found = values.find("decision_delay");
    if (found == values.end()) throw std::runtime_error(result_file + ": no decision_delay");

    // a result at either end of the bisection's span means the decision lies outside it
    if (found->second < -149e-12 || found->second > 199e-12)
        throw std::runtime_error(result_file + ": decision delay at the end of the sweep");
    return found->second;
}

}  // namespace culvo
