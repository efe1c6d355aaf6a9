* culvo_des: 1:8 deserialiser and ck250_rx divider (parent netlist)
.subckt culvo_des d_r d_f clk clkb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd vss

* even bits, rising slicer
* d_r moves one slicer clk-to-q after the same clk edge, which is the hold margin of xeven0
xeven0 d_r clk vdd even0 even0_b vdd vss culvo_dff
xeven1 even0 clk vdd even1 even1_b vdd vss culvo_dff
xeven2 even1 clk vdd even2 even2_b vdd vss culvo_dff
xeven3 even2 clk vdd even3 even3_b vdd vss culvo_dff

* odd bits, falling slicer
* d_f is taken on clkb, a full strobe period after the falling slicer's own clock edge,
* because a slow decision at 5 mV leaves too little of the half period to clk. odd_f
* then has half a period to reach xodd0, so an odd bit shifts in beside the even bit after it.
xoddf d_f clkb vdd odd_f odd_f_b vdd vss culvo_dff
xodd0 odd_f clk vdd odd0 odd0_b vdd vss culvo_dff
xodd1 odd0 clk vdd odd1 odd1_b vdd vss culvo_dff
xodd2 odd1 clk vdd odd2 odd2_b vdd vss culvo_dff
xodd3 odd2 clk vdd odd3 odd3_b vdd vss culvo_dff

* word clock, /4 twisted ring on clkb
* The divider runs on clkb so that the load edge falls midway between two shifts.
* rst_n low holds both stages at 0. After rst_n rises, ck250_rx first rises on the
* first rising edge of clkb, which is 0.5 clk cycle after the first rising edge of
* clk when the strobe restarts on clk, and then every 4 clk cycles.
* The divider has no synchroniser, so rst_n must rise while the strobe is gated.
xdiv0 div1_b clkb rst_n div0 div0_b vdd vss culvo_dff
xdiv1 div0 clkb rst_n div1 div1_b vdd vss culvo_dff

* clkb dummy loads
* clk clocks eight flops and clkb three, so five flops with their data held low are hung on
* clkb. Each slicer clock then drives the same load, and its rising edge leaves culvo_clk with
* the same delay.
xclkb_load0 vss clkb vdd clkb_load0 clkb_load0_b vdd vss culvo_dff
xclkb_load1 vss clkb vdd clkb_load1 clkb_load1_b vdd vss culvo_dff
xclkb_load2 vss clkb vdd clkb_load2 clkb_load2_b vdd vss culvo_dff
xclkb_load3 vss clkb vdd clkb_load3 clkb_load3_b vdd vss culvo_dff
xclkb_load4 vss clkb vdd clkb_load4 clkb_load4_b vdd vss culvo_dff

* word clock buffer
* A flop output alone took 480 ps to bring ck250_rx to mid-rail, which put the load
* edge back next to the shift edge. The last stage drives the load clocks and spine, about 75 fF.
xbufp1 div0_n div0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbufn1 div0_n div0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xbufp2 ck250_rx div0_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufn2 ck250_rx div0_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* parallel load, q0 is the oldest bit
* Behind the extra odd stage the oldest bit of a word is an odd one.
xload0 odd3 ck250_rx rst_n q0 q0_b vdd vss culvo_dff
xload1 even3 ck250_rx rst_n q1 q1_b vdd vss culvo_dff
xload2 odd2 ck250_rx rst_n q2 q2_b vdd vss culvo_dff
xload3 even2 ck250_rx rst_n q3 q3_b vdd vss culvo_dff
xload4 odd1 ck250_rx rst_n q4 q4_b vdd vss culvo_dff
xload5 even1 ck250_rx rst_n q5 q5_b vdd vss culvo_dff
xload6 odd0 ck250_rx rst_n q6 q6_b vdd vss culvo_dff
xload7 even0 ck250_rx rst_n q7 q7_b vdd vss culvo_dff

* wire estimates
* shift links are about 20 um of metal 1 and 2, each also runs to its load flop
cw_odd_f odd_f vss 2f
cw_even0 even0 vss 3f
cw_even1 even1 vss 3f
cw_even2 even2 vss 3f
cw_even3 even3 vss 3f
cw_odd0 odd0 vss 3f
cw_odd1 odd1 vss 3f
cw_odd2 odd2 vss 3f
cw_odd3 odd3 vss 3f
cw_div0 div0 vss 2f
cw_div0_n div0_n vss 1f
cw_div1_b div1_b vss 2f
* ck250_rx spans the 8 load flops, about 100 um
cw_ck250_rx ck250_rx vss 15f
.ends culvo_des
