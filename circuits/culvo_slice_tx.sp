* culvo_slice_tx: write half of the slice, serialiser and driver up to the DQ pad's core net (parent netlist)
.subckt culvo_slice_tx d0 d1 d2 d3 d4 d5 d6 d7 ck1g rst_n_tx ck250_tx slew0 slew1 oe dq_core vdd_tx vss

xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rst_n_tx ser_out ck250_tx vdd_tx vss culvo_ser
xdrv ser_out slew0 slew1 oe dq_core vdd_tx vss culvo_drv

* wire estimate, serialiser mux to driver input
cw_ser_out ser_out vss 5f
.ends culvo_slice_tx
