Design notes
============

Each entry is a design failure met while building the slice: what was seen,
why, what changed and the run that showed it. Runs named ``signoff sim``
were made from the repository root.

Read amplifier
--------------

Low bandwidth from the input gates
   The first cut reached 0.3 GHz, then 0.8 GHz. Standard-VT transmission
   gates at mid-rail had 2 to 14 kohm of on-resistance at ss_cold. They became
   LVT gates. Run: ``signoff sim signoff/culvo.toml amp --corner ss_cold``.

No peaking with short loads
   With L = 0.15 um loads the load's Cgs was too small for the gate resistor
   to give any inductive peaking. The loads became L = 0.5 um. Run: the amp
   bench at tt.

Wrong device parameters with narrow fingers
   Devices with nf > 1 whose finger width falls in another model bin than the
   total width gave "Dsub/Pclm negative" errors, or silently extrapolated
   parameters (trim DAC unit, bias core). Fingers are now at least 7 um wide,
   and narrow arrays use m=. Run: ngspice exploration decks of the trim DAC.

Trim step 17 times larger at one corner than another
   DAC units at L = 0.15 um under an L = 0.5 um mirror gave 0.06 to 1.0 mV a
   step across corners. The units are now L = 0.5 um. Run: trim sweep at all
   five corners.

Bias stuck at 1 uA at ss_cold
   The PMOS and NMOS diode stack of the constant-gm core was starved at
   1.71 V, and the start-up device shorted pb to nb, so the core sat in its
   second state. The mirror became W = 40 / L = 0.5 um and the start-up now
   pulls pb to vss. Run: bias start-up from a 1 us supply ramp at all five
   corners.

Gain 3 dB lower at ss_cold than at ss_hot
   The stage-1 bleed at L = 0.25 um fell a quarter short at cold, so the
   loads carried the DAC's common-mode current. The bleed is now L = 0.5 um.
   Run: ``signoff sim signoff/culvo.toml amp --corner ss_cold``.

Tail margins read too high
   ``alter`` of a source's dc value to an expression was silently ignored,
   so the first tail margins were taken at the wrong VREF (0.18 V instead of
   0.057 V at ss_cold). The low VREF now has its own source. Run: the amp
   bench at ss_cold.

Falling DQ 200 ps slower than rising
   With full-swing DQ against VREF the stage-1 tail node (about 50 fF of pair
   source) had to slew down from about 1.1 V on the tail current alone, so
   the delay was 226 ps rising and 423 ps falling at tt. The input gates
   became NMOS-only LVT devices, whose high level stops about a threshold
   below VDD, the pair shrank to 60/0.15 um with 250 uA of tail, and a small
   capacitively coupled pull-down on the tail node helps each falling edge.
   The delay is now 142 ps rising and 203 ps falling at tt, and the worst
   spread is 86 ps at ss_cold, still over the 30 ps aimed at. Run: the amp
   bench's ``delay_rise_ps`` and ``delay_fall_ps`` at all five corners.

Input capacitance of 0.43 pF
   The 77 um transmission gates loaded the pin with about 430 fF on top of
   the 200 fF pad. The NMOS-only gates brought it to 83 to 96 fF (103 to
   112 fF with the equal gates described under Lane). Run: the amp bench's
   ``cin_ff``.

Bandwidth lost through the NMOS input gate
   An NMOS-only gate in front of the large first pair dropped the bandwidth
   to 0.82 GHz at ss_cold. The smaller pair restored it. Run: the amp bench at
   ss_cold.

Strobe converter
----------------

No output at ss_cold
   The first culvo_c2c took its bias from an inverter trip point, which
   nearly stops conducting at ss_cold (about 80 uA against 745 uA at tt), and
   at 1.3 V common mode its PMOS pair had 0.41 V of headroom. The new
   converter has an LVT NMOS pair with a tail mirrored from a poly-resistor
   reference, and mirrored outputs joined by a weak latch. It now switches in
   every case of the bench at every corner, but its delay is 153 to 249 ps
   against the 80 to 100 ps planned. Run: ``signoff sim signoff/culvo.toml c2c
   --corner ss_cold``.

VREF ladder
-----------

Ladder too slow to settle
   A ladder of 543 units of four parallel stripes carried about 4 pF of
   poly-to-substrate capacitance and settled in 61.6 ns at tt. Each end
   became thirty stripes in series, and settling is 29.6 ns at tt and at most
   41.7 ns at ss_cold. Run: ``signoff sim signoff/culvo.toml vref --corner
   tt``.

Parallel resistors written as m=
   The kit's res_high_po subcircuit gives the same resistance with ``m=6``
   as without, so parallel stripes are written out one a line (MOSFETs do
   take ``m=``). Run: a two-resistor ngspice check of ``m=``.

Standard-VT tap switches at ss_cold
   A standard-VT transmission gate at 0.9 V measured 377 kohm um at ss_cold,
   so a six-level tree could not settle. The tap select is two levels of LVT
   gates with the PMOS twice the NMOS width.

Pad and driver
--------------

Transient stopped by the ESD diode models
   The pd2nw diode's internal series resistance is used unscaled as 0.6
   nohm, which gave a false 188 uA leak and "timestep too small" errors. It
   is set to 0, as the kit's own ESD wrappers do. The pw2nd diode's sidewall
   term stopped every transient at 0.1 V of forward bias, so its perimeter is
   folded into its area. Run: the drv bench at ff_cold, code 3.

Segments fighting at slow slew codes
   With staggered turn-off, the slow segments fought the fast ones and code 0
   drew 7.6 pC a cycle against 3.2 pC at code 3. Every segment now turns off
   at once and only turn-on is staggered (3.1 to 3.6 pC at every code). Run:
   a drv exploration deck at tt.

Serialiser and flop
-------------------

Flop clk-to-q over budget
   The first culvo_dff gave 191 and 217 ps at ss_hot (rise and fall). The
   reset NOR behind the slave gate had series PMOS, and the slave keeper
   fought the new value until clkb fell. A pre-settled inverter now drives q
   through the slave gate, qb comes from a NAND with rst_n, and the keeper
   closes through qb (98 ps at ss_hot). Run: ``signoff sim
   signoff/culvo.toml ser_timing --corner ss_hot``.

Reset released into a clock edge
   With its synchroniser on the falling edge, culvo_ser's internal reset rose
   70 ps before a ck1 edge at tt. The synchroniser moved to the rising edge
   with a larger buffer, and the reset now releases 0.2 to 0.35 ns after the
   edge. Run: the ser_timing bench at tt.

Slicer and deserialiser
-----------------------

Slicer decision set by its own history
   The NAND latch's stack gated by the latch state made the load on the
   StrongARM outputs depend on the last decision, so the slicer stuck at
   +-5 mV. The outputs moved to the bottom of each NMOS stack. Run: slicer
   exploration deck at tt.

No decision at 1.3 V common mode at the slow corners
   The 1 um precharge devices left the output near 1.2 V after 500 ps. They
   are now 3 um on the pair drains and 2 um on the outputs. Run:
   ``signoff sim signoff/culvo.toml slicer --corner ss_hot``.

Word clock too slow to load
   A culvo_dff output alone took 480 ps to bring ck250_rx to mid-rail, which
   left 136 ps of hold on the load flops at tt. A two-inverter buffer in
   culvo_des drives it now (320 ps of hold). Run: ``signoff sim
   signoff/culvo.toml des_timing --corner tt``.

Channel
-------

Loss under the row
   At 8.05 ohm/mm the trace lost 1.90 dB at 1 GHz. The DC resistance became
   8.8 ohm/mm, and L and C moved to 0.36 nH/mm and 0.13 pF/mm so that the
   effective permittivity stays that of the oxide. Run: ``signoff sim
   signoff/culvo.toml channel --corner tt`` (2.05 dB).

Pad capacitance under the row
   The pad first measured 197.4 fF at 0.9 V, under the 200 fF row, and its
   diodes were enlarged (203 fF). Run: the channel bench at tt.

Lane
----

Strobe at a 16 % duty cycle
   The first read sweep at tt gave 8 to 13 errors in 48 to 56 bits at most
   coarse taps, with sampling margins that looked healthy. The slicer clock
   was high for only 164 ps of its 1 ns period. The strobe amplifier's
   outputs averaged 0.83 and 1.06 V, because the data amplifier had been
   made pseudo-differential with a 10 um input gate on inp, a 40 um gate on
   inn and a tail boost on the inp side only, while the strobe copy swings
   both inputs. Both input gates are now 20 um and each side has its own
   boost, which gives a 502 ps high time at the strobe amplifier and 493 ps
   at clk. Runs: the first ``make sweep-codes`` at tt, and a 20 ns read deck
   probing ``xs.stb_p``, ``xs.stb_n`` and ``xs.clk``.

Data amplifier slower on falling DQ again
   The equal input gates bring back part of the falling-edge delay (128 ps
   rising, 280 ps falling at tt) and the amp bench misses an isolated bit at
   ss_cold. Peaking at ss_cold is 0.5 dB and the slow-corner rows still hold.
   This is open and is listed in ``signoff/pending`` under the eye rows.
   Run: the amp bench at tt, ss_hot and ss_cold.

Eye width taken away from the threshold
   The first eye measurement took the width where the lowest one lay above
   the highest zero, at any level. At tt the slicer input's crossing sits
   about 150 mV above 0 V, because the amplifier is faster on rising DQ, so
   that figure read 0.92 UI while the eye at the slicer's 0 V threshold is
   0.61 UI wide. Width, edges and centre are now taken at the threshold (unit
   test ``eye_off_threshold``), and the sweep and lane figures were measured
   again from the same waveforms. Run: ``make lane`` at tt and the sweep of
   ``make sweep-codes``.

Slicer decides after its clock crossing
   In the tt sweep a tap reads with errors once its late margin, taken from
   the slicer clock's 50 % crossing, falls under about 50 ps, while taps with
   early margins down to -31 ps read clean. The decision instant is therefore
   about 40 to 50 ps after the crossing, as review finding DR-1 expects. The
   sweep picks the middle of the longest run of error-free taps rather than
   the widest margin for that reason. Run: ``make sweep-codes`` at tt.

Deserialiser hold margin after the flop change
   The faster culvo_dff cut the shift flops' hold margin in the des_timing
   bench from 106 to 166 ps down to 26 to 38 ps (26 ps at ff_cold). It is
   still positive at tt, ss_hot and ff_cold, and no word error was seen, but
   it is thin. Run: ``make block-timing``.

Lane too slow at a 2 ps step
   With ``tran 2p`` a read run cost about 19 CPU seconds a simulated
   nanosecond, and the first bring-up read took 21 minutes. The step is now
   10 ps with KLU, the runs stop once 136 bits a direction are compared, and
   the write run places its words from culvo_ser's documented reset phase
   instead of a separate probe run. It still costs about 4 CPU seconds a
   simulated bit, so each of the two runs takes 11 to 12 minutes of one
   thread, over the 10 minutes aimed at. Device evaluation dominates: a
   longer step, looser tolerances, a softer channel model and a plain
   resistor VREF ladder each changed a 14 ns run by 3 % or less. Runs: 6 ns
   and 14 ns timing decks of the read and write lanes, and ``make lane``
   (23 CPU minutes for both runs).

Benches
-------

Measure lines taken as figures
   ``.meas`` prints its own ``name = value`` line, which signoff reads as a
   figure. The amp and crosstalk benches compute their figures with vector
   operations and print only the named figures.
