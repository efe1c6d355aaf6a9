# Culvo

Culvo is the host-side data-pin PHY slice of an HBM-style interface on SKY130 (sky130A, 1.8 V devices). One slice carries one bit at 2 Gb/s, double data rate on a forwarded 1 GHz strobe, between a 3 mm silicon-interposer trace and the core logic, at 1.8 V ±5 % from -40 to 125 °C. Every block of the data path is a hand-written transistor netlist on the kit's devices, and the whole slice carries PRBS7 through pads and channel in ngspice. The SystemVerilog logic in `rtl/` serves sixteen slices: offset calibration, eye training of the shared VREF and strobe delay, word alignment, PRBS7 and a register block.

```
 write                                                                     memory end (bench)
 d[7:0] 250 MHz --> culvo_ser 8:1 --2 Gb/s--> culvo_drv --> culvo_pad ==== 3 mm coupled RLGC ==== 200 fF pad, sampler
          ck250_tx <--'   ^ ck1g (bench, 1 GHz)                                agg1 / DQ / agg2

 read                                                                      memory end (bench)
 q[7:0] <-- culvo_des 1:8 <-- 2x culvo_slicer <-- culvo_amp <-- culvo_pad ==== DQ ==== 200 fF pad <-- 40 ohm source
   ck250_rx <--'        clk, clkb ^          VREF ^ culvo_vref (64 steps)
                                  culvo_clk <-- 2x culvo_dly <-- 2x culvo_c2c <-- culvo_amp copy <-- pads <== RDQS_t/c
 culvo_bias (constant gm) --> both amplifiers
```

## Results

The lane bench runs the whole transistor slice at all five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) with both aggressors switching, each driven by its own culvo_drv. The read amplifier is simulated from its drawn layout (merged extracted netlist) for both copies, and every other block from its schematic with estimated wire loads. At each corner the lane first trains the logic on the model and then runs on the codes that the logic found. Figures from the clean-clone CI of commit 981336f (`signoff run signoff/culvo.toml`, the machine's own ngspice); `doc/ci_rows.rst` lists every row at every corner of that run. signoff's tables call these values schematic, because only the amplifier of each bench has a layout, and `scripts/drawn_in_slice.sh` checks that every amp, offset, model and lane run held the extracted amplifier.

| Figure | Value | Specification |
|---|---|---|
| PRBS7 write, errors in bits compared (155 simulated), every corner | 0 in 128 | 0, at least 127 bits |
| PRBS7 read, errors in bits compared (158 simulated), every corner | 0 in 128 to 136 | 0, at least 127 bits |
| Read eye at the slicer threshold and decision instants, height (ss_hot / ss_cold) | 1113 / 586 mV | 120 mV at ss |
| Read eye at the slicer threshold, width (ss_hot / ss_cold) | 0.946 / 0.953 UI | 0.55 UI at ss |
| Model against transistors, eye height at the decisions and width, worst corner | 6.7 % (ff_cold), 3.0 % (ss_hot) | 20 % |
| Model against transistors, worse sampling margin (tt / ss_hot / ss_cold / ff_cold / ff_hot) | 2.1 / 19.2 / 10.8 / 3.0 / 15.6 ps | 25 ps |
| Energy per bit (write mode + read mode, all three supplies metered in both, tt) | 19.25 pJ (7.51 + 11.74) | 48 pJ at tt |

Block figures from their own benches in the same CI run:

| Figure | Value | Specification |
|---|---|---|
| Channel loss at 1 GHz, coupling, pad (channel, tt) | 2.05 dB, 10.1 %, 203 fF | 2.0 dB, 10 %, 200 fF |
| Far-end crosstalk, quiet victim, real drivers (xtalk, ff_cold / ff_hot) | 3.40 / 3.21 % | 12 % max |
| Write eye, driver of `ibis/culvo.ibs` against the transistors, height and width (ibis, worst of tt, ss_hot, ff_cold) | 0.07 %, 1.17 % | 20 % |
| VREF range and steps (vref, tt) | 0.7956 to 1.0044 V, 64 | 0.80 to 1.00 V, 64 |
| Strobe delay range (dline, ff_cold / ff_hot) | 2.52 / 2.75 UI | 1 UI min |
| Amplifier gain, bandwidth, peaking into two clocked slicers, extracted (amp, ss_hot) | 14.9 dB, 1.56 GHz, 0 dB | 12 dB, 1.5 GHz, 1 dB |
| Amplifier gain, bandwidth, peaking into two clocked slicers, extracted (amp, ss_cold) | 12.8 dB, 1.90 GHz, 0.23 dB | 12 dB, 1.5 GHz, 1 dB |
| Offset after trim, worse slicer, 30 samples, extracted amplifier (offset, tt) | 0.38 to 3.71 mV (untrimmed sigma 2.99 mV) | 12 mV max |
| Strobe duty error at the slicer clocks, RDQS pads to culvo_clk (duty, five corners / nine crossings) | 4.7 to 18.3 ps / -2.6 to 10.5 ps | 25 ps |
| Both slicers on the amplifier at about 5 mV (3.4 to 5.1 mV at the instants), wrong decisions (amp, five corners) | 0 of 11 a corner | 0 |
| Drawn amplifier alone on its extracted netlist, bandwidth (culvo_amp, ss_hot / ss_cold) | 1.56 / 1.90 GHz | 1.5 GHz min |
| Strobe copy's offset after the logic's calibration on the slice's `stb_level` pin, input-referred (model level run, five corners) | -1.49 to 0.81 mV | 12 mV max |
| Logic testbench: failures, cases, unknown outputs after reset (logic) | 0, 28 (1 listed miss), 0 | 0, at least 4, 0 |
| Training on the model, word clocks until 16 lanes pass (model, worst corner) | 6854 (ff_hot) | 40,000 max |
| Eye centre 0.12 V outside the VREF range flagged (model) | every corner | every corner |

A run of 128 bits proves no low error rate. The read amplifier is drawn (`layout/culvo_amp.tcl`, `doc/plots/culvo_amp_layout.png`, 10,809 um2, 1.08 pF of wiring) and signs off alone in `signoff/culvo_amp.toml` (SIGNOFF PASS). Its limit reference takes part of dV from a resistor ratio, so the crossed corners of `signoff/culvo_cross.toml` meet the bandwidth row everywhere, but the same change made the response peak by 1.82 dB at ss, 1.89 V, -40 °C with high resistors and capacitors, a crossed row that was met before. That, the gain at ff_cold_hrc, the tails and delay spread at the crossings, the amplifier's DCD in the amp bench, the delay line's fine range at three crossings, the nominal out-of-range flag, the lane's CPU and the flow stand in `signoff/pending` with their reasons. The model's decision delays now come from culvo_clk's own edges with culvo_des as their load and VREF from culvo_vref, so its sampling margins agree with the transistors' within 25 ps at every corner. Both sampling phases now come from rising edges of two matched converters and delay lines, which holds the strobe's duty error within 25 ps at every corner and crossing (duty bench) for 2.5 to 4.2 pJ/bit more. The amp bench shows both slicers deciding right with the amplifier's output held about 5 mV either side of zero at every corner. The datasheet (`doc/datasheet.rst`) defines each figure.

The logic goes through the stock OpenROAD flow on sky130hd (`make flow`, recorded in `runs/flow.txt`, outside CI) at the kit's slow view (ss, 1.60 V, 100 °C) and fast view (ff, 1.95 V, -40 °C) with a 5 % derate. Yosys maps it to 17,004 cells (185,195 um2), about twice the plan's 8,000. The register read now decodes the address flops, so read data follows reg_addr by two word clocks, and the flow places with timing and repairs again on the global routes. The run of commit 73e9b90 routes with 0 violations and meets setup (0.04 and 1.16 ns) and hold (0.60 and 0.08 ns) at both views, where the run of commit 728e2b0 missed setup at the slow view by 0.50 ns. It took 2,498 CPU s against that run's 9,639 and the plan's 900, 18 minutes on three threads of a busy machine, so the flow is still not a bench of CI and its rows stand in `signoff/pending`. Detailed routing is three quarters of it. The flow now spreads the cells wider and allows one antenna repair after routing instead of five, and two nets stay over their antenna ratio (design notes).

The clean-clone CI of commit 981336f (the strobe level pin and the model's level run) passed in 2,119 s and printed 11,308 CPU s, against the aim of 10,000. Its lane cost 682 to 732 CPU s of decks a corner and 1,217 at ff_cold, where the read half's energy deck in write mode took 459 s in ngspice's transient operating point, and 423 to 667 of model a corner, against the plan's 600 in all. Most of the model is the strobe run (272 to 309 CPU s), which holds two converters, two delay lines and culvo_des, and the strobe level run (55 to 179). So the aim of 10,000 CPU s is not met (`lane_cpu` and `bench_cpu` in `signoff/pending`). `make check` runs as many benches at once as there are cores.

## Set-up and use

The project needs the tools of this machine: ngspice 45, the SKY130 kit under `$PDK_ROOT`, g++ and make, Icarus Verilog, Verilator, Yosys, Magic and the KLayout Python module, the stock OpenROAD flow in `$FLOW_HOME`, and `signoff`, the sign-off command that judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | builds the lane runner and runs the whole transistor lane at tt: the model's block runs and training, then a write run, a read run, two short energy runs and two decision-delay runs on the trained codes (about 30 minutes on a busy machine) |
| `make check` | builds everything, runs the unit tests, then `signoff run` on every configuration in `signoff/` and checks that the slice's runs held the extracted amplifier |
| `make lane CORNER=ss_cold` | the lane at another corner |
| `make sweep-codes` | a read sweep over the coarse delay taps on the fixed codes of `lane/codes.txt`, as the first lane was brought up (about 20 minutes on 8 cores) |
| `make block-timing` | the deserialiser and serialiser timing benches at all five corners, recorded in `runs/` |
| `make flow` | runs the logic through the stock OpenROAD flow (`$FLOW_HOME`) on sky130hd into `build/flow` with three threads, at the kit's slow and fast Liberty corners with a 5 % derate, and prints its slack, derate, route violations and CPU seconds (about 2,500 CPU s; the record is `runs/flow.txt`) |
| `make crossed` | every bench of `signoff/culvo_cross.toml` at all nine crossed corners, by hand, into `build/crossed_corners.txt` (CI judges that configuration's rows at their own corners; the record is `runs/crossed_corners.txt`) |
| `make bringup` | the lane decks on behavioural leaf blocks (`bringup/`) and 4 words, a quick check of the benches |
| `make ibis` | writes `ibis/culvo.ibs`, the IBIS 5.0 file of the DQ pin (I/O at slew code 2) and the RDQS pins (inputs), from ngspice sweeps and edges at tt, ss_hot and ff_cold in about 45 CPU s; `make all` writes the same file into `build/ibis/`, and signoff's rebuilt check holds the two equal |
| `make layout` | draws the read amplifier with Magic into `build/layout/culvo_amp.gds`, fails on any error of Magic's own DRC, and extracts it into `build/layout/culvo_amp.spice` with its fingers merged (part of `make all`) |
| `make layout-png` | the committed `doc/plots/culvo_amp_layout.png` from that GDS, drawn by KLayout |
| `make plots CORNER=ss_cold` | the committed plots in `doc/plots/`: channel loss from a fresh AC run, and the read eye, training trace and margin scan from the last `make lane` at that corner (needs `apt-get install gnuplot-nox`) |
| `make ci-rows COMMIT=abc1234` | after `make check` on that commit, writes `doc/ci_rows.rst`, the datasheet's table of every specification row at every corner, from `build/signoff/culvo/spec/values.csv` |

`.ci/run` does the same as `make check` from a clean clone, after installing g++ and make from Debian if they are missing and pyibis-ami from PyPI into `build/venv`, whose IBIS parser reads `ibis/culvo.ibs` in the tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file; `culvo_ser.sp`, `culvo_des.sp` and the `culvo_slice*.sp` files are parent netlists, and `culvo_amp_in.sp` and `culvo_drv_off.sp` are the other direction's loads on the pad for the lane decks |
| `benches/` | ngspice decks for signoff, and the channel model `culvo_channel.sp` |
| `lane/` | the lane runner (C++), which writes the write and read decks, runs ngspice and measures |
| `meas/` | the measurement library (C++): waveform reader, bit compare, eye, margins, energy, and the benches' post programs (`amp_post`, `bench_post`) |
| `rtl/` | the SystemVerilog logic for sixteen slices |
| `ibis/` | the IBIS writer (C++) with the committed `culvo.ibs`, and the bench that drives the channel from that file |
| `flow/` | the logic's flow set-up for the stock OpenROAD flow (design configuration, SDC, pin edges and corner report hooks) and the C++ reader of its reports |
| `model/` | the bit-by-bit C++ model around the Verilated logic, with its block runs |
| `tests/` | unit tests of the measurement code, the model and the channel's inverse-FFT check, with their inputs in `tests/cases/`; the logic testbench in `tests/logic/`; planted faults in `tests/faults/` |
| `signoff/` | `culvo.toml`, the locked `culvo.limits.toml` and `culvo_amp.limits.toml`, `culvo_cross.toml` with the crossed corners and their rows, and the pending list |
| `doc/` | datasheet, design review, design notes |
| `mk/` | the Makefile's parts (logic, model, benches' post programs) |
| `scripts/` | small helpers |
