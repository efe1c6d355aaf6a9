// Training of the Verilated culvo_phy against the analog model, bit by bit
#include "training.h"

#include <cstdint>
#include <memory>
#include <queue>
#include <stdexcept>

#include "../meas/culvo_meas.h"
#include "Vculvo_phy.h"
#include "verilated.h"

namespace culvo {

namespace {

constexpr int kLanes = 16;
constexpr double kHalfTx = 2e-9;           // ck250_tx half period; clk_word is ck250_tx / 2
constexpr double kMemoryPhase = 0.37e-9;   // memory clock against the core clock, fixed
constexpr uint16_t kKnownWord = 0x0B3D;
constexpr int kResetWords = 4;
constexpr int kStartWord = 8;
constexpr uint8_t kControl = 0x00;
constexpr uint8_t kStatus = 0x04;
constexpr uint8_t kFailLanes = 0x18;
constexpr uint32_t kStart = 0x9;  // CTRL.start, keeping slew code 2 in bits 3:2

// the memory takes a new pattern at a word boundary at least this far ahead
constexpr double kPatternLatency = 8e-9;

struct ClockEvent {
    double time;       // slicer clock crossing
    double decision;   // slicer decision instant
    bool clk;          // clk (rising slicer) or clkb (falling slicer)
    bool operator>(const ClockEvent &other) const { return time > other.time; }
};

void set_bit(uint32_t *words, int index, int value) {
    uint32_t mask = 1u << (index % 32);
    if (value)
        words[index / 32] |= mask;
    else
        words[index / 32] &= ~mask;
}

int get_field(const uint32_t *words, int index, int width) {
    int value = 0;
    for (int b = 0; b < width; ++b)
        value |= ((words[(index + b) / 32] >> ((index + b) % 32)) & 1u) << b;
    return value;
}

// memory end: the pattern that the logic asked for, switched at word boundaries
class Memory {
public:
    Memory() : prbs_(prbs7(127)) {}

    void request(int pattern, double now) {
        if (pattern == requested_)
            return;
        requested_ = pattern;
        long n = static_cast<long>((now + kPatternLatency - kMemoryPhase) / kBitTime) + 1;
        n = (n + 15) / 16 * 16;
        switches_.push_back({n, pattern});
    }

    int bit(int lane, long n) const {
        int pattern = 0;
        for (const auto &[from, value] : switches_)
            if (n >= from)
                pattern = value;
        if (pattern == 1)
            return prbs_[((n - 8 * lane) % 127 + 127) % 127];
        if (pattern == 2)
            return (kKnownWord >> (n % 16)) & 1;
        return 0;
    }

    const std::vector<int> &prbs() const { return prbs_; }

private:
    std::vector<int> prbs_;
    int requested_ = 0;
    std::vector<std::pair<long, int>> switches_;
};

}  // namespace

TrainResult train(const BlockFigures &f, const TrainSetup &setup) {
    if (static_cast<int>(setup.spread.size()) != kLanes)
        throw std::runtime_error("train: one spread a lane");
    auto context = std::make_unique<VerilatedContext>();
    auto top = std::make_unique<Vculvo_phy>(context.get());
    Memory memory;
    DataPath path(f, setup.spread, setup.impairments, kMemoryPhase,
                  [&](int lane, long n) { return memory.bit(lane, n); });

    TrainResult result;
    std::priority_queue<ClockEvent, std::vector<ClockEvent>, std::greater<ClockEvent>> pending;

    // slice state: slicer outputs, deserialiser shift registers and divider, clock gate flops
    std::vector<int> rise_q(kLanes, 0), fall_q(kLanes, 0);
    std::vector<int> even(kLanes * 4, 0), odd(kLanes * 4, 0);
    int divider = 0;
    int en_sync = 0, en_true = 0, en_comp = 0;
    int vref = -1;
    int clock_code = -1;
    std::vector<int> trims(kLanes, -1);

    long half = 0;      // core half periods of ck250_tx done
    long strobe = 0;    // RDQS edges at the memory done
    long word = 0;      // clk_word rising edges
    long start_word = -1;
    long done_word = -1;
    long checked = 0;
    bool check_prbs = false;
    uint8_t read_address = kControl;
    bool grid_started = false;
    std::vector<std::vector<int>> received(kLanes);

    top->rst_n = 0;
    top->clk_word = 0;
    top->ck250_tx = 0;
    top->ck250_rx = 0;
    top->reg_write = 0;
    top->stb_level = 0;
    top->eval();

    auto update_codes = [&]() {
        bool changed = top->vref_code != vref;
        for (int k = 0; k < kLanes; ++k) {
            int t = get_field(&top->trim[0], 7 * k, 7);
            changed |= t != trims[k];
            trims[k] = t;
        }
        vref = top->vref_code;
        if (changed)
            path.set_codes(vref, trims, setup.memory_offset);
        top->stb_level = top->cal_stb ? strobe_copy_level(f, top->strobe_trim, top->stb_level) : 0;
    };

    auto slicer_clock = [&](const ClockEvent &event) {
        const bool open = event.clk ? en_true : en_comp;
        if (event.clk) {
            if (open) {
                for (int k = 0; k < kLanes; ++k) {
                    int *e = &even[4 * k], *o = &odd[4 * k];
                    e[3] = e[2], e[2] = e[1], e[1] = e[0], e[0] = rise_q[k];
                    o[3] = o[2], o[2] = o[1], o[1] = o[0], o[0] = fall_q[k];
                }
                for (int k = 0; k < kLanes; ++k)
                    rise_q[k] = top->cal ? path.decide_calibration(k, true, trims[k])
                                         : path.decide(k, true, event.decision);
            }
            en_comp = top->des_rst_n ? en_sync : 0;
            return;
        }
        if (open) {
            for (int k = 0; k < kLanes; ++k)
                fall_q[k] = top->cal ? path.decide_calibration(k, false, trims[k])
                                     : path.decide(k, false, event.decision);
            if (top->des_rst_n) {
                ++divider;
                if (divider % 4 == 1) {
                    for (int k = 0; k < kLanes; ++k) {
                        const int *e = &even[4 * k], *o = &odd[4 * k];
                        const int q[8] = {e[3], o[3], e[2], o[2], e[1], o[1], e[0], o[0]};
                        for (int b = 0; b < 8; ++b)
                            set_bit(&top->des_q[0], 8 * k + b, q[b]);
                    }
                    top->ck250_rx = 1;
                    update_codes();
                    top->eval();
                } else if (divider % 4 == 3) {
                    top->ck250_rx = 0;
                    update_codes();
                    top->eval();
                }
            }
        }
        int previous_sync = en_sync;
        en_sync = top->des_rst_n ? top->strobe_en : 0;
        en_true = top->des_rst_n ? previous_sync : 0;
    };

    auto strobe_edge = [&](double t) {
        bool rising = strobe % 2 == 0;
        ++strobe;
        // RDQS is parked during strobe calibration, so no edge reaches the slicers
        if (top->cal_stb)
            return;
        int code = top->dly_coarse * 8 + top->dly_fine;
        if (code != clock_code) {
            clock_code = code;
            path.set_clock(kMemoryPhase + f.strobe_pad_rise + f.decision_rise[code] - f.decision_delay_rise);
        }
        bool to_clk = rising != static_cast<bool>(top->dly_swap);
        double decision = t + (rising ? f.strobe_pad_rise : f.strobe_pad_fall) +
                          (rising ? f.decision_rise[code] : f.decision_fall[code]);
        double crossing = decision - (rising ? f.decision_delay_rise : f.decision_delay_fall);
        pending.push({crossing, decision, to_clk});
    };

    auto core_edge = [&]() {
        ++half;
        const bool tx = half % 2 == 0;
        const bool word_edge = half % 4 == 0;
        const bool word_level = half % 4 == 0 || half % 4 == 1;
        const double now = half * kHalfTx;

        if (word_edge) {
            // outputs of the cycle that ends here
            if (top->train_done && done_word < 0)
                done_word = word;
            if (top->train_fail && done_word < 0)
                done_word = word;
            if (check_prbs && top->rx_valid && checked < setup.check_words) {
                for (int k = 0; k < kLanes; ++k)
                    for (int b = 0; b < 16; ++b)
                        received[k].push_back(get_field(&top->rx_word[0], 16 * k + b, 1));
                ++checked;
            }
            ++word;
            top->rst_n = word > kResetWords;
            top->reg_write = word == kStartWord;
            top->reg_addr = read_address;
            top->reg_wdata = kStart;
            if (word == kStartWord)
                start_word = word;

            // search trace
            if (start_word >= 0 && done_word < 0) {
                TracePoint point{word - start_word, top->vref_code, top->dly_coarse * 8 + top->dly_fine,
                                 top->dly_swap};
                const TracePoint *last = result.trace.empty() ? nullptr : &result.trace.back();
                if (!last || last->vref != point.vref || last->delay != point.delay || last->swap != point.swap)
                    result.trace.push_back(point);
            }
            memory.request(check_prbs ? 1 : top->mem_pattern, now);
        }
        top->ck250_tx = tx;
        top->clk_word = word_level;
        update_codes();
        top->eval();
    };

    auto step = [&]() {
        double t_core = (half + 1) * kHalfTx;
        double t_strobe = kMemoryPhase + strobe * kBitTime;
        double t_clock = pending.empty() ? 1e9 : pending.top().time;
        if (t_clock <= t_core && t_clock <= t_strobe) {
            ClockEvent event = pending.top();
            pending.pop();
            slicer_clock(event);
        } else if (t_strobe <= t_core) {
            strobe_edge(t_strobe);
        } else {
            core_edge();
        }
    };

    const long limit = kStartWord + setup.word_limit;
    while (word < limit) {
        step();

        // The flag is set when the grid of VREF codes 0, 9 ... 63 ends, and the single codes that
        // follow are never multiples of 9, so the first of them shows the flag final.
        if (setup.stop_after_grid && start_word >= 0 && done_word < 0) {
            grid_started |= top->vref_code == 0;
            if (grid_started && top->vref_code % 9 != 0) {
                result.out_of_range = top->vref_out_of_range;
                top->final();
                return result;
            }
        }

        if (done_word >= 0 && !check_prbs) {
            result.done = top->train_done;
            result.failed = top->train_fail;
            result.fail_code = top->fail_code;
            result.out_of_range = top->vref_out_of_range;
            result.word_clocks = done_word - start_word;
            result.vref = top->vref_code;
            result.coarse = top->dly_coarse;
            result.fine = top->dly_fine;
            result.swap = top->dly_swap;
            result.strobe_trim = top->strobe_trim;
            result.slew = top->slew;
            result.trims = trims;
            if (!result.done)
                break;
            check_prbs = true;
        }
        if (check_prbs && checked >= setup.check_words)
            break;
    }

    // Result registers over the bus once training has ended. Read data leaves a flop a clock after
    // the address, and the address is taken at a word edge, so each read waits three words.
    if (done_word >= 0 && !setup.stop_after_grid) {
        auto read_register = [&](uint8_t address) {
            read_address = address;
            const long until = word + 3;
            while (word < until)
                step();
            return static_cast<uint32_t>(top->reg_rdata);
        };
        result.status = read_register(kStatus);
        result.fail_lanes = read_register(kFailLanes);
        result.registers_read = true;
    }
    top->final();

    // PRBS7 after training, lane by lane, self-aligned
    for (int k = 0; k < kLanes; ++k) {
        long errors = 0, bits = 0;
        // the first words after the pattern switch still carry the training pattern
        std::vector<int> tail;
        if (received[k].size() > 32 * 16)
            tail.assign(received[k].begin() + 16 * 16, received[k].end());
        if (!tail.empty()) {
            BitCompare compare = compare_prbs(memory.prbs(), tail);
            errors = compare.errors;
            bits = compare.bits;
        }
        result.lane_errors.push_back(errors);
        result.lane_bits.push_back(bits);
        if (bits > 0 && errors == 0 && result.done)
            ++result.passing_lanes;
    }
    return result;
}

}  // namespace culvo
