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

Benches
-------

Measure lines taken as figures
   ``.meas`` prints its own ``name = value`` line, which signoff reads as a
   figure. The amp and crosstalk benches compute their figures with vector
   operations and print only the named figures.
