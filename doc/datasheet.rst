Culvo data-pin slice
====================

Culvo is the host side of one HBM-style data pin on SKY130. It serialises an
8-bit word at 250 MHz to 2 Gb/s on write, and on read it amplifies the pin
against VREF, slices it on both edges of the forwarded 1 GHz strobe and
deserialises it back to 8 bits at 250 MHz. The logic (not built yet) makes 16
bits at 125 MHz from two such words. Every block of the data and strobe path
is a transistor netlist on the kit's 1.8 V devices.

Every figure below says where it comes from. *Schematic* means a simulation
of the hand-written netlists with estimated wire loads. Nothing is drawn or
extracted yet, and no figure comes from the model.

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
     - 3 mm interposer trace between two aggressors, 2.05 dB at 1 GHz,
       200 fF of pad and ESD at each end (bench model)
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

Energy per bit
--------------

The lane measures each supply net over a whole number of bits of its own run,
after the settling words. ``energy_pj_per_bit`` is the write path's energy per
bit in the write run plus the read path's and the strobe path's energy per bit
in the read run. A pin carries one direction at a time, so this sum counts
both directions for every bit and is an upper bound. The write part includes
the charge that the driver puts into the channel and the memory-end pad. The
pads' ESD diodes sit on vdd_tx (data) and vdd_stb (strobe).

Lane results
------------

LANE_TABLE

Block figures
-------------

BLOCK_TABLE

Codes used by the lane
----------------------

Until the logic trains the slice on the model, the lane runs with fixed codes:
VREF code 32 (0.90 V at 1.80 V), both trims at 64, swap 0, slew code 2, and
the coarse delay tap chosen by a read sweep at tt over all 16 taps with the
fine code at 0. The sweep and its result are in ``lane/codes.txt``, written by
``make sweep-codes``. The lane therefore runs only at tt for now, and every
other corner's lane row is pending.

Known limits
------------

- The data amplifier's delay differs between rising and falling DQ (128 and
  280 ps at tt, schematic), which costs eye width. In its own bench at
  ss_cold it misses an isolated bit.
- culvo_c2c takes 153 to 249 ps over the corners, against 80 to 100 ps
  planned, and its duty-cycle error reaches 17 ps at ss_hot.
- The slicer needs 312 ps to resolve 5 mV at a 0.75 V input common mode at
  tt, and 417 ps at ss_cold.
- The delay line's duty-cycle error is 68 to 70 ps at the slow corners.
- Driver output capacitance (75 fF) adds to the 203 fF pad on the host pin.
- No mismatch run, no layout, no ESD clamping run.
- A lane run proves no low error rate: it compares 136 bits a direction.
