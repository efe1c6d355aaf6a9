# Culvo

Culvo is the host-side data-pin PHY slice of an HBM-style interface on SKY130 (sky130A, 1.8 V devices). One slice carries one bit at 2 Gb/s, double data rate on a forwarded 1 GHz strobe, between a 3 mm silicon-interposer trace and the core logic, at 1.8 V ±5 % from -40 to 125 °C. Every block of the data path is a hand-written transistor netlist on the kit's devices, and the whole slice carries PRBS7 through pads and channel in ngspice.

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

RESULTS_TABLE

Only the typical corner is closed so far. The lane uses fixed codes chosen by a recorded read sweep at tt (`lane/codes.txt`), not codes trained by the logic, which is not built yet. Every open row of the specification is listed in `signoff/pending` with its reason. The datasheet (`doc/datasheet.rst`) defines each figure.

## Set-up and use

The project needs the tools of this machine: ngspice 45, the SKY130 kit under `$PDK_ROOT`, g++ and make, and `signoff`, the sign-off command that judges every figure against the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lane` | builds the lane runner and runs the whole transistor lane at tt (about 10 minutes, two ngspice runs in parallel) |
| `make check` | builds everything, runs the unit tests, then `signoff run` on every configuration in `signoff/` |
| `make lane CORNER=ss_hot` | the lane at another corner (needs codes for it in `lane/codes.txt`) |
| `make sweep-codes` | the read sweep over the coarse delay taps that chose the fixed codes (about 20 minutes on 8 cores) |
| `make block-timing` | the deserialiser and serialiser timing benches at tt, ss_hot and ff_cold, recorded in `runs/` |
| `make bringup` | the lane on behavioural blocks (`bringup/`), used only to bring up the benches |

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
