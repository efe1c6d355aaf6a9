* culvo_ser: 8:1 serialiser, 8:4 on ck250, 4:2 on ck500, 2:1 on both ck1g phases
.subckt culvo_ser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rst_n dout ck250_tx vdd vss

* Timing seen by a testbench
* rst_n is synchronised to ck1g by two flops. When rst_n rises between 0.2 ns and 0.95 ns
* after a rising ck1g edge, ck250_tx first rises with the third rising ck1g edge after the
* release, about 0.4 ns (ff_cold) to 0.6 ns (ss_hot) behind that ck1g edge, and then every
* fourth edge.
* A word launched by the logic on one rising ck250_tx edge is captured on the next one, a
* full cycle later, because the logic's outputs can arrive up to 1.9 ns after its clock
* edge. d0 of the captured word starts at dout with the falling ck1g edge 4.5 ck1g cycles
* after the rising ck1g edge behind the capture edge, and d1 to d7 follow every half cycle.
* dout lags its ck1g edge by about 0.2 ns (ff_cold) to 0.35 ns (ss_hot).

* Every cw_* is an estimated wire load: 5 fF on a data net between two cells, more on
* clock and reset nets that run across the block.

* ck1g buffers
* ck1 drives seven flop clocks and the output mux select
xpck1g ck1g_n ck1g vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnck1g ck1g_n ck1g vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpck1 ck1 ck1g_n vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xnck1 ck1 ck1g_n vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xpck1n ck1_n ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnck1n ck1_n ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_ck1g_n ck1g_n vss 3f
cw_ck1 ck1 vss 15f
cw_ck1_n ck1_n vss 8f

* reset synchroniser
* rst_int_n fans out to 20 flops. It rises 0.2 ns to 0.35 ns after a rising ck1 edge,
* which leaves the dividers at least 0.65 ns of recovery time before the next one.
xsync1 vdd ck1 rst_n sync1 sync1_n vdd vss culvo_dff
xsync2 sync1 ck1 rst_n sync2 sync2_n vdd vss culvo_dff
xprst rst_int sync2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnrst rst_int sync2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xprstn rst_int_n rst_int vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xnrstn rst_int_n rst_int vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
cw_sync1 sync1 vss 5f
cw_sync2 sync2 vss 5f
cw_rst_int rst_int vss 3f
cw_rst_int_n rst_int_n vss 20f

* /2 and /4 dividers
* The /4 is a two-flop Johnson counter on ck1, so ck250 and ck500 both follow the same
* ck1 edge by one flop delay. ck250 rises together with ck500 after reset.
xdiv2 div2_n ck1 rst_int_n div2 div2_n vdd vss culvo_dff
xdiv4a div4b_n ck1 rst_int_n div4a div4a_n vdd vss culvo_dff
xdiv4b div4a ck1 rst_int_n div4b div4b_n vdd vss culvo_dff
cw_div2 div2 vss 5f
cw_div2_n div2_n vss 3f
cw_div4a div4a vss 5f
cw_div4b div4b vss 3f
cw_div4b_n div4b_n vss 5f

* ck500
* two mux selects and two half-cycle flops
xpck500n ck500_n div2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnck500n ck500_n div2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpck500 ck500 ck500_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xnck500 ck500 ck500_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cw_ck500_n ck500_n vss 8f
cw_ck500 ck500 vss 8f

* ck250
* eight capture flops, four mux selects and the ck250_tx buffer
xpck250p ck250_pre div4a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnck250p ck250_pre div4a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpck250 ck250 ck250_pre vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xnck250 ck250 ck250_pre vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xpck250n ck250_n ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnck250n ck250_n ck250 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
cw_ck250_pre ck250_pre vss 3f
cw_ck250 ck250 vss 20f
cw_ck250_n ck250_n vss 8f

* ck250_tx buffer
* Taken after ck250, so the logic's clock pin sees its edge 0.1 ns to 0.16 ns after our
* capture flops. That delay adds to the hold margin.
* The last stage is sized for the 20 fF clock pin.
xptxn ck250_tx_n ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xntxn ck250_tx_n ck250 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptx ck250_tx ck250_tx_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xntx ck250_tx ck250_tx_n vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
cw_ck250_tx_n ck250_tx_n vss 3f

* word capture
xcap0 d0 ck250 rst_int_n cap0 cap0_n vdd vss culvo_dff
xcap1 d1 ck250 rst_int_n cap1 cap1_n vdd vss culvo_dff
xcap2 d2 ck250 rst_int_n cap2 cap2_n vdd vss culvo_dff
xcap3 d3 ck250 rst_int_n cap3 cap3_n vdd vss culvo_dff
xcap4 d4 ck250 rst_int_n cap4 cap4_n vdd vss culvo_dff
xcap5 d5 ck250 rst_int_n cap5 cap5_n vdd vss culvo_dff
xcap6 d6 ck250 rst_int_n cap6 cap6_n vdd vss culvo_dff
xcap7 d7 ck250 rst_int_n cap7 cap7_n vdd vss culvo_dff
cw_cap0 cap0 vss 5f
cw_cap1 cap1 vss 5f
cw_cap2 cap2 vss 5f
cw_cap3 cap3 vss 5f
cw_cap4 cap4 vss 5f
cw_cap5 cap5 vss 5f
cw_cap6 cap6 vss 5f
cw_cap7 cap7 vss 5f

* 8:4
* d4 to d7 are held half a cycle, so every mux input is steady while it is selected
* quad k carries d(k) then d(k+4). After the 4:2, pair0 carries d0 d2 d4 d6 and pair1
* carries d1 d3 d5 d7.
xlate4 cap4 ck250_n rst_int_n late4 late4_n vdd vss culvo_dff
xlate5 cap5 ck250_n rst_int_n late5 late5_n vdd vss culvo_dff
xlate6 cap6 ck250_n rst_int_n late6 late6_n vdd vss culvo_dff
xlate7 cap7 ck250_n rst_int_n late7 late7_n vdd vss culvo_dff
xmux8_0 late4 cap0 ck250 quad0 vdd vss culvo_mux2
xmux8_1 late5 cap1 ck250 quad1 vdd vss culvo_mux2
xmux8_2 late6 cap2 ck250 quad2 vdd vss culvo_mux2
xmux8_3 late7 cap3 ck250 quad3 vdd vss culvo_mux2
cw_late4 late4 vss 5f
cw_late5 late5 vss 5f
cw_late6 late6 vss 5f
cw_late7 late7 vss 5f
cw_quad0 quad0 vss 5f
cw_quad1 quad1 vss 5f
cw_quad2 quad2 vss 5f
cw_quad3 quad3 vss 5f

* 4:2
xlate_quad2 quad2 ck500_n rst_int_n late_quad2 late_quad2_n vdd vss culvo_dff
xlate_quad3 quad3 ck500_n rst_int_n late_quad3 late_quad3_n vdd vss culvo_dff
xmux4_0 late_quad2 quad0 ck500 pair0 vdd vss culvo_mux2
xmux4_1 late_quad3 quad1 ck500 pair1 vdd vss culvo_mux2
cw_late_quad2 late_quad2 vss 5f
cw_late_quad3 late_quad3 vss 5f
cw_pair0 pair0 vss 5f
cw_pair1 pair1 vss 5f

* 2:1
* Both streams are retimed on ck1, and the odd one again on ck1_n. Each input of the last
* mux therefore changes one flop delay after the mux has moved to the other input.
xeven pair0 ck1 rst_int_n even even_n vdd vss culvo_dff
xodd pair1 ck1 rst_int_n odd odd_n vdd vss culvo_dff
xodd_late odd ck1_n rst_int_n odd_late odd_late_n vdd vss culvo_dff
xmux2 odd_late even ck1 dout vdd vss culvo_mux2
cw_even even vss 5f
cw_odd odd vss 5f
cw_odd_late odd_late vss 5f
.ends culvo_ser
