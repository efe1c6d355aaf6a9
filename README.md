# Culvo

Culvo is the host-side data-pin PHY slice of an HBM-style interface on SKY130 (sky130A, 1.8 V devices). One slice carries one bit at 2 Gb/s, double data rate on a forwarded 1 GHz strobe, between a 3 mm silicon-interposer trace and the core logic, at 1.8 V ±5 % from -40 to 125 °C. Every block of the data path is a transistor netlist on the kit's devices, hand-written except the VREF ladder, which `scripts/vref_gen.py` writes, and the whole slice carries PRBS7 through pads and channel in ngspice.

```
 write                                                                     memory end (bench)
 d[7:0] 250 MHz --> culvo_ser 8:1 --2 Gb/s--> culvo_drv --> culvo_pad ==== 3 mm coupled RLGC ==== 200 fF pad, sampler
          ck250_tx <--'   ^ ck1g (bench, 1 GHz)                                agg1 / DQ / agg2

 read                                                                      memory end (bench)
 q[7:0] <-- culvo_des 1:8 <-- 2x culvo_slicer <-- culvo_amp <-- culvo_pad ==== DQ ==== 200 fF pad <-- 40 ohm source
   ck250_rx <--'        clk, clkb ^          VREF ^ culvo_vref (64 steps)
                                  culvo_clk <-- culvo_dly <-- culvo_c2c <-- culvo_amp copy <-- pads <== RDQS_t/c
 culvo_bias (constant gm) --> both amplifiers
```

## Results

Figures from the whole transistor slice, schematic with estimated wire loads, at tt (1.80 V, 27 °C), run by `make lane`, with both aggressors switching:

| Figure | Value | Specification |
|---|---|---|
| PRBS7 write, errors in bits compared (167 simulated) | 0 in 136 | 0, at least 127 bits |
| PRBS7 read, errors in bits compared (167 simulated) | 0 in 136 | 0, at least 127 bits |
| Read eye at the data slicer input, height | 443 mV | 120 mV at ss |
| Read eye at the data slicer input, width at 0 V | 0.61 UI | 0.55 UI at ss |
| Sampling margin, early and late | 98 ps, 194 ps | |
| Energy per bit (write + read + strobe path) | 8.10 pJ | 48 pJ at tt |

Block figures from their own benches (`signoff sim signoff/culvo.toml BENCH --corner C`, schematic):

| Figure | Value | Specification |
|---|---|---|
| Channel loss at 1 GHz, coupling, pad (channel, tt) | 2.05 dB, 10.1 %, 203 fF | 2.0 dB, 10 %, 200 fF |
| Far-end crosstalk, quiet victim (xtalk, ff_cold and ff_hot) | 5.28 % | 12 % max |
| VREF range and steps (vref, tt) | 0.7956 to 1.0044 V, 64 | 0.80 to 1.00 V, 64 |
| Strobe delay range (dline, ff_cold / ff_hot) | 2.50 / 2.72 UI | 1 UI min |
| Amplifier gain, bandwidth, peaking (amp, ss_hot) | 14.1 dB, 1.91 GHz, 0.12 dB | 12 dB, 1.5 GHz, 1 dB |
| Amplifier gain, bandwidth, peaking (amp, ss_cold) | 12.6 dB, 2.29 GHz, 0.51 dB | 12 dB, 1.5 GHz, 1 dB |

A 136-bit run proves no low error rate. Nothing is drawn or extracted yet, and no figure comes from the model, which is not built.

Only the typical corner is closed so far. The lane uses fixed codes chosen by a recorded read sweep at tt (`lane/codes.txt`), not codes trained by the logic, which is not built yet. Every open row of the specification is listed in `signoff/pending` with its reason. The datasheet (`doc/datasheet.rst`) defines each figure.

## Set-up and use

The project needs the tools of this machine: ngspice 45, the SKY130 kit under `$PDK_ROOT`, g++ and make, and `signoff`, the sign-off command that judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | builds the lane runner and runs the whole transistor lane at tt (about 13 minutes: a write run and a read run of 11 to 12 CPU minutes each, in parallel) |
| `make check` | builds everything, runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make lane CORNER=ss_hot` | the lane at another corner (needs codes for it in `lane/codes.txt`) |
| `make sweep-codes` | the read sweep over the coarse delay taps that chose the fixed codes (about 20 minutes on 8 cores) |
| `make block-timing` | the deserialiser and serialiser timing benches at tt, ss_hot and ff_cold, recorded in `runs/` |
| `make bringup` | the lane on behavioural leaf blocks (`bringup/`), used only to bring up the benches (under a minute) |
| `make plots` | the two committed plots in `doc/plots/`, from the last `make lane` (needs `apt-get install gnuplot-nox`) |

`.ci/run` does the same as `make check` from a clean clone, after installing g++ and make from Debian if they are missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file; `culvo_ser.sp`, `culvo_des.sp` and `culvo_slice.sp` are parent netlists |
| `benches/` | ngspice decks for signoff, and the channel model `culvo_channel.sp` |
| `lane/` | the lane runner (C++), which writes the write and read decks, runs ngspice and measures |
| `meas/` | the measurement library (C++): waveform reader, bit compare, eye, margins, energy |
| `tests/` | unit tests of the measurement code and the channel's inverse-FFT check, with their inputs in `tests/cases/` |
| `signoff/` | `culvo.toml`, the locked `culvo.limits.toml` and the pending list |
| `doc/` | datasheet, design review, design notes |
| `scripts/` | generators and small helpers |
