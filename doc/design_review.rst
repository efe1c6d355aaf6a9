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
     - The lane prints ``margin_early_ps`` and ``margin_late_ps`` (98 and
       194 ps at tt). The tt sweep in ``lane/codes.txt`` shows the slicer
       deciding 40 to 50 ps after its clock crossing. The model and its timing
       tables are not built yet (rows model_eye_height, model_eye_width
       pending).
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
       model and logic cases with the eye at each end of the range are not
       built yet.
   * - DR-5
     - Code changes on a running strobe make runt pulses, and a two-word wait
       checks words from the previous point.
     - high
     - Every code change gates the strobe in culvo_clk (enable retimed on the
       delayed strobe), then resets the DES divider and re-centres the FIFO.
       The wait is the read latency plus two words.
     - ``benches/dline.sp`` prints ``min_pulse_ps`` over gated code changes.
       The logic-bench case is not built yet.
   * - DR-6
     - The width changes by about 1 ps per VREF code, so the out-of-range flag
       depends on grid alignment.
     - high
     - Superseded by SR-4 below.
     - Logic not built yet (row vref_out_of_range_flag pending).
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
       launch, no bit error). The flow rows are pending.
   * - DR-10
     - One 6-bit trim leaves half the two slicers' offset difference and has
       too small a window over temperature.
     - medium
     - A 7-bit trim, slicers sized for an offset sigma under 6 mV, votes from
       both slicers, and the worse slicer reported.
     - Row offset_trimmed over 30 samples (offset bench not built yet,
       pending).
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
     - The lane releases ``rst_n_rx`` before ``en``. The logic and its bench
       case are not built yet (listed in ``signoff/pending``).
   * - SR-2
     - Calibrating the strobe copy with cal asserted stops the slicers'
       clock, so the votes never change sign.
     - high
     - culvo_amp has a ``vcal`` input, and cal ties both stage-1 gates to it
       (VREF in the slice), so the strobe copy sees a quiet input. The logic
       votes on culvo_c2c's static output through a synchroniser.
     - The amplifier's cal gates are built. The synchroniser, the logic and
       its bench case are not built yet.
   * - SR-3
     - The two swap states overlap by an unknown amount, so joining them in
       code order can centre training on an eye edge.
     - high
     - culvo_dly spans at least 2 UI at the fast corners and the search runs
       in one swap state, accepting only an eye whose two edges are both
       found.
     - ``benches/dline.sp`` ``range_ui`` at ff_cold and ff_hot. The search
       is not built yet.
   * - SR-4
     - The out-of-range flag needs a width change that the eye's own slope
       rules out, so a centre just outside the range is not flagged.
     - high
     - At VREF codes 0 and 63 the errors are sorted by expected transition to
       find the rising and falling crossing delays, and the flag is set when
       their order is the same at both codes.
     - Logic not built yet (row vref_out_of_range_flag pending).
   * - SR-5
     - culvo_des changes q just after ck250_rx rises, and the logic's clock
       tree delays its own capture past that, while the flow constrains only
       outputs.
     - high
     - The logic captures q on the falling edge of ck250_rx, and the flow
       constrains these inputs with culvo_des's delays at slow and fast.
     - The lane takes its read words on the falling edge of ck250_rx. The
       logic and flow are not built yet.
