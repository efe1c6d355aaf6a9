Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. A second set of cases was found later by reading
the plan and the specification, with nothing simulated. Every finding that held
is listed here with the test or run that covers it. Where that test belongs to
a part that is not built yet, the row says so and the part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The model times sampling from the delay-code table alone and misses
       culvo_c2c, the clock buffers and the StrongARM decision point, so it
       samples 0.32 to 0.44 UI away from the transistors at ss_hot.
     - high
     - The model reads two measured timing tables at each corner (DQ pad to
       slicer input, RDQS pads to each slicer's sampling instant). The lane
       prints the transistor sampling margin on each side.
     - The lane prints ``margin_early_ps`` and ``margin_late_ps`` from the
       measured decision instants (342 and 127 ps at tt). The model bench
       measures both tables at every corner, the RDQS pads to each slicer's
       decision instant including culvo_c2c, culvo_clk and the slicer's own
       decision delay (32 and 33 ps at tt). Rows model_eye_height and
       model_eye_width stay pending until the lane bench runs the model.
   * - DR-2
     - With the shift registers and the /4 divider both on clk, the parallel
       load edge lands inside the load flops' setup and hold window.
     - high
     - culvo_des clocks its /4 divider from clkb, so the load comes 500 ps
       after each shift.
     - ``benches/des_timing.sp`` at tt, ss_hot and ff_cold (``make
       block-timing``, results in ``runs/des_timing.txt``: load setup 632 to
       718 ps, load hold 248 to 340 ps, no word error) and row
       prbs_read_typical.
   * - DR-3
     - Body effect on the active-inductor loads lowers the output level to
       0.8 V at ss_cold and the gain to 10 to 11.4 dB if stages are sized by
       the paper's equation 5.
     - high
     - Stages are sized as gm_in / (gm_load + gmb_load + gds). Stage 2, the
       slicers and culvo_c2c take inputs from 0.75 to 1.3 V.
     - ``benches/amp.sp`` prints ``out_cm_v`` and both tail margins at every
       corner. Rows amp_gain, amp_bandwidth and amp_peaking at ss_hot and
       ss_cold (pending until the amplifier is extracted).
   * - DR-4
     - A delay range of one UI shows only a fragment of the eye at the ends
       of the range at ff_cold.
     - high
     - culvo_clk swaps clk and clkb, a shift of exactly one UI, and the line
       itself spans at least 2 UI at the fast corners (see SR-3).
     - ``benches/dline.sp`` prints ``range_ui`` and ``swap_shift_ps``. The
       logic bench's cases with the eye centre at delay 0 and at the end of
       the line both train with margins of 129 to 144 ps on each side.
   * - DR-5
     - Code changes on a running strobe make runt pulses, and a two-word wait
       checks words from the previous point.
     - high
     - Every code change gates the strobe in culvo_clk (enable retimed on the
       delayed strobe), then resets the DES divider and re-centres the FIFO.
       The wait is the read latency plus two words.
     - ``benches/dline.sp`` prints ``min_pulse_ps`` over gated code changes.
       The logic bench's case "no stale checked word" finds 0 of 2,560
       checked words from before a code change (its control, with a read
       latency of 0, finds 256 of 512).
   * - DR-6
     - The width changes by about 1 ps per VREF code, so the out-of-range flag
       depends on grid alignment.
     - high
     - Superseded by SR-4 below.
     - Logic bench cases above and below the range (flag set) and near code
       0 and code 63 (no flag). Row vref_out_of_range_flag (model) is
       pending.
   * - DR-7
     - MOS fine capacitors make the fine step depend on edge polarity, and a
       1.3-tap fine range reverses at tap boundaries.
     - medium
     - MIM capacitors behind NMOS switches, and a two-level search.
     - ``benches/dline.sp`` prints ``fine_range_taps`` and
       ``fine_reversal_ps`` at every corner it is run at.
   * - DR-8
     - With fixed current the loads' gm rises 25 to 45 % from hot to cold, so
       one gate resistor can't keep the amplifier flat at both slow corners.
     - medium
     - culvo_bias is a constant-gm reference on a res_high_po resistor with a
       start-up circuit.
     - Rows amp_bandwidth and amp_peaking at ss_hot and ss_cold (pending), and
       the bias start-up in ``benches/amp.sp`` at every corner.
   * - DR-9
     - A half-cycle handoff from the logic to the serialiser does not close at
       the slow corner.
     - high
     - culvo_ser captures on the next rising edge of ck250_tx, a full 4 ns
       cycle after launch.
     - ``benches/ser_timing.sp`` at tt, ss_hot and ff_cold (``make
       block-timing``, results in ``runs/ser_timing.txt``: capture setup at
       least 1924 ps with a 1.9 ns launch, hold at least 505 ps with a 0.4 ns
       launch, no bit error). In the routed logic of the run in
       ``runs/flow.txt`` (``make flow``, logic of commit b61d81e, flow of
       commit 73e9b90) ser_d meets that launch window by 43 ps at the slow
       view and its hold by 79 ps at the fast one. Every slack row of the
       flow is met there, and the rows stay pending because the flow is not
       a bench of CI.
   * - DR-10
     - One 6-bit trim leaves half the two slicers' offset difference and has
       too small a window over temperature.
     - medium
     - A 7-bit trim, slicers sized for an offset sigma under 6 mV, votes from
       both slicers, and the worse slicer reported.
     - The logic bench's normal case puts every trim within 2 codes of its
       expected value, using 32 votes from both slicers. Row offset_trimmed
       over 30 samples (offset bench).
   * - DR-11
     - VREF ends at 44.4 and 55.6 % clear the rows by 0.8 mV.
     - medium
     - The ladder spans 44.2 to 55.8 % of VDD in identical units.
     - Rows vref_low, vref_high and vref_steps.
   * - DR-12
     - The lane repeats block runs before its bits and costs about 700 CPU
       seconds a corner.
     - medium
     - Budget restated, and no planted fault is aimed at the lane.
     - The CI run time, printed at the end of every CI run. The tt lane costs
       about 23 CPU minutes (two runs of 11 to 12 minutes), more than the plan
       said, and runs at tt only until trained codes exist.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Nothing finds the word boundary, and a self-synchronising checker
       passes at any bit slip, so words arrive rotated after training.
       Releasing the DES divider reset against a running strobe lets lanes
       start a cycle apart.
     - high
     - The DES divider reset is released while the strobe is gated. After
       the final codes are set, the memory sends a known word and each lane's
       slip is set to match it, or training fails.
     - The lane releases ``rst_n_rx`` before ``en``. The logic bench's case
       "word boundary, slips 0 to 15" reads 16'h0B3D on every lane at every
       slip, and a lane with no matching slip ends in fail code 5.
   * - SR-2
     - Calibrating the strobe copy with cal asserted stops the slicers'
       clock, so the votes never change sign.
     - high
     - culvo_amp has a ``vcal`` input, and cal ties both stage-1 gates to it
       (VREF in the slice), so the strobe copy sees a quiet input. The logic
       votes on culvo_c2c's static output through a synchroniser.
     - The amplifier's cal gates are built. The logic votes on
       ``stb_level`` through two flops, and the logic bench's case with the
       strobe offset beyond the trim range ends in fail code 1.
   * - SR-3
     - The two swap states overlap by an unknown amount, so joining them in
       code order can centre training on an eye edge.
     - high
     - culvo_dly spans at least 2 UI at the fast corners and the search runs
       in one swap state, accepting only an eye whose two edges are both
       found.
     - ``benches/dline.sp`` ``range_ui`` at ff_cold and ff_hot. The logic
       takes the widest run of passing coarse taps with a failing tap on both
       sides, with swap held at 0 (raised 0 times in the bench's case "VREF
       settle and swap").
   * - SR-4
     - The out-of-range flag needs a width change that the eye's own slope
       rules out, so a centre just outside the range is not flagged.
     - high
     - At VREF codes 0 and 63 the errors are sorted by expected transition to
       find the rising and falling crossing delays, and the flag is set when
       their order is the same at both codes.
     - The logic bench's flag cases, including one at the pad's edge rate
       of 13 mV/ps with the crossing 0.1 V above the range. Row
       vref_out_of_range_flag (model) is pending.
   * - SR-5
     - culvo_des changes q just after ck250_rx rises, and the logic's clock
       tree delays its own capture past that, while the flow constrains only
       outputs.
     - high
     - The logic captures q on the falling edge of ck250_rx, and the flow
       constrains these inputs with culvo_des's delays at slow and fast.
     - The lane and the logic (culvo_gearbox) take read words on the
       falling edge of ck250_rx. The flow constrains q0 to q7 with
       culvo_des's delays (127 ps latest, 39 ps earliest), and the routed
       logic of the run in ``runs/flow.txt`` captures them with 1.43 ns of
       setup at the slow view and 1.51 ns of hold at the fast one.
       The FIFO slot enables are flops.

Lane review
-----------

The first lane, closed at tt on fixed codes, was reviewed against its own
waveforms and the single-block benches. The plan was revised (limited
amplifier input swing, real slicer loads, per-slice VREF decoupling, full
period for odd bits, real crosstalk drivers, hand-written VREF, lighter lane
decks), and the revision had one review of its own (RR rows). Figures below
are schematic and name their bench, run with ``signoff sim
signoff/culvo.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - DQ pad to slicer input at 0 V took 220 ps rising and 369 ps falling
       at tt in the lane, and 237 against 541 ps at ss_cold. The input gate
       let the stage-1 gate reach about 1.47 V, so the common-source node
       slewed down on the tail current after every falling DQ.
     - high
     - The input gates are driven from a replica-biased level one Vgs above
       VREF plus the pair's switching voltage, so the stage-1 gate stops
       near VREF + 0.15 V at tt. The tail boost is gone and the stage-2 tail
       is six times larger. A 60 um input gate, a 12 um limit mirror that
       lets the limit reach VDD less 40 mV at ss_cold, and 12 um sinks
       speed the rising edge at the cold corners.
     - ``amp`` prints ``delay_rise_ps`` and ``delay_fall_ps``. Rise minus
       fall is -3.6 ps at tt, -13.8 ps at ss_hot, 9.8 ps at ss_cold,
       10.8 ps at ff_cold and -8.3 ps at ff_hot (46.8 ps at ss_cold before
       the last change). The plan's 10 ps is missed at ss_hot and ff_cold
       after eleven recorded attempts, so this finding stays open there.
       The lane prints the same delays from its own read run.
   * - LR-2
     - With two clocked culvo_slicer instead of 22 fF on each output, the
       amplifier's bandwidth was 1.07 GHz at ss_hot and 1.36 GHz at ss_cold.
     - high
     - The amp bench loads the amplifier with two slicers on complementary
       clocks plus wire, and the slicer's input pair went from 24/0.3 to
       12/0.3 and later to 8/0.3.
     - Rows amp_gain, amp_bandwidth and amp_peaking: 15.07 dB, 1.80 GHz,
       0 dB at ss_hot and 12.77 dB, 1.84 GHz, 0 dB at ss_cold.
   * - LR-3
     - The slicer's kickback took the input difference from 330 mV at the
       clock crossing to 221 to 243 mV at the decision.
     - high
     - An 8/0.3 input pair with a 12 um tail and no cross-capacitors,
       because the smallest MIM over-cancels a pair that small.
     - ``amp`` prints ``kickback_mv``: 33.1 (tt), 4.8 (ss_hot), 15.6
       (ss_cold), 43.5 (ff_cold) and 13.2 mV (ff_hot). The plan's 30 mV is
       missed at tt and ff_cold after eight recorded attempts, so this
       finding stays open there.
   * - LR-4
     - Sixteen slices switching alike moved the shared VREF by about +207 /
       -75 mV.
     - high
     - 2.6 pF of MIM on each slice's inn, no series resistor, and a 2.9 kohm
       ladder that drives all sixteen.
     - ``vref_load`` (sixteen culvo_amp with their own pads, slicers and
       MIM) prints ``vref_disturb_mv``: 5.6, 5.9, 3.4, 5.2 and 9.0 mV at tt,
       ss_hot, ss_cold, ff_cold and ff_hot before the last amplifier and
       slicer change, and 6.15 and 9.73 mV at tt and ff_hot after it (the
       other three corners not run again).
   * - LR-5
     - The fixed bleed starved the off-side load outside trim codes of
       about 41 to 87, so the usable trim was about ±25 mV.
     - medium
     - Sign-magnitude trim DAC with a standing sink on each side and no
       bleed.
     - ``amp_trim`` (the amplifier's trim deck, kept out of CI because its
       dc sweep had not finished at ss_cold after an hour) prints
       ``trim_range_mv``, ``trim_step_mv`` and gain and delays at codes 9
       and 119. At codes 9 and 119 the gain falls to 9.2 and 10.6 dB at tt
       on the present amplifier (range 75.1 mV, step 2.25 mV there). Before
       the last change the gain at those codes was 7.7 and 9.3 dB at
       ss_hot, the delays split by about 100 ps, the range at ss_cold was
       55.6 mV and the step at ss_hot 3.17 mV. This finding stays open: a stage-1 pair that switches fully
       within the limited input swing can't also stay linear over a ±60 mV
       current trim.
   * - LR-6
     - culvo_des retimed d_f onto clk about 54 ps after it was valid at
       ss_cold, and des_timing never ran at ss_cold.
     - high
     - A flop on clkb takes d_f a full period after the falling slicer
       decided, and clk retimes it half a period later.
     - ``des_timing`` at all five corners (``runs/des_timing.txt``): odd
       retime setup 409 to 437 ps, no word error in 120 bits a corner.
   * - LR-7
     - The crosstalk bench drove the aggressors from ideal 60 ps sources, so
       fext was the same 5.28 % at both fast corners.
     - medium
     - Aggressors are culvo_drv through culvo_pad at slew codes 2 and 3, and
       the quiet victim is held low by its own culvo_drv, in both
       directions.
     - Row fext: 4.46 % at ff_cold and 4.13 % at ff_hot.
   * - LR-8
     - The eye height was the largest opening at any level, 443 mV centred
       at +77 mV at tt, against 311 mV about the slicer's 0 V threshold.
     - medium
     - Height and width are taken at 0 V at each slicer's decision
       instants: twice the smaller distance of the worst one and the worst
       zero from 0 V, worse slicer.
     - ``test_meas`` case ``eye_offset`` (an eye offset by 0.3 V and one
       sampled 50 ps after the edges), and the lane at tt (794 mV, 0.95 UI).
   * - LR-9
     - Margins were taken from the clock's mean 50 % crossing, while the
       slicer decides 40 to 50 ps later, so at ss_cold every tap printed
       about -90 / +75 ps.
     - high
     - Each decision instant is that edge's clock crossing plus the
       slicer's decision delay, found by a DQ-edge sweep on a replay of one
       of the run's own clock edges. Margins are the worst edge's, worse
       slicer.
     - ``test_meas`` cases ``sampling_instants``, ``decision_margins`` and
       ``worst`` (both orders), and the lane at tt (342 / 127 ps, decision
       delays 39 and 44 ps).
   * - LR-10
     - Benches printed 9999, -1, 1e6 or 1e12 for figures they could not
       measure.
     - medium
     - A figure that can't be measured is not printed, so its row errors.
     - ``test_ac_figures`` and ``test_bench_figures`` (missing and garbled
       inputs print nothing and fail), and the amp, drv, c2c, dline and
       timing benches at five corners.
   * - LR-11
     - The benches' bandwidth interpolation, worst-of-four crosstalk and
       delay unwrap had no tests.
     - medium
     - That arithmetic lives in ``meas/ac_figures`` and
       ``meas/bench_figures`` and runs as each bench's post program.
     - ``test_ac_figures`` and ``test_bench_figures`` (known answers,
       unequal values in both orders, garbled input), and
       ``tests/test_rc_post.sh``, which runs a one-pole RC deck (0.1588 GHz
       against 0.1592 GHz) through the amp bench's post program. The lane's
       energy windows and divisors, the worst of two slicers, the ngspice
       log check, the codes reader and the model-result reader moved into
       ``meas/culvo_meas`` with cases in ``test_meas`` (known answers, both
       orders, missing and garbled files).
   * - LR-12
     - The delay line clocked capacitors, c2c had no culvo_dly behind it,
       the amp bench drove inn through 40 ohm and codes came from
       zero-impedance sources.
     - medium
     - Each bench loads its block with its next stage and drives codes
       through 1 kohm. The amp bench takes inn from culvo_vref with the
       slice's MIM.
     - ``dline`` (culvo_c2c, culvo_dly, culvo_clk, two slicers and the DES
       clock flops), ``c2c`` (each case into culvo_dly) and ``amp`` at five
       corners.
   * - LR-13
     - The energy was called an upper bound, but the idle side of each run
       was never metered.
     - medium
     - All three supplies are metered in both directions, the idle half in
       a short run of its own, and each mode's figure is the slice's whole
       energy per bit in that mode.
     - The lane at tt prints ``energy_write_pj_per_bit`` (6.86),
       ``energy_read_pj_per_bit`` (8.60) and their sum (15.46 pJ/bit, row
       energy). The datasheet defines the figure.
   * - LR-14
     - culvo_vref was written by a script while every other circuit is
       hand-written.
     - low
     - Hand-written with a local unit subcircuit, and the generator deleted.
     - Rows vref_low, vref_high and vref_steps: 0.7956 V, 1.0044 V and 64
       steps at tt.
   * - LR-15
     - The lane cost about 4 CPU seconds a simulated bit, because each deck
       carried the other direction's idle blocks.
     - medium
     - Each direction's deck holds its own path and only the other
       direction's loads on the pad (``culvo_amp_in``, ``culvo_drv_off``).
       The lane prints CPU seconds of each deck and of the corner.
     - The lane in CI at five corners, with 16 words a direction: read
       deck 906 to 1169 CPU s for 167 simulated bits (5.4 to 7.0 s a bit on
       the loaded CI machine), write deck 290 to 306 s, the model's block
       runs and training 368 to 489 s, 1284 to 1580 s a corner. The read
       deck's operating point takes the older gmin stepping, which saved
       about 165 CPU s a deck. A 12 ns piece of the ss_cold read deck run
       alone cost 155 CPU s, 88 s of it in reading the netlist and
       expanding the kit's per-instance models, and 58 of the 79 s of
       transient in loading its 1,543 BSIM4 instances (about 9 ms a Newton
       iteration). Six variants run side by side (reltol 2e-3, trtol 20,
       device bypass, the trapezoidal method, no KLU, xmu 0.49) took 74 to
       118 s of transient against 79 s for the plain piece run alone, so
       none gave a clear gain. As a speed probe only, one stripe a step in the VREF ladder
       instead of 24 cut it to 119 CPU s. The read deck still misses the
       plan's 2 s a bit, so this finding stays open.
   * - LR-16
     - The documents said only "sampler at VDD/2" for the write sampler.
     - low
     - The bench says that the sampler sits at the centre of the eye
       measured from the same waveform, and prints its phase.
     - The lane at tt prints ``write_sampler_phase_ps`` (314 ps). The
       datasheet says so.
   * - LR-17
     - The lane's codes came from a transistor sweep, not from the logic.
     - high
     - The lane bench runs the model's block runs and training at its
       corner first and takes the codes that the logic found for the lane
       it simulates (lane 7, which carries no drawn offset or skew). A
       training that leaves no codes stops the lane, so its rows are
       missing. The fixed codes of ``lane/codes.txt`` serve only the
       sweep and bring-up.
     - Bench lane at all five corners (rows prbs_write, prbs_read and
       their bit counts, eye_height and eye_width at ss, model_eye_height
       and model_eye_width). ``test_meas`` cases for the result reader.
   * - RR-1
     - A 30 ps amplifier DCD pushes the best VREF out of range and sets the
       flag on a good channel.
     - high
     - DCD budget of 10 ps, separate rising and falling pad-to-slicer
       delays in the model, and flag cases that place the crossing level
       as the slicer sees it.
     - The model bench measures both delays (148 / 150 ps at tt, 194 /
       179 ps at ss_hot, 193 / 158 ps at ss_cold) and runs the flag cases
       0.12 V outside the range, where the flag is now set at all five
       corners. With the present amplifier it stays clear on the nominal
       channel at all five (CI). Before its last change, with the rising
       edge 12 to 35 ps late at the slicer, it was set there at ss_hot,
       ss_cold and ff_cold. The amplifier's DCD still misses 10 ps at
       ss_hot and ff_cold. Training on the nominal channel picks VREF code
       31 at all five corners (CI), inside codes 16 to 47.
   * - RR-2
     - The capacitance that holds the disturbance slows VREF settling.
     - high
     - Ladder sized for sixteen loads, settling measured from real code
       drivers, and a register-set wait after every VREF change (50 word
       clocks by default).
     - ``vref_load`` prints ``vref_settle_ns``: 231, 299, 304, 182 and
       182 ns at tt, ss_hot, ss_cold, ff_cold and ff_hot, under the
       default wait of 400 ns. The logic bench's case "VREF settle and
       swap" measures 416 ns from a VREF change to the strobe enable.
   * - RR-3
     - The limited input level creeps with run length.
     - medium
     - PMOS sinks biased from the limit replica settle the gated node
       within a UI.
     - ``amp`` prints the falling delay after one 1, seven 1s and a long
       high. They agree within 0.8 to 7.7 ps at every corner.
   * - RR-4
     - Re-measuring the sampling-instant table by DQ-edge sweeps for every
       code would cost about 8,000 CPU seconds a corner.
     - high
     - One code-stepping run of the strobe path (fine codes stepped at
       coarse 0 and 15 and composed for the others) and one DQ-edge sweep a
       slicer. The model and the lane print their CPU seconds.
     - The model bench's block runs cost 367 to 563 CPU s a corner
       (``block_cpu_s``) on a loaded machine, and 331 s for the strobe run
       at tt once its operating point took the older gmin stepping. With
       the coarse codes stepped with the gate open, the strobe run costs
       198 to 317 CPU s and the block runs 262 to 468 s. dline now steps
       fine codes 0 and 7 of every tap and costs 322 to 574 CPU s a corner,
       and the offset bench 385 to 391 CPU s for 30 samples (measured with
       signoff's timing of each run, not printed by the benches). The
       amplifier's trim deck costs 10 to 25 CPU minutes at tt and ss_hot and
       had not finished at ss_cold after an hour, so it stays out of CI.

Corner review
-------------

The slice at five corners on the schematic, the crossed corners and the
drawn amplifier were reviewed against a clean-clone CI run, the netlists,
the lane's waveforms and logs, and operating points of the amplifier. The
rows below give each finding with its fix. Figures name their run: ``signoff
sim`` of one bench and corner while the fix was made, and CI where stated.
The driver row (CR-10) was found later, when the IBIS-driven eye was first
compared with the transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - At ff_cold_hrc the amplifier gave 10.07 dB and 0.63 GHz. The limit
       dV = I1·R1 took I1 from the constant-gm mirror and fell to 0.117 V,
       so the input gate sat 51 mV below threshold at VREF.
     - high
     - dV is R1 times the sum of two currents: a VDD/15.7 divider tap
       forced across R2 = 2·R1 by a small PMOS-input OTA (about 57 mV of
       dV), and a 10 uA constant-gm share that keeps part of the
       temperature slope. A pure resistor ratio was tried first and opened
       the gate too far when cold (1.42 dB peaking at ss_cold) and too
       little when hot (1.69 GHz at ss_hot), because the gate's
       subthreshold conductance goes as exp(dV/nUt). dV is 0.146 to
       0.189 V over the corners. The limit OTA's mirror is 6 um and the
       sinks draw about 22 uA.
     - ``culvo_cross`` row amp_bandwidth at all nine crossings (2.04 GHz
       at the least, ff_cold_hrc). ``culvo_amp.toml`` row
       amp_drawn_bandwidth on the extracted netlist. The peaking this
       brought at ss_cold_hv is in the design notes.
   * - CR-2
     - The model's decision delay is 51.9 ps against 90.3 ps in the lane
       at ss_hot, and its late margin 233 against 177 ps. No locked row
       compared the margins.
     - high
     - The model's decision delays are measured as the lane measures its
       own, by a 100 mV step bisected across one clk and one clkb edge that
       the strobe run recorded with culvo_des as their load, and the edge
       run takes VREF from culvo_vref with the slice's MIM. The model takes
       its margins for the row as the lane does, from its eye without
       jitter and noise at both slicers' decision instants.
       The lane prints ``model_margin_error_ps``, the worse of the early and
       late differences at the trained code. In CI of commit 981336f the
       row reads 2.1, 19.2, 10.8, 3.0 and 15.6 ps at tt, ss_hot, ss_cold,
       ff_cold and ff_hot (design notes).
     - Row model_margin at the five corners of ``culvo.toml``.
   * - CR-3
     - prbs_write, prbs_read and the amp rows name the extracted amplifier
       but were judged on its schematic. The read deck's operating point
       failed at ff_cold in a trial on the merged netlist.
     - high
     - ``culvo.toml`` carries the amplifier's layout key with the merged
       extracted netlist, so the amp, offset, model and lane benches
       simulate it for both copies. At ff_cold no gmin stepping converges
       on the lane decks with either amplifier netlist, and the ladder,
       deserialiser, culvo_clk and culvo_dly each fail it alone too. The
       decks reach their point by source stepping or ngspice's transient
       operating point, which agree within 0.1 mV. The earlier failure of
       all three could not be reproduced.
     - Rows prbs_write, prbs_read, amp_gain, amp_bandwidth, amp_peaking,
       eye_height, eye_width, model_eye_height and model_eye_width in CI,
       whose values say which netlist they came from.
   * - CR-4
     - The write deck drove its aggressors from PWL sources with 60 ps
       edges through 40 ohm.
     - medium
     - Two culvo_drv at slew codes 2 and 3, each through its own
       culvo_pad, driven with PRBS7 shifted by 43 and 86 bits. The read
       half's energy run drives the channel with the slice's culvo_drv.
     - Row prbs_write at every corner in CI.
   * - CR-5
     - culvo_c2c gives -25.2 ps of duty error at sf_cold and the strobe
       path 36.6 ps, against 25 ps. Both slicers take the two edges of
       one strobe, so the odd sampling point moves.
     - medium
     - Two culvo_c2c on swapped inputs, each with its own culvo_dly on the
       shared code, and culvo_clk makes clk and clkb from the rising edges
       of the two lines through identical branches. Five dummy flops on
       clkb in culvo_des match clk's eight clock pins. The dline bench now
       starts at the RDQS pads with the strobe amplifier and prints the
       odd sampling point's offset as ``duty_error_ps``.
     - Row strobe_duty_error in ``culvo.toml`` (five corners) and in
       ``culvo_cross.toml`` (nine crossings), row c2c_duty_error (the
       converter pair) at sf_cold and fs_hot, and the unit tests of
       ``worst_offset`` and ``dline_report``.
   * - CR-6
     - The kickback budget measured the excursion at the decision, which
       no decision sees. Under 1 mV of 32 mV is left when the other
       slicer samples.
     - medium
     - The amp bench prints ``kickback_other_mv``, the largest move of
       the amplifier's output from one slicer's sampling instant to the
       other's, half a period later, in the twenty ones of its pattern
       with both slicers on complementary clocks. The figure at the
       decision (``kickback_mv``, 31.0 mV at tt and 40.8 mV at ff_cold)
       is still printed and bounds nothing. A run with one slicer clocked
       alone showed why the two differ: the output then stepped by about
       85 mV between the evaluating and precharging phases at ss_hot,
       because each slicer's kick as it evaluates is met by the other's
       as it resets. No bench yet shows the slicer resolving 5 mV with the
       amplifier as its source (``slicer_5mv_from_amp`` in
       ``signoff/pending``).
     - ``culvo_cross`` row amp_kickback, now on ``kickback_other_mv``
       within 5 mV: 0.39 to 1.40 mV at the nine crossings (schematic).
       The amp bench of ``culvo.toml`` by ``signoff sim`` at all five
       corners on the extracted amplifier: 0.62 mV at tt, 0.58 at ss_hot,
       0.42 at ss_cold, 2.17 at ff_cold and 0.90 at ff_hot.
   * - CR-7
     - With the gate repaired, ff_cold_hrc still gives about 10.5 dB,
       because the pair is in weak inversion and the constant-gm tail
       falls as 1/(µCox·R²).
     - medium
     - None yet. A tail current of its own would take the loads' gm off
       the 1/R tracking that keeps the response flat at both slow corners,
       and a 2-bit tail trim from a resistor measurement is the remaining
       option.
     - ``culvo_cross:spec:amp_gain`` in ``signoff/pending`` with its
       figure.
   * - CR-8
     - At tt with the slicer's balanced level at 1.02 V, training ended at
       VREF 31 with no flag, at a combined eye of 0.922 UI against 0.941 UI
       at VREF 63, while the row's case puts the centre 0.12 V beyond the
       range. The smallest offset that sets the flag was not measured, a
       failed training printed no lane's result and still printed eye
       figures, and the nominal training set the flag at tt and ff_cold.
     - low
     - The model bench finds the flag's onset at each end of the range by
       a 5-step bisection of the memory end's offset (5 mV) and prints
       ``flag_guard_above_mv`` and ``flag_guard_below_mv``. On the
       balanced level the flag is set from 10 to 30 mV inside the top of
       the range and from 55 to 100 mV beyond the bottom. After training
       the model prints each lane's result from STATUS and FAIL_LANES, and
       a failed training prints no eye figure. The flag on the nominal
       channel (now tt, ss_cold and ff_cold) is not repaired. It follows
       from the model's falling edges reaching the slicer 19 ps after the
       rising ones at tt, where the lane has them 3.9 ps before, and stands
       in ``signoff/pending`` (row ``flag_guard_band``).
     - The model bench by ``signoff sim`` at the five corners on commit
       3e3e46b (guard band, lane results). Logic bench cases "flag guard
       band, 10 mV in" (passes) and "flag guard band, 10 mV out" (a listed
       miss, because the bench's lane model leaves the flag clear 5 mV
       under code 63). Unit tests of ``flag_onset`` and ``lane_outcome``
       in ``tests/test_model.cpp``.
   * - CR-9
     - CI used 10,582 CPU s on an idle eight-core machine, which leaves no
       room on two cores.
     - high
     - ``.ci/run`` prints its CPU seconds, and every bench prints
       ``cpu_s``. The VREF ladder has 403 stripes instead of 1,532, with a
       bypass beside its taps. The model's block runs keep only the
       waveforms they measure, run at reltol 5e-3 except the edge run,
       and take the VREF table from one dc sweep. The crosstalk deck has a
       10 ps step limit instead of 5 ps. The logic bench's lane model
       resolves a byte of samples at once. Before and after figures are in
       the design notes.
     - The CPU seconds printed by ``.ci/run``: 10,602 in CI of commit
       40cdbef, 12,969 in CI of 02d3f21, 11,308 in a clean-clone CI of
       981336f and 11,085 in one of 615cf87. In CI of 981336f the lane's
       decks cost 682 to 732 CPU s a corner (1,217 at ff_cold) and its
       model 423 to 667, against 600 for the whole bench; in CI of
       615cf87 dline cost 321 and 451 against 150 (``lane_cpu`` and
       ``bench_cpu`` in ``signoff/pending``). The model fault now takes the
       block runs from the cache, and the duty row runs a 32 ns deck instead
       of dline at fourteen corners. This finding stays open.
   * - CR-10
     - culvo_drv's stagger nodes did not finish their swing within a bit
       at ss_hot (lag3 531 mV short at code 2), because their MIM loads sat
       behind transmission gates of several kilohms. A falling edge after
       a single 1 came 83 ps early at the pad, and the IBIS-driven write
       eye read 0.966 UI against the transistors' 0.787 UI (22.7 %).
     - high
     - Each of segments 1 to 3 has a delay cell: code-enabled legs charge
       a ramp node against transistor gate capacitance with no switch in
       between, and a data-gated completion stack takes the ramp to the
       rail, so no node carries the bits before it.
     - Row ibis_eye_width at tt, ss_hot and ff_cold (0.47, 1.17 and
       1.01 % by ``signoff sim``). No bench prints the stagger nodes'
       residual swing; the deck in the design notes shows every node within
       43 mV of its rail at the end of each bit.
   * - CR-11
     - No pin carried the strobe copy's level, so a chip's strobe
       calibration ends in fail code 1.
     - high
     - culvo_c2c's gated level leaves culvo_slice as ``stb_level``.
     - Row strobe_cal_residual (model level run).
