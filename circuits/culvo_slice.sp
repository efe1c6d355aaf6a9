* culvo_slice: one data-pin slice with its strobe path (parent netlist)
.subckt culvo_slice dq_pad rdqs_t_pad rdqs_c_pad
+ d0 d1 d2 d3 d4 d5 d6 d7 ck1g rst_n_tx ck250_tx
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx stb_level rst_n_rx
+ slew0 slew1 oe cal cal_stb
+ vref0 vref1 vref2 vref3 vref4 vref5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ strim0 strim1 strim2 strim3 strim4 strim5 strim6
+ coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 swap en
+ vdd_tx vdd_rx vdd_stb vss

xtx d0 d1 d2 d3 d4 d5 d6 d7 ck1g rst_n_tx ck250_tx slew0 slew1 oe dq_core vdd_tx vss culvo_slice_tx
xpdq dq_pad dq_core vdd_tx vss culvo_pad
xrx dq_core rdqs_t_pad rdqs_c_pad q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx stb_level rst_n_rx cal cal_stb
+ vref0 vref1 vref2 vref3 vref4 vref5 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ strim0 strim1 strim2 strim3 strim4 strim5 strim6 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2
+ swap en vdd_rx vdd_stb vss culvo_slice_rx

* wire estimate, pad to driver and amplifier input, about 100 um on metal 3
cw_dq_core dq_core vss 20f
.ends culvo_slice
