* culvo_drv: four-segment push-pull pad driver with staggered slew control
.subckt culvo_drv din slew0 slew1 oe pad vdd vss

* control complements, static so minimum size
xpoe oe_b oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoe oe_b oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpslew0 slew0_b slew0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnslew0 slew0_b slew0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpslew1 slew1_b slew1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnslew1 slew1_b slew1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input buffer
* first stage kept small so din loads the serializer mux with about 3 fF,
* second stage 3.6x for the 43 um of lag0 and delay-cell gates behind it
xpin data_b din vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnin data_b din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpbuf data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnbuf data data_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* segment 0 timing reference
* lag0 also turns segments 1 to 3 off, so it drives the gate logic of all four
xplag0 lag0 data vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnlag0 lag0 data vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* segment delays
* Segment k turns on once its ramp node crosses the restoring inverter. The code's
* legs charge the ramp against k units of gate capacitance, and the completion stack
* then takes it to the rail, so every ramp settles within the bit and each edge starts
* from the same state whatever the bits before it. The stack is gated by data too,
* so it lets go as soon as the next edge arrives. The loads are gate capacitors rather
* than MIM because their capacitance falls at the slow corner, which keeps code 2
* inside 60 to 120 ps from ff to ss.

* segment 1 delay cell
* The base legs are always on and set code 0. The slew0 leg adds one unit of drive
* and the slew1 leg one and a half, so codes 3 to 0 are ordered by drive.
xpbase1 ramp1 data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbase1 ramp1 data vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xpenable1a leg_p1a slew0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpleg1a ramp1 data leg_p1a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnleg1a ramp1 data leg_n1a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnenable1a leg_n1a slew0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpenable1b leg_p1b slew1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xpleg1b ramp1 data leg_p1b vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xnleg1b ramp1 data leg_n1b vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xnenable1b leg_n1b slew1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* load, one unit of NMOS and PMOS gate
xncap1 vss ramp1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xpcap1 vdd ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* restoring inverter kept small, the ramp's only gate load besides the capacitors
xprestore1 restore1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnrestore1 restore1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* completion stack, small because the ramp is already past the restoring threshold
xpfinish1a finish_p1 data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfinish1b ramp1 restore1 finish_p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfinish1b ramp1 restore1 finish_n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnfinish1a finish_n1 data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lag driver for the segment's 15 um of gate logic
xplag1 lag1 restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnlag1 lag1 restore1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 2 delay cell, 2 units of load
xpbase2 ramp2 data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbase2 ramp2 data vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xpenable2a leg_p2a slew0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpleg2a ramp2 data leg_p2a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnleg2a ramp2 data leg_n2a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnenable2a leg_n2a slew0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpenable2b leg_p2b slew1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xpleg2b ramp2 data leg_p2b vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xnleg2b ramp2 data leg_n2b vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xnenable2b leg_n2b slew1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xncap2 vss ramp2 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xpcap2 vdd ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xprestore2 restore2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnrestore2 restore2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpfinish2a finish_p2 data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfinish2b ramp2 restore2 finish_p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfinish2b ramp2 restore2 finish_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnfinish2a finish_n2 data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplag2 lag2 restore2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnlag2 lag2 restore2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 3 delay cell, 3 units of load
xpbase3 ramp3 data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbase3 ramp3 data vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xpenable3a leg_p3a slew0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpleg3a ramp3 data leg_p3a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnleg3a ramp3 data leg_n3a vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xnenable3a leg_n3a slew0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpenable3b leg_p3b slew1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xpleg3b ramp3 data leg_p3b vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xnleg3b ramp3 data leg_n3b vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xnenable3b leg_n3b slew1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xncap3 vss ramp3 vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xpcap3 vdd ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xprestore3 restore3 ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnrestore3 restore3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpfinish3a finish_p3 data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfinish3b ramp3 restore3 finish_p3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfinish3b ramp3 restore3 finish_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnfinish3a finish_n3 data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xplag3 lag3 restore3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnlag3 lag3 restore3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment gate logic
* Segments 1 to 3 need both lag0 and their own lag to turn a device on, so every
* segment turns off with segment 0 and only turn-on is staggered. This keeps the
* segments from fighting each other at the slow codes. The three-high stacks are
* wider than segment 0's two-high ones to keep the same drive into the pre-drivers.
xpup0a pullup_stack0a oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpup0b pullup_on0 lag0 pullup_stack0a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnup0a pullup_on0 lag0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup0b pullup_on0 oe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn0a pulldown_on_b0 lag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn0b pulldown_on_b0 oe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xndn0a pulldown_on_b0 lag0 pulldown_stack0a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndn0b pulldown_stack0a oe vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpup1a pullup_stack1a oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpup1b pullup_stack1b lag0 pullup_stack1a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpup1c pullup_on1 lag1 pullup_stack1b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnup1a pullup_on1 lag1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup1b pullup_on1 lag0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup1c pullup_on1 oe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn1a pulldown_on_b1 lag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn1b pulldown_on_b1 lag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn1c pulldown_on_b1 oe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xndn1a pulldown_on_b1 lag1 pulldown_stack1a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndn1b pulldown_stack1a lag0 pulldown_stack1b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndn1c pulldown_stack1b oe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpup2a pullup_stack2a oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpup2b pullup_stack2b lag0 pullup_stack2a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpup2c pullup_on2 lag2 pullup_stack2b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnup2a pullup_on2 lag2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup2b pullup_on2 lag0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup2c pullup_on2 oe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn2a pulldown_on_b2 lag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn2b pulldown_on_b2 lag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn2c pulldown_on_b2 oe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xndn2a pulldown_on_b2 lag2 pulldown_stack2a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndn2b pulldown_stack2a lag0 pulldown_stack2b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndn2c pulldown_stack2b oe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpup3a pullup_stack3a oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpup3b pullup_stack3b lag0 pullup_stack3a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpup3c pullup_on3 lag3 pullup_stack3b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnup3a pullup_on3 lag3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup3b pullup_on3 lag0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnup3c pullup_on3 oe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdn3a pulldown_on_b3 lag3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn3b pulldown_on_b3 lag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpdn3c pulldown_on_b3 oe vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xndn3a pulldown_on_b3 lag3 pulldown_stack3a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndn3b pulldown_stack3a lag0 pulldown_stack3b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndn3c pulldown_stack3b oe vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pre-drivers
* Skewed so that each output device turns off faster than it turns on. gate_p
* drives 39 um of pmos gate and gate_n 13 um of nmos gate.
xpgate_p0 gate_p0 pullup_on0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xngate_p0 gate_p0 pullup_on0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgate_n0 gate_n0 pulldown_on_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngate_n0 gate_n0 pulldown_on_b0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpgate_p1 gate_p1 pullup_on1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xngate_p1 gate_p1 pullup_on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgate_n1 gate_n1 pulldown_on_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngate_n1 gate_n1 pulldown_on_b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpgate_p2 gate_p2 pullup_on2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xngate_p2 gate_p2 pullup_on2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgate_n2 gate_n2 pulldown_on_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngate_n2 gate_n2 pulldown_on_b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpgate_p3 gate_p3 pullup_on3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xngate_p3 gate_p3 pullup_on3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgate_n3 gate_n3 pulldown_on_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xngate_n3 gate_n3 pulldown_on_b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output devices
* About 136 ohm a segment at mid-rail, so four in parallel and the 6 ohm pad link
* make 40 ohm at the bump. Drains sit on the inner diffusion strips.
xpout0 pad gate_p0 vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout0 pad gate_n0 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
xpout1 pad gate_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout1 pad gate_n1 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
xpout2 pad gate_p2 vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout2 pad gate_n2 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
xpout3 pad gate_p3 vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout3 pad gate_n3 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
.ends culvo_drv
