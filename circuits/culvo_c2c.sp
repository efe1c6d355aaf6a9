* culvo_c2c: strobe differential to CMOS, out high when inp > inn
.subckt culvo_c2c inp inn out cal level vdd vss

* tail reference
* Set by a poly resistor rather than self-biased, because a bias taken from an inverter
* trip point collapses at ss_cold, where the two standard thresholds add up to the supply.
xrref vdd ref vss sky130_fd_pr__res_high_po_0p35 l=20
xnref ref ref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4x the reference, wide for a low saturation voltage at 0.75 V common mode
xntail tail ref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair
* l=0.25 lowers the threshold about 30 mV against l=0.15 (reverse short-channel effect),
* which the pair needs at 0.75 V common mode. Width is kept down for the 1 kohm source.
xn1 left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* diode loads, wide enough to keep the pair saturated at 1.3 V
xpl left left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpr right right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2x pull-ups into a and b
xpa a left vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb b right vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1x copies turned around for the pull-downs
xpcl left_n left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcr right_n right vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndl left_n left_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndr right_n right_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-downs
* 2.4x rather than 2x: the extra margin makes up for the slower second mirror and
* centres the duty cycle. 2x leaves -10 to -25 ps, 3x leaves +20 to +35 ps.
xna a right_n vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnb b left_n vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38

* latch on a and b
* Makes a and b flip together, so the fast and slow mirror paths average out.
* It must stay weaker than the mirrors, which overwrite it on every edge.
xlpa a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlna a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlnb b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter, 4/2 for 10 fF of delay-line input and wire
xpo out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matching load on a
xpd dummy a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd dummy a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration level
* Taken from the matching inverter, whose output is the complement of out, so the strobe's timing
* path keeps its load. The NOR holds level low unless cal is high, so it stays still while the
* strobe runs. Minimum sizes, to keep the load on dummy small: it drives a static level into a
* few fF of logic input.
xpcb cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncb cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1 level_mid dummy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xpl2 level cal_b level_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xnl1 level dummy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl2 level cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends culvo_c2c
