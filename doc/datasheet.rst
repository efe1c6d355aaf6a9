Culvo data-pin slice
====================

Culvo is the host side of one HBM-style data pin on SKY130. It serialises an
8-bit word at 250 MHz to 2 Gb/s on write, and on read it amplifies the pin
against VREF, slices it on both edges of the forwarded 1 GHz strobe and
deserialises it back to 8 bits at 250 MHz. The logic (``rtl/``) serves
sixteen slices and makes 16 bits at 125 MHz from two such words. Every block of the data and strobe path
is a transistor netlist on the kit's 1.8 V devices.

Every figure below says where it comes from. *Schematic* means a simulation
of the hand-written netlists with estimated wire loads. *Extracted* means
the drawn read amplifier's netlist from its layout, with its wiring
capacitance. Only the amplifier is drawn, and every slice bench (amp,
offset, model, lane) simulates its extracted netlist for both copies. signoff
labels those values schematic, because the other blocks of each bench have no
layout. *Model* means the bit-by-bit C++ model around the Verilated
logic, whose block figures come from ngspice runs at the same corner.

Block diagram
-------------

One slice, with the supply domain of each group on the right. The logic drives
d0 to d7 and the static codes, and reads q0 to q7 on ck250_rx.

.. code-block:: text

   d0..d7, ck1g --> culvo_ser (8:1) --> culvo_drv --+                        vdd_tx
                                                     |
                                         DQ <--> culvo_pad
                                                     |
   VREF code --> culvo_vref --> inn   culvo_amp   inp <--+                    vdd_rx
                                          |
                           +--------------+--------------+
                           v                             v
                   culvo_slicer (clk)            culvo_slicer (clkb)
                           |                             |
                           +-----> culvo_des (1:8) <-----+ --> q0..q7, ck250_rx

   RDQS_t, RDQS_c --> culvo_pad x2 --> culvo_amp (strobe copy)              vdd_stb
     +-> culvo_c2c (inp, inn) --> culvo_dly (coarse, fine) --> in_t --+
     |        +--> level (cal = cal_stb) --> stb_level                |
     +-> culvo_c2c (inn, inp) --> culvo_dly (coarse, fine) --> in_c --+--> culvo_clk (en, swap) --> clk, clkb

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.71 to 1.89 V (1.8 V ±5 %)
   * - Junction temperature
     - -40 to 125 °C
   * - Data rate
     - 2 Gb/s DDR (UI = 500 ps) on a 1 GHz strobe
   * - Channel
     - 3 mm interposer trace between two aggressors, 2.05 dB at 1 GHz
       (channel bench at tt), 200 fF of pad and ESD at each end (bench
       model)
   * - Memory end (bench)
     - 40 ohm Thevenin source with 60 ps edges on read, 200 fF pad and a
       sampler at VDD/2 on write

Corners: tt (1.80 V, 27 °C), ss_hot (1.71 V, 125 °C), ss_cold (1.71 V,
-40 °C), ff_cold (1.89 V, -40 °C) and ff_hot (1.89 V, 125 °C), with the kit's
resistor and capacitor corners high at ss and low at ff.

Pins of the slice
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - dq_pad
     - inout
     - data pin
   * - rdqs_t_pad, rdqs_c_pad
     - in
     - forwarded read strobe, edge-aligned with DQ
   * - d0 to d7
     - in
     - write word from the logic, d0 sent first, launched on ck250_tx and
       captured one full cycle later
   * - ck1g, rst_n_tx
     - in
     - 1 GHz write clock and serialiser reset
   * - ck250_tx
     - out
     - 250 MHz write word clock
   * - q0 to q7
     - out
     - read word, q0 the oldest bit, changing just after ck250_rx rises
   * - ck250_rx, rst_n_rx
     - out, in
     - 250 MHz read word clock and deserialiser reset
   * - stb_level
     - out
     - strobe copy's calibration level: high while cal_stb is high and the
       strobe amplifier's output is positive, low whenever cal_stb is low
   * - slew0, slew1, oe
     - in
     - driver slew code (default 2) and output enable
   * - vref0 to vref5
     - in
     - VREF code, 0.442 to 0.558 of VDD in 64 steps
   * - trim0 to trim6, strim0 to strim6
     - in
     - offset trim of the data and strobe amplifiers, 64 is the middle
   * - cal, cal_stb
     - in
     - tie each amplifier's inputs to VREF for offset calibration
   * - coarse0 to coarse3, fine0 to fine2
     - in
     - strobe delay, 16 taps and 8 fine steps within a tap
   * - swap, en
     - in
     - exchange clk and clkb (one UI), and the glitch-free strobe gate
   * - vdd_tx, vdd_rx, vdd_stb, vss
     - supply
     - write path, read path (data amplifier, bias, VREF, slicers,
       deserialiser) and strobe path (strobe amplifier, converter, delay
       line, clock block)

Blocks
------

Each block is one subcircuit in ``circuits/``. The ports follow the plan,
with the changes noted below.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Notes
   * - culvo_pad
     - pad core vdd vss
     - ESD diodes to both rails, pad metal estimate, 6 ohm poly link
   * - culvo_drv
     - din slew0 slew1 oe pad vdd vss
     - four push-pull segments, staggered turn-on by slew code
   * - culvo_dff
     - d clk rst_n q qb vdd vss
     - transmission-gate master-slave flop, reset low
   * - culvo_mux2
     - a b sel y vdd vss
     - y = a while sel = 1
   * - culvo_ser (parent)
     - d0..d7 ck1g rst_n dout ck250_tx vdd vss
     - captures a word one full ck250_tx cycle after launch
   * - culvo_bias
     - ibias1 ibias2 vdd vss
     - constant-gm reference with start-up, about 20 uA an output at tt
   * - culvo_amp
     - inp inn vcal outp outn ibias trim0..trim6 cal vdd vss
     - ``vcal`` is new: with cal asserted both stage-1 gates are tied to it
       (VREF in the slice), so the strobe copy also calibrates on a quiet
       input. The input gates stop a high DQ near VREF + dV, where dV is
       R1 times a VDD divider tap forced across R2 plus a current from the
       bias (0.161 V at tt, 0.185 V at ss_hot and 0.146 V at ss_cold_hv,
       amp bench operating point)
   * - culvo_vref
     - code0..code5 vref vdd vss
     - 64 identical res_high_po units in a local unit subcircuit, two-level
       LVT tap select, 2.9 kohm end to end so it drives sixteen slices
   * - culvo_slicer
     - inp inn clk q qb vdd vss
     - StrongARM with NAND set-reset latch, evaluates on clk rising
   * - culvo_des (parent)
     - d_r d_f clk clkb rst_n q0..q7 ck250_rx vdd vss
     - /4 divider on clkb, word clock buffered inside
   * - culvo_c2c
     - inp inn out cal level vdd vss
     - LVT NMOS pair with mirrored outputs and a weak latch, two per slice
       on swapped inputs so that only rising outputs time the slicers.
       ``cal`` and ``level`` are new: level is the converter's static
       output gated by cal, taken from the latch's matching inverter so
       that out keeps its load. In the slice only the true converter's
       level is used, and the other's gate is held off as a matching load
   * - culvo_dly
     - in coarse0..coarse3 fine0..fine2 out vdd vss
     - spans at least 2 UI at the fast corners rather than one, so that the
       eye search can stay in one swap state
   * - culvo_clk
     - in_t in_c en swap rst_n clk clkb vdd vss
     - glitch-free gate retimed on the delayed strobe, swap, clk from the
       rising edges of in_t and clkb from those of in_c

Energy per bit
--------------

The lane meters all three supplies of the slice (vdd_tx, vdd_rx and vdd_stb)
in each direction, over a whole number of bits after the settling words. In
write mode the serialiser, driver and DQ pad are metered in the write run,
and the read half in a short run of its own with the strobe gated while
write data moves the pad. In read mode the read half is metered in the read
run, and the write half in a short run with its clock running, the logic's
outputs low and the driver off. Every block is therefore counted once in
each mode. ``energy_write_pj_per_bit`` and ``energy_read_pj_per_bit`` are the
slice's whole energy per bit in each mode, and ``energy_pj_per_bit`` is
their sum. A pin carries one direction at a time, so the sum bounds the
energy per bit of any mix of reads and writes. The write figure includes the
charge into the channel and the memory-end pad, and the shared VREF ladder
is counted whole in this one slice. At tt (lane bench in CI of commit
02d3f21) the write mode takes 2.63, 2.38 and 2.13 pJ/bit from vdd_tx,
vdd_rx and vdd_stb, and the read mode 0.59, 2.93 and 5.30 pJ/bit. The
second strobe converter and delay line raise vdd_stb to 2.50 pJ/bit in
write mode and 8.17 pJ/bit in read mode, and the sum from 15.78 to
19.26 pJ/bit (``signoff sim`` of the lane at tt on commit 68ad0ec, against
the same run on commit 399aa94).

Lane results
------------

The lane bench runs at every corner in CI (``make lane CORNER=C`` runs one
corner by hand). It first makes the model's block runs at its corner and
trains the logic on the model, then runs the write and read decks of the
transistor slice on the codes that the logic found for lane 7, the lane
that the slice stands for (it carries no drawn offset or skew). Both
aggressors switch, driven by their own culvo_drv. Each direction compares
128 to 136 bits (write 128 of 155 simulated, read 128 to 136 of 158), so a run shows these bits
error-free and proves no error rate. The waveforms are the deterministic
transient of the schematic with estimated wire loads. ngspice adds no
device noise, and the sources have no jitter. The read comparison starts
three words after the strobe enable, as the logic's own check does.

The read eye is judged at the slicer's threshold (0 V differential) at the
instants the slicers decide. Each instant is the slicer's clock crossing on
that edge plus the slicer's decision delay, which the lane measures with a
DQ-edge sweep on a replay of one of its own clock edges (see the table).
The height is twice the smaller distance of the worst one and the worst zero from 0 V over all
decisions of each slicer, for the worse slicer. The margins are the worst
edge's distance to the eye's edges, for the worse slicer.

On write the memory end is a 200 fF pad with a bench sampler at VDD/2. The
sampler is placed at the centre of the eye measured from the same far-end
waveform (``write_sampler_phase_ps`` after the mean crossing), so the write
errors show whether that eye is open, not whether a memory's own strobe
would find it.

.. list-table::
   :header-rows: 1

   * - Figure (lane bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
     - Source
   * - Trained VREF code / delay code (coarse x 8 + fine)
     - 31 / 36
     - 31 / 32
     - 31 / 33
     - 31 / 29
     - 31 / 62
     - 
     - model
   * - PRBS7 write errors / bits compared
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0 / 128
     - 0, at least 127
     - schematic
   * - PRBS7 read errors / bits compared
     - 0 / 136
     - 0 / 128
     - 0 / 128
     - 0 / 136
     - 0 / 136
     - 0, at least 127
     - schematic
   * - Bits simulated, write / read
     - 155 / 158
     - 155 / 158
     - 155 / 158
     - 155 / 158
     - 155 / 158
     - 
     - schematic
   * - Read eye height at the slicer threshold and decision instants (mV)
     - 840
     - 1113
     - 586
     - 678
     - 1265
     - 120 min at ss
     - schematic
   * - Read eye width at the slicer threshold (UI)
     - 0.957
     - 0.946
     - 0.953
     - 0.964
     - 0.951
     - 0.55 min at ss
     - schematic
   * - Read eye height at its best phase (mV)
     - 910
     - 1119
     - 599
     - 755
     - 1342
     - 
     - schematic
   * - Model against transistors, height at the decisions / width (%)
     - 1.3 / 1.1
     - 2.9 / 3.0
     - 0.4 / 0.0
     - 6.7 / 1.3
     - 0.1 / 2.7
     - 20 max
     - model and schematic
   * - Model against transistors, worse sampling margin (ps)
     - 2.1
     - 19.2
     - 10.8
     - 3.0
     - 15.6
     - 25 max
     - model and schematic
   * - Sampling margin, early / late (ps)
     - 223 / 242
     - 219 / 238
     - 194 / 262
     - 227 / 246
     - 247 / 220
     - 
     - schematic
   * - Slicer decision delay, rising / falling slicer (ps)
     - 43 / 44
     - 96 / 91
     - 83 / 83
     - 16 / 16
     - 29 / 30
     - 
     - schematic
   * - DQ pad to slicer input, rising / falling DQ (ps)
     - 167.1 / 163.6
     - 207.3 / 203.1
     - 184.8 / 185.0
     - 132.8 / 136.5
     - 154.0 / 145.2
     - 
     - schematic
   * - Energy per bit, write mode + read mode (pJ)
     - 19.25
     - 17.81
     - 14.77
     - 20.82
     - 26.25
     - 48 max at tt
     - schematic
   * - CPU seconds: model, read deck, write deck
     - 460, 526, 143
     - 423, 506, 137
     - 459, 508, 139
     - 667, 597, 146
     - 440, 547, 146
     - 
     - 

Source: the lane bench in ``signoff run signoff/culvo.toml`` (clean-clone
CI of commit 981336f), on the extracted
amplifier and the schematic of every other block. Tables further below that
name an earlier CI were made before the strobe path's converter pair and
the model's present block runs.
The model's eye height is compared with the transistor eye's height at the
decision instants, where each takes its own.

The read eye at ss_cold, with each slicer's decision instants marked, the
eye search of the logic on the model at the same corner and the model's
bathtub around the trained delay code are below, all from one ``make lane
CORNER=ss_cold`` and ``make plots CORNER=ss_cold``. The bathtub's points
are the model's margin scan: every delay code at the trained VREF and trims
on lane 7 with 3 ps rms jitter and 2 mV rms noise, 508 bits a code, split by
the slicer that decided. A code with no error has no point, so the scan
reaches down to about 4e-3 only. The curves are dual-Dirac estimates built
on each slicer's eye edges from the same scan without jitter and noise,
spread by the stated jitter and the noise over the crossing's slope (3.0 ps
rms in all). They are estimates, not measured rates. In the scan without
jitter and noise the falling slicer fails on no code between +210 and
+705 ps, so its late curve lies beyond the plot. Why it does not fail with
the rising slicer there is not known yet.

.. image:: plots/read_eye_ss_cold.png

.. image:: plots/training_ss_cold.png

.. image:: plots/bathtub_ss_cold.png

The channel's loss against frequency is in ``plots/channel_loss.png``.


Specification rows in CI
------------------------

Every row of the specification that CI judged, at each corner where it
judges it, as signoff wrote them into ``values.csv``. The table is made by
``make ci-rows`` from that file. signoff labels a value schematic while any
cell of its bench has no layout, so the amp, offset, model and lane values
say schematic although their runs simulate the extracted amplifier.

.. include:: ci_rows.rst

Block figures
-------------

All block figures are schematic, from ``signoff sim signoff/culvo.toml BENCH
--corner CORNER`` on the files as committed. Empty cells were not run.

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
   * - Read amplifier into two clocked slicers (amp)
     - gain_db
     - 14.62
     - 14.91
     - 12.83
     - 13.08
     - 14.91
     - 12 min at ss
   * - 
     - bandwidth_ghz
     - 2.66
     - 2.05
     - 2.50
     - 2.85
     - 2.51
     - 1.5 min at ss
   * - 
     - peaking_db
     - 0.66
     - 0.29
     - 0.78
     - 0.21
     - 0.12
     - 1 max at ss
   * - 
     - delay_rise_ps / delay_fall_ps
     - 130.9 / 137.6
     - 165.8 / 166.7
     - 150.5 / 153.3
     - 107.5 / 111.6
     - 120.6 / 120.9
     - 
   * - 
     - falling delay after one 1 / seven 1s / long high (ps)
     - 137.3 / 139.0 / 137.4
     - 166.0 / 169.1 / 167.2
     - 152.1 / 156.3 / 154.9
     - 111.2 / 113.0 / 111.5
     - 120.9 / 121.4 / 120.1
     - 
   * - 
     - kickback_mv, at the deciding slicer's own decision
     - 32.0
     - 1.1
     - 15.2
     - 45.4
     - 9.9
     - 
   * - 
     - kickback_other_mv, left at the other slicer's sampling instant
       (``signoff sim`` of commit 2384e9f, extracted amplifier, VREF on the
       slice's 36 um MIM)
     - 0.62
     - 0.58
     - 0.42
     - 2.17
     - 0.90
     - 5 max (plan)
   * - 
     - out_cm_v
     - 0.813
     - 0.706
     - 0.775
     - 0.937
     - 0.793
     - 
   * - 
     - tail_margin1_v / tail_margin2_v
     - 0.073 / 0.124
     - -0.005 / -0.025
     - 0.005 / 0.036
     - 0.168 / 0.282
     - 0.130 / 0.162
     - 
   * - Amplifier trim (amp_trim)
     - trim_range_mv / trim_step_mv
     - 75.1 / 2.25 (b)
     - 
     - 
     - 
     - 
     - 
   * - 
     - cin_ff / current_ma (one copy)
     - 210 / 1.95
     - 214 / 1.92
     - 210 / 1.32
     - 197 / 1.86
     - 202 / 2.96
     - 
   * - Offset (offset, 30 samples)
     - trimmed_mv, worse slicer / untrimmed sigma
     - -0.20 to 4.59 / 3.28
     - 
     - 
     - -0.19 to 2.87 / 2.48 (b)
     - 
     - 12 max
   * - VREF ladder (vref)
     - low_v / high_v
     - 0.7956 / 1.0044
     - 0.7558 / 0.9542
     - 0.7558 / 0.9542
     - 0.8354 / 1.0546
     - 0.8354 / 1.0546
     - 0.80 max / 1.00 min at tt
   * - 
     - steps
     - 64
     - 64
     - 64
     - 64
     - 64
     - 64 at tt
   * - Sixteen slices on VREF (vref_load)
     - vref_disturb_mv / vref_settle_ns
     - 6.1 / 258
     - 5.9 / 299 (a)
     - 3.4 / 304 (a)
     - 5.2 / 182 (a)
     - 9.2 / 228
     - 
   * - Channel and pad (channel)
     - loss_db / coupling_pct / pad_ff
     - 2.05 / 10.1 / 203.1
     - 
     - 
     - 
     - 
     - 2.0 / 10 / 200 min at tt
   * - Crosstalk, real drivers (xtalk)
     - fext_pct
     - 2.69
     - 2.27
     - 2.12
     - 3.41
     - 3.22
     - 12 max at ff
   * - Strobe path (dline) (c)
     - range_ui
     - 3.42
     - 4.69
     - 4.67
     - 2.52
     - 2.75
     - 1.0 min at ff
   * - 
     - tap_ps / fine range (taps)
     - 114 / 1.13
     - 156 / 1.07
     - 156 / 1.21
     - 84 / 1.08
     - 92 / 1.13
     - 
   * - 
     - fine_reversal_ps / min_pulse_ps
     - 18.4 / 550
     - 14.8 / 570
     - 37.8 / 543
     - 12.9 / 532
     - 14.7 / 564
     - 
   * - 
     - duty_error_ps (clkb's rise after clk's less 500 ps, RDQS pads to
       slicer clocks, fine codes 0 and 7) / swap_shift_ps
     - 12.9 / 512
     - 8.7 / 503
     - 17.3 / 514
     - 12.1 / 509
     - 4.9 / 503
     - -25 to 25
   * - 
     - clk_high_error_ps (clk's high time less 500 ps)
     - -21.6
     - -29.7
     - -33.1
     - -25.0
     - -18.3
     - 
   * - Strobe converter pair (c2c) (c)
     - delay_ps / duty_error_ps of the pair / high_error_ps of one converter
     - 206 / 0 / -4.6
     - 261 / 0 / 16.8
     - 239 / 0 / -13.9
     - 162 / 0 / -6.8
     - 190 / 0 / 14.3
     - 
   * - Slicer (slicer)
     - tcq_ps / decide_ps at 5 mV, worst common mode
     - 350 / 259
     - 418 / 296
     - 506 / 347
     - 291 / 224
     - 280 / 213
     - 
   * - Driver (drv)
     - rout_ohm / edge_ps (code 2)
     - 41.0 / 82.1
     - 54.5 / 106.1
     - 54.3 / 105.5
     - 35.4 / 63.7
     - 39.8 / 68.4
     - 
   * - 
     - edge_code0_ps / edge_code3_ps
     - 98 / 76
     - 125 / 99
     - 124 / 99
     - 78 / 59
     - 82 / 63
     - 
   * - Deserialiser (des_timing)
     - odd retime setup / shift hold / load setup (ps), with the five
       dummy flops on clkb (``signoff sim`` of commit 68ad0ec, as ``make
       block-timing`` runs it)
     - 419 / 30.5 / 701
     - 406 / 37.3 / 749
     - 403 / 28.7 / 749
     - 430 / 25.1 / 662
     - 428 / 31.7 / 674
     - 
   * - Serialiser (ser_timing)
     - capture setup / hold (ps)
     - 1962 / 534
     - 1924 / 572
     - 1928 / 568
     - 1992 / 505
     - 1983 / 513
     - 

(a) From the amplifier and slicer before their last change, which moved
the disturbance at tt and ff_hot by 0.6 and 0.7 mV. These corners have not
been run again.

(b) From the amplifier before its limit reference took a resistor-ratio
current, which changed the input gates' limit and the sinks' current. These
have not been run again.

(c) From ``signoff sim`` of commit 68ad0ec, with the converter pair and the
dline bench starting at the RDQS pads. The dline bench before it started
at the converter's input, so its duty error had no strobe amplifier in it
and took the worse of clk's high time and clkb's lag (15.2, 11.0, 21.4,
18.0 and 8.4 ps at the five corners). The present bench on commit 399aa94,
with one converter, gives 9.5, 16.2, 21.7, 10.1 and -10.4 ps, and -28.8 ps
at sf_cold. The pair's duty error is 0 on the
schematic because its two converters are identical. A single converter's
delay was 3 to 4 ps shorter, because it alone loaded the source.

The deserialiser and serialiser timing benches answer review findings DR-2,
DR-9 and LR-6. ``make block-timing`` runs them at all five corners and
records the output in ``runs/``. The deserialiser bench drives its slicers
with 20 mV, because at 5 mV the rising slicer behind its 1 kohm bench source
missed every 1 at tt, ss_hot and ff_hot.

Drawn read amplifier
--------------------

The read amplifier is the slice's one drawn block (``layout/culvo_amp.tcl``,
``make layout``). One Magic script places the kit's devices and draws its
own wires. The tail mirror, the standing-current pair, stage 1 (A B B A,
20 fingers) and stage 2 (common centroid, 24 fingers), the loads and the
input gates sit in one column, mirrored about the centre line, with
poly-only dummies at the pairs and loads so that no dummy gate loads a
signal node. The trim DAC's 64 units form one array of two rows with end
dummies, beside the code buffers and the two MIM capacitors. The limit
reference's own current source (its OTA and bias devices and R2) sits above
the code buffers, and its divider's four 32 um stripes above the capacitors.
A substrate
guard ring surrounds the block, and every port is labelled on metal in the
top cell. The block is 67.5 by 160 um (10,809 um2), DRC clean in the kit's
KLayout deck and Magic's full rules, and matches its schematic (108 devices
and 16 ports) in signoff's LVS.

.. image:: plots/culvo_amp_layout.png
   :width: 200

``make layout`` also extracts the layout (C only) and folds the fingers of
each device back into one with ``m`` (``merge_fingers``), which keeps every
device and capacitor and simulates at the schematic's cost.
``signoff/culvo_amp.toml`` judges that netlist in the amp bench, loaded by
two clocked slicers. Its wiring is about 1.08 pF in all. The figures below
are from ``signoff sim signoff/culvo.toml amp`` (schematic) and ``signoff
run signoff/culvo_amp.toml`` (extracted) at the slow corners.

.. list-table::
   :header-rows: 1

   * - Figure (amp bench)
     - ss_hot, schematic
     - ss_hot, extracted
     - ss_cold, schematic
     - ss_cold, extracted
     - Specification
   * - Gain (dB)
     - 14.91
     - 14.87
     - 12.83
     - 12.77
     - 12 min
   * - Bandwidth (GHz)
     - 2.05
     - 1.56
     - 2.50
     - 1.89
     - 1.5 min
   * - Peaking (dB)
     - 0.29
     - 0
     - 0.78
     - 0.15
     - 1 max
   * - Pad to slicer input, rising / falling DQ (ps)
     - 165.8 / 166.7
     - 196.3 / 205.0
     - 150.5 / 153.3
     - 173.7 / 185.4
     - 
   * - DCD, rising less falling (ps)
     - -0.9
     - -8.7
     - -2.8
     - -11.7
     - 10 (plan)

The wiring costs the bandwidth, and ss_hot, where the input gates conduct
least at VREF, keeps only 56 MHz over the row (the plan's budget is
2.0 GHz). Before the limit reference changed, the same extracted netlist
without its wiring capacitors gave 2.08 GHz at ss_hot. Most of the wiring
lies inside the
finger rows, where drain and source straps run side by side (s1m and s1p
each about 18 fF to t1, outp and outn about 13 fF to t2).

Model and training
------------------

The model (``model/``, bench ``model``) measures its block figures with
ngspice at the corner under test, then runs the Verilated logic against
sixteen lanes with their neighbours' crosstalk, seeded offsets (8 mV
amplifier, 5 mV slicer) and skews (5 ps), 3 ps rms random jitter and 2.0 mV
rms noise at the slicer input. Lane 7, the lane the transistor slice stands
for, has no seeded offset or skew.

The block runs take the read path from the DQ pad through the amplifier to
both slicers with VREF from culvo_vref at code 32 and the slice's MIM, and
the strobe path from the RDQS pads through culvo_clk with culvo_des on its
clocks, stepping every coarse code and the fine codes of two coarse rows.
Each slicer's decision delay is found as the lane finds its own: a 100 mV
step about the amplifier's output level under data, bisected across one
clk or clkb edge that the strobe run recorded. The model's sampling margins
for row model_margin are taken as the lane takes its own: from the model's
eye without jitter and noise (the transistor lane is noiseless) at the
slicer's threshold, at both slicers' decision instants of the trained code,
each side's smaller margin. Its eye height for row model_eye_height is
taken at its own decision instants. Figures below are from the model bench
in ``signoff run signoff/culvo.toml`` (clean-clone CI of commit 981336f). The model
keeps each corner's block figures under a key of their inputs, so in that
run the lane bench simulated the block runs and the model bench took them.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
   * - Training, word clocks until 16 lanes pass PRBS7
     - 6582
     - 5577
     - 6282
     - 6558
     - 6854
     - 40,000 max
   * - Lanes trained
     - 16
     - 16
     - 16
     - 16
     - 16
     - 16
   * - Centre 0.12 V outside the VREF range flagged
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - Flag set on the nominal channel
     - yes
     - no
     - no
     - yes
     - no
     - 
   * - Combined eye width at 1e-12, estimate
     - 0.822 UI
     - 0.848 UI
     - 0.829 UI
     - 0.826 UI
     - 0.852 UI
     - 0.45 UI (stretch)
   * - Sampling margin of lane 7 at its decision instants, early / late
     - 225 / 241 ps
     - 227 / 257 ps
     - 205 / 264 ps
     - 226 / 243 ps
     - 251 / 235 ps
     - 
   * - Block runs, CPU seconds (simulated in the lane bench, taken by the model bench)
     - 435
     - 399
     - 435
     - 642
     - 415
     - 

The 1e-12 width is an estimate from 254 PRBS7 bits a lane, extrapolated by
a dual-Dirac model (Q = 7.03) with the jitter and noise above. It is not a
measured error rate. The out-of-range flag is set at every corner when the
eye centre is moved 0.12 V past either end of the VREF range. On the nominal
channel it is also set at tt and ff_cold, where the slicer's balanced level
lies near the top of the range, while all sixteen lanes train (CI of
981336f). Before the last amplifier change the rising
edge reached the slicer 12 to 35 ps after the falling one at ss_hot,
ss_cold and ff_cold, which put the slicer's balanced level below VREF code
0 and set the flag on the nominal channel there.

Strobe calibration
~~~~~~~~~~~~~~~~~~

The strobe copy is calibrated on the level that the slice itself gives
the logic. A level run at each corner holds culvo_slice_rx, the read half
of culvo_slice as every lane deck holds it, with cal_stb high, DQ low and
RDQS parked (RDQS_t low, RDQS_c high) through the memory's 40 ohm. It
steps the strobe trim over 13 codes about the data amplifier's balance,
4 ns a code, up and then back down, and reads ``stb_level`` at the end of
each code. In the model the strobe copy's level turns high at the first
code that read high going up and low at the first that read low going
down, and keeps its state between the two. The logic's strobe calibration
then runs on that level, and ``strobe_cal_residual_mv`` is the strobe
amplifier's output at the trained trim in the level run, divided by the
amplifier's dc gain.

.. list-table::
   :header-rows: 1

   * - Figure (model, level run)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Specification
   * - Level turns high going up, low going down (strobe trim)
     - 65, 64
     - 64, 62
     - 66, 65
     - 65, 64
     - 65, 64
     - 
   * - Trained strobe trim
     - 64
     - 63
     - 65
     - 64
     - 64
     - 
   * - Strobe copy's offset after calibration, input-referred
     - 0.01 mV
     - -1.49 mV
     - 0.81 mV
     - 0.00 mV
     - -0.39 mV
     - 12 mV max
   * - Level run, CPU seconds
     - 80
     - 55
     - 64
     - 179
     - 60
     - 

The figures are from the clean-clone CI of commit 981336f (``signoff run
signoff/culvo.toml``, the level run inside the lane bench's block runs);
``signoff sim signoff/culvo.toml model`` at each corner on commit a138293
gave the same codes and offsets. RDQS must stay parked while cal_stb is high. In a level run of the
whole slice at tt with RDQS running at 1 GHz (the level deck of commit
500d01f on the new circuits), the strobe amplifier's output swung by about
±450 mV with each strobe edge, because the edges couple through the closed
60 um input gates onto its stage-1 gates, and ``stb_level`` toggled with it.

The logic reads ``stb_level`` from lane 0's slice only. Every slice takes
the same ``strobe_trim`` and ``cal_stb``, and the ``stb_level`` pins of
lanes 1 to 15 are left open. Their strobe copies therefore keep their own
offset less lane 0's, which shifts their clk and clkb edges against each
other. No run here measures that, because the model and the lane hold one
strobe path.

After training the model reads the logic's STATUS and FAIL_LANES registers
over the register bus and prints one line a lane: ``passed``,
``calibration fail`` for a lane that lane calibration names, or the fail
code with its name (for example ``fail code 3 (dead lane)``). A training
that fails leaves no eye figures.

Out-of-range flag guard band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We state the flag's guard band on the slicer's balanced level
(``balanced_vref_v``), the pad level at which the slicer sees the rising and
falling edges of DQ equally late. The guard band at an end of the VREF range
is the smallest distance by which the balanced level must pass that end
before training sets ``vref_out_of_range``. The model bench finds it by
bisection of the memory end's offset, in five steps from 40 mV inside the end
to 120 mV beyond it, so each figure is the smallest flagged distance found
and lies at most 5 mV above the onset. A negative figure means that the flag
is set while the balanced level is still inside the range. For example, at tt
the flag stays clear with the balanced level 20 mV under code 63 (0.984 V)
and is set from 15 mV under it (0.989 V). Each run of the search stops as
soon as the VREF grid ends, because the flag is final from then on.

The figures below are from the model bench by ``signoff sim
signoff/culvo.toml model`` at each corner on commit 3e3e46b
(``flag_guard_above_mv``, ``flag_guard_below_mv``).

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - VREF range
     - 0.796 to 1.004 V
     - 0.756 to 0.954 V
     - 0.756 to 0.954 V
     - 0.835 to 1.055 V
     - 0.835 to 1.055 V
   * - Balanced level of the nominal channel
     - 1.049 V
     - 0.812 V
     - 0.924 V
     - 1.083 V
     - 0.955 V
   * - Flag onset, balanced level past code 63
     - -15 mV
     - -10 mV
     - -30 mV
     - -10 mV
     - -10 mV
   * - Flag onset, balanced level past code 0
     - 60 mV
     - 95 mV
     - 100 mV
     - 55 mV
     - 65 mV
   * - Flag set on the nominal channel
     - yes
     - no
     - yes
     - yes
     - no
   * - CPU seconds of the search (10 trainings)
     - 37
     - 40
     - 37
     - 32
     - 59

On the balanced level, the window in which the flag stays clear therefore
sits 33 to 65 mV lower than the VREF range. The flag is set 10 to 30 mV
before the balanced level reaches the top of the range, and only 55 to 100
mV past the bottom. The nominal channel is flagged where its balanced level
lies above the top of the range or within 30 mV under it (tt, ss_cold and
ff_cold), although all sixteen lanes train there. We do not take this for
correct: on the transistors at tt the falling edge reaches the slicer before
the rising one, and the model has it 19 ps after (Known limits and design
notes). The row's case, 0.12 V beyond the range, is flagged at every corner.
The lane bench runs the model for its codes only, so it leaves the search
out.

Crossed corners
---------------

A second configuration, ``signoff/culvo_cross.toml``, holds the blocks'
short benches at nine crossings that the locked corners leave out: slow and
cold at high supply, fast and hot at low supply, slow transistors with low
resistors and capacitors (cold and hot), fast transistors with high ones
(cold), and both skewed processes at both temperature ends at low supply.
Every bench in it has been run at all nine by hand (``make crossed`` does
this), and ``runs/crossed_corners.txt`` keeps the figures (schematic). To
keep CI short, the amplifier, slicer and strobe-path rows are judged at all
nine and the other rows only at the crossings where those runs found their
block weakest. That cost about 30 CPU minutes a run before the strobe-path
row, which adds 43 to 78 CPU s a crossing. The worst figures over all nine are below.

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figure
     - Worst crossing
     - Bound
   * - VREF ladder (vref)
     - steps / DNL
     - 64 / 0.0027 LSB (ss_cold_hv)
     - 64 / 0.5 LSB max
   * - Slicer (slicer)
     - resolves 5 mV
     - yes at all nine
     - yes
   * - Read amplifier (amp)
     - gain_db / bandwidth_ghz
     - 10.51 / 2.03 (ff_cold_hrc)
     - 12 / 1.5 min
   * - 
     - peaking_db
     - 1.82 (ss_cold_hv)
     - 1 max
   * - 
     - tail_margin1_v / tail_margin2_v
     - -0.054 / -0.108 (ss_hot_lrc)
     - 0 min
   * - 
     - delay_spread_ps / kickback_other_mv
     - 34.7 (ss_cold_hv) / 1.40 (ss_hot_lrc)
     - 10 / 5 max
   * - Deserialiser (des_timing)
     - shift hold (ps), word errors
     - 23.3, 0 (sf_cold, ``signoff sim`` of commit 68ad0ec, 23.4 on 399aa94)
     - 0 min, 0
   * - Driver (drv)
     - rout_ohm / edge_ps (code 2)
     - 36.2 to 55.2 / 64.9 to 104.3
     - 20 to 60 / 60 to 120
   * - Crosstalk (xtalk)
     - fext_pct
     - 3.43 (ff_cold_hrc, the one crossing run again with the present driver)
     - 12 max
   * - Strobe converter (c2c)
     - duty_error_ps of the pair / high_error_ps of one converter
     - 0 at all nine / -25.2 (sf_cold), +23.9 (fs_hot), ``signoff sim`` of
       commit 68ad0ec
     - -25 to 25 / none
   * - Strobe path (dline)
     - duty_error_ps / fine range, least (taps)
     - 12.5 (fs_cold) / 0.919 (ss_hot_lrc, fs_hot), ``signoff sim`` of
       commit 68ad0ec
     - -25 to 25 / 1.0 min (plan)
   * - Serialiser (ser_timing)
     - capture setup / hold (ps)
     - 1924 (ss_hot_lrc) / 505 (ff_cold_hrc)
     - no row

The amplifier meets its bandwidth at all nine crossings (2.03 GHz at the
least, at ff_cold_hrc) but misses its gain there. Its response peaks by
1.82 dB at ss_cold_hv, where the input gates conduct most at VREF. Its
tails leave saturation with slow transistors and low passives and at both
fs crossings. Its delay spread misses at all nine, as it does at the locked
corners, and its kickback at the other slicer's instant is within 1.40 mV
at all nine. The amplifier figures in the text and the worst-crossing
column are from CI of commit 02d3f21 (``culvo_cross``, schematic). These
rows stand in ``signoff/pending``. The slicer clocks come from two
converters on swapped inputs, so a single converter's duty error (-25.2 ps
at sf_cold) no longer reaches them. The strobe-path bench (dline) has a row
at all nine crossings. From the RDQS pads, the odd sampling point sits -3.7
to 12.5 ps from half a period, and a run costs 43 to 78 CPU s (``signoff
sim`` of commit 68ad0ec). Its fine range still falls short of one tap at
ss_hot_lrc, fs_hot and fs_cold (0.919 taps at the least, so up to about
10 ps of the delay axis is not reached), which also stands in
``signoff/pending``.

Logic
-----

The logic (``rtl/``) serves sixteen slices on ``clk_word`` (125 MHz). After
reset and a write of CTRL.start it calibrates the strobe copy, then every
data lane, then trains the shared VREF and strobe delay, then finds each
lane's word boundary from the known word 16'h0B3D, and ends in done or in a
named fail. Every phase has a word-clock time-out. Its testbench
(``tests/logic/``, bench ``logic``) runs sixteen behavioural lanes in Icarus
and closes the calibration and training loops around them. It passes 26
cases with 0 failures, and the reset test counts 0 unknown outputs. Normal
training takes 6,534 word clocks there. Two cases were added since, 10 mV
either side of the model's flag onset at the top of the VREF range at tt.
The outer one is a listed miss, because the bench's lane model leaves the
flag clear there. A listed miss is printed as such and counted in
``listed_misses``, not in ``failures``. On commit 2d74b96 the bench gave 0
failures in 28 cases with 1 listed miss (``tests/logic/run.sh``). Yosys's
generic synthesis gives 16,055 cells (``tests/logic/synth.sh``). The
register bus is taken into flops at the pins, so a write acts one word clock
later. The read multiplexer runs from the address flops into reg_rdata's
flops, so read data follows the address by two word clocks.

The logic goes through the stock OpenROAD flow on sky130hd (``make flow``,
``flow/``), timed at the kit's slow view (ss, 1.60 V, 100 °C) and fast view
(ff, 1.95 V, -40 °C) with 5 % early and late derates. Outputs to the
serialiser are constrained against ck250_tx with the launch window that the
serialiser bench proves, and q0 to q7 against ck250_rx with culvo_des's delays
from its timing bench. The slices' pins are placed on one edge of the core.
Placement is timing driven on a core started at 30 % utilisation, and setup
and hold are repaired after CTS and again on the global routes. The flow's
``make lvs`` fails as installed and is left out. The run recorded in
``runs/flow.txt`` (logic of commit b61d81e, flow of commit 73e9b90, three
threads) gives these figures.

.. list-table:: Logic through the flow (routed, ``make flow``, outside CI)
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis, area
     - 17,004 cells, 185,195 um2
   * - Cell area after routing
     - 231,210 um2, 38 % of the core
   * - Route violations
     - 0
   * - Nets over their antenna ratio after routing
     - 2
   * - Setup slack, slow and fast view
     - 0.04 ns, 1.16 ns
   * - Hold slack, slow and fast view
     - 0.60 ns, 0.08 ns
   * - Read capture from culvo_des, setup (slow) and hold (fast)
     - 1.43 ns, 1.51 ns
   * - Write word to culvo_ser, setup (slow) and hold (fast)
     - 0.04 ns, 0.08 ns
   * - CPU, user and system
     - 2,498 s

The logic meets every clock at both views after routing. The slow view's
setup is set by the write word to culvo_ser, whose flops must drive their
pins within the 1.9 ns that the serialiser bench proves, and the fast
view's hold by the same word leaving no earlier than 0.4 ns. The read
capture and write word figures are from OpenSTA on the routed database with
its extracted parasitics. One run costs nearly three times the plan's 900
CPU s, three quarters of it in detailed routing, so the flow stays outside
CI and its rows stand in ``signoff/pending``.

.. list-table:: Registers (8-bit address, 32-bit data)
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0x00
     - CTRL
     - [0] start, [1] output enable, [3:2] slew (reset 2), [5:4] memory
       pattern outside training, [6] PRBS7 on write, [7] override when
       idle, [8] clear error counters, [15:12] lane select
   * - 0x04
     - STATUS
     - [0] busy, [1] done, [2] fail, [7:4] fail code, [8]
       vref_out_of_range, [14:12] phase
   * - 0x08
     - RESULT
     - [5:0] VREF, [11:8] coarse, [14:12] fine, [22:16] strobe trim, [30:24]
       eye width in delay points
   * - 0x0C
     - MARGIN
     - [6:0] left edge, [14:8] right edge (7 x coarse + fine, fine codes 0
       to 6), [21:16] and [29:24] ends of the VREF run
   * - 0x10
     - OVERRIDE
     - [5:0] VREF (reset 32), [11:8] coarse, [14:12] fine, [16] swap, [17]
       strobe enable, [18] DES reset, [19] cal, [20] strobe cal
   * - 0x14
     - WAITS
     - [7:0] read latency (6), [15:8] extra gate wait (0), [23:16] VREF
       settle wait (50 word clocks), all in word clocks
   * - 0x18
     - FAIL_LANES
     - [15:0] lanes of the failing phase
   * - 0x1C
     - TRAIN_CLOCKS
     - [19:0] word clocks of the last training
   * - 0x20
     - LANE
     - trim [6:0], slip [11:8] and bit errors [31:16] of the selected lane
   * - 0x24
     - ERROR_LANES
     - [15:0] lanes with a PRBS7 error since the last clear

.. list-table:: Fail codes
   :header-rows: 1

   * - Code
     - Meaning
   * - 1
     - the strobe copy's trim never changed sign
   * - 2
     - a data lane's trim never changed sign
   * - 3
     - dead lane, which never passed at any point of the VREF grid
   * - 4
     - no eye with both edges inside the line, or the final point failed
   * - 5
     - no bit slip reads 16'h0B3D on some lane
   * - 6
     - no read word within 63 word clocks of enabling the strobe
   * - 7 to 10
     - time-out in strobe calibration, lane calibration, eye training or
       alignment

IBIS model
----------

``ibis/culvo.ibs`` is an IBIS 5.0 file for one data slice, written by the
C++ writer in ``ibis/`` from ngspice runs of the schematic (``make ibis``).
Pin DQ is an I/O model (``culvo_dq``: culvo_drv at slew code 2, culvo_pad,
the read amplifier's input and 20 fF of wire), and pins RDQS_t and RDQS_c are
an input model (``culvo_rdqs``). The typ, min and max columns come from tt,
ss_hot and ff_cold. The package is empty, because the interposer channel
starts at the bump. V-I tables sweep the pin through 1 ohm with the driver
high, low and disabled, and [Pullup] and [Pulldown] have the disabled
current subtracted. [Ramp] and the waveforms come from 50 ohm fixtures to
ground and to Vcc, and C_comp from the pin's admittance at 1 GHz. CI
rebuilds the file and fails if it differs from the committed one, and a test
reads it with pyibis-ami's IBIS parser.

The ``ibis`` bench drives the write channel from the file's column for its
corner and compares the eye at the memory pad with the transistor driver
over PRBS7 (schematic, ``signoff sim`` before CI).

.. list-table:: IBIS-driven write eye against the transistors
   :header-rows: 1

   * - Corner
     - Height error
     - Width error
   * - tt
     - 0.02 to 0.07 %
     - 0.47 %
   * - ss_hot
     - 0.02 to 0.07 %
     - 1.17 %
   * - ff_cold
     - 0.02 to 0.07 %
     - 1.01 %

C_comp errs high (563 fF for DQ at tt), because the file models the
amplifier's input with its gate tied to VDD, as the lane decks do. The V-I
tables stop about 1 V beyond each rail, where the ESD diodes clamp the pad,
rather than at -Vcc and 2 Vcc. Vinl and Vinh (0.78 and 1.02 V) come from the
VREF range and the offset row, not from a measurement.

Known limits
------------

These are the figures that miss a row or a budget today. Each stands in
``signoff/pending`` with its reason, and figures name the run that gave them.

- The pad-to-slicer delays of rising and falling DQ differ by 12.5 ps at
  ss_cold in the amp bench (falling slower) on the extracted amplifier,
  against the plan's 10 ps. In the lane on the trained codes they differ by
  8.6 ps at the most (ff_hot, CI of 02d3f21). Training picks VREF code 51 at
  ff_cold, outside the plan's 16 to 47, and sets the flag on the nominal
  channel at tt and ff_cold.
- The drawn amplifier's bandwidth at ss_hot is 1.56 GHz, 61 MHz over its
  row and short of the plan's 2.0 GHz. Its tails are 5 and 25 mV out of
  saturation at ss_hot on the schematic.
- At the crossed corners the amplifier gives 10.51 dB at ff, 1.89 V,
  -40 °C with high resistors and capacitors, and peaks by 1.81 dB at ss,
  1.89 V, -40 °C with high ones. The peaking row was met before the limit
  reference took its resistor-ratio share. Its tails leave saturation at the
  low-resistance and fs crossings, and its edge delays spread by up to
  34 ps.
- The strobe delay line's fine range is 0.919 taps at ss_hot_lrc and
  fs_hot and 0.958 taps at fs_cold, against one tap.
- The model sets the out-of-range flag on the nominal channel at tt,
  ss_cold and ff_cold (model bench by ``signoff sim`` on commit 3e3e46b),
  where all sixteen lanes train. In the model the falling edge of DQ reaches
  the slicer 19.3 ps after the rising one at tt, while in the lane at tt on
  the trained codes it comes 3.9 ps before it (CI of 02d3f21). On the
  balanced level the flag is set 10 to 30 mV inside the top of the range.
- The trim keeps gain and delay only near the middle of its range. At codes
  9 and 119 the gain falls to 9.2 and 10.6 dB at tt (``amp_trim``, tt
  only, before the limit reference change).
- The slicer decides in 258 to 351 ps at 5 mV at tt and the slow corners,
  against the plan's 250 ps.
- The logic is about twice the plan's 8,000 cells, and one run of the flow
  (``runs/flow.txt``) costs 2,498 CPU s against the plan's 900, so the flow
  runs outside CI. Two nets stay over their antenna ratio after routing.
- The clean-clone CI of commit 981336f printed 11,308 CPU s against the
  aim of 10,000.
  The lane cost 682 to 732 CPU s of decks a corner (1,217 at ff_cold, 459
  of them in the read half's energy deck in write mode) and 423 to 667 of
  model, against the plan's 600 in all. In CI of commit 615cf87 dline cost
  321 and 451 CPU s against 150.
- The deserialiser's shift hold (23.3 ps at sf_cold, ``runs/des_timing.txt``)
  is taken with every flop on one lumped clock node. No run adds the clock
  wire's skew or shifts against the data's direction.
- The offset bench takes VREF from a level behind 3 kohm. With culvo_vref in
  its place each sample cost seven times the CPU and one stopped on a time
  step too small (design notes).
- A lane run proves no low error rate: it compares 128 to 136 bits a
  direction.
- No ESD clamping run.
