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

Run: ``make lane`` (``signoff sim signoff/culvo.toml lane --corner tt``),
with both aggressors switching and the codes of ``lane/codes.txt``. Each
direction compares 136 bits out of 167 simulated, so the run shows these bits
error-free and proves no error rate. The waveforms are the deterministic
transient of the schematic with estimated wire loads; ngspice adds no device
noise, and the sources have no jitter.

.. list-table::
   :header-rows: 1

   * - Figure (lane bench, tt)
     - Value
     - Specification
     - Source
   * - PRBS7 write errors / bits compared
     - 0 / 136
     - 0 max / 127 min
     - schematic
   * - PRBS7 read errors / bits compared
     - 0 / 136
     - 0 max / 127 min
     - schematic
   * - Bits simulated, each direction
     - 167
     - 
     - 
   * - Read eye at the data slicer input, height
     - 443 mV
     - 120 mV min at ss
     - schematic
   * - Read eye at the data slicer input, width at 0 V
     - 0.61 UI
     - 0.55 UI min at ss
     - schematic
   * - Sampling margin, early / late (from the slicer clock crossing)
     - 98 / 194 ps
     - 
     - schematic
   * - Write eye at the memory pad, height / width at VDD/2
     - 1798 mV / 0.89 UI
     - 
     - schematic
   * - Energy: write / read / strobe path
     - 2.37 / 1.63 / 4.09 pJ/bit
     - 
     - 
   * - Energy per bit, sum
     - 8.10 pJ/bit
     - 48 pJ/bit max at tt
     - schematic

.. image:: plots/read_eye_tt.png

The channel's loss against frequency is in ``plots/channel_loss.png``.


Block figures
-------------

All block figures are schematic, from ``signoff sim signoff/culvo.toml BENCH
--corner CORNER`` on the files as committed (the delay line's from the same
command on the same netlists). Empty cells were not run.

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
   * - Read amplifier (amp)
     - gain_db
     - 13.62
     - 14.12
     - 12.58
     - 12.13
     - 13.70
     - 12 min at ss
   * - 
     - bandwidth_ghz
     - 3.13
     - 1.91
     - 2.29
     - 4.45
     - 3.02
     - 1.5 min at ss
   * - 
     - peaking_db
     - 1.38
     - 0.12
     - 0.51
     - 2.40
     - 0.77
     - 1 max at ss
   * - 
     - out_cm_v
     - 0.885
     - 0.775
     - 0.819
     - 0.997
     - 0.913
     - 
   * - 
     - tail_margin1_v / tail_margin2_v
     - 0.086 / 0.152
     - 0.012 / 0.002
     - 0.014 / 0.059
     - 0.179 / 0.308
     - 0.152 / 0.196
     - 
   * - 
     - delay_rise_ps / delay_fall_ps
     - 128 / 280
     - 152 / 316
     - edge missed
     - 109 / 217
     - 106 / 178
     - 
   * - 
     - cin_ff
     - 112
     - 109
     - 103
     - 111
     - 112
     - 
   * - 
     - current_ma (one copy)
     - 0.83
     - 0.87
     - 0.48
     - 0.85
     - 1.40
     - 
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
   * - 
     - settle_ns
     - 29.6
     - 39.7
     - 41.7
     - 21.8
     - 23.8
     - 
   * - Channel and pad (channel)
     - loss_db / coupling_pct / pad_ff
     - 2.05 / 10.1 / 203.1
     - 
     - 
     - 
     - 
     - 2.0 / 10 / 200 min at tt
   * - Crosstalk (xtalk)
     - fext_pct
     - 5.28
     - 
     - 
     - 5.28
     - 5.28
     - 12 max at ff
   * - Delay line and clock (dline)
     - range_ui
     - 3.40
     - 4.68
     - 4.65
     - 2.50
     - 2.72
     - 1.0 min at ff
   * - 
     - tap_ps / fine_range_taps
     - 113 / 1.13
     - 156 / 1.07
     - 155 / 1.21
     - 83 / 1.08
     - 91 / 1.14
     - 
   * - 
     - fine_reversal_ps / min_pulse_ps
     - 17 / 533
     - 14 / 549
     - 36 / 532
     - 7 / 511
     - 14 / 535
     - 
   * - 
     - duty_error_ps / swap_shift_ps
     - 5.2 / 510
     - 24.5 / 502
     - 27.8 / 514
     - 6.0 / 514
     - 15.8 / 504
     - 
   * - Strobe converter (c2c)
     - delay_ps / duty_error_ps
     - 196 / 4.0
     - 249 / 17.2
     - 229 / -10.3
     - 153 / -5.6
     - 179 / 14.4
     - 
   * - Slicer (slicer)
     - tcq_ps at 5 mV, worst common mode
     - 312
     - 368
     - 418
     - 267
     - 262
     - 
   * - Driver (drv)
     - rout_ohm / edge_ps (code 2)
     - 41.0 / 84.0
     - 54.5 / 115.9
     - 54.3 / 116.7
     - 35.4 / 62.8
     - 39.8 / 69.2
     - 
   * - 
     - edge_code0_ps / edge_code3_ps
     - 136 / 54
     - 184 / 80
     - 200 / 67
     - 103 / 39
     - 106 / 50
     - 

The deserialiser and serialiser timing benches answer review findings DR-2 and
DR-9. ``make block-timing`` runs them at tt, ss_hot and ff_cold and records
the output in ``runs/``.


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
