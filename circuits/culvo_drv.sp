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
* second stage 2.5x for the 15 um of segment inverters behind it
xpin data_b din vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnin data_b din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpbuf data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnbuf data data_b vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* segment 0 timing reference
* 2.5x the other segment inverters because lag0 also turns segments 1 to 3 off
xplag0 lag0 data vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xnlag0 lag0 data vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* segment delays
* Weak inverters so that the switched MIM load sets the stagger. Segment k gets k
* units behind slew0_b and 2k units behind slew1_b, so codes 3, 2, 1 and 0 add 0, 1,
* 2 and 3 units per step. Transmission gates make both edges see the capacitors.
xplag1 lag1 data vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnlag1 lag1 data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw1a load1a slew0_b lag1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsw1a load1a slew0 lag1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap1a load1a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=4.2
xnsw1b load1b slew1_b lag1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw1b load1b slew1 lag1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap1b load1b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=8.55
xplag2 lag2 data vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnlag2 lag2 data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw2a load2a slew0_b lag2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsw2a load2a slew0 lag2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2a load2a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=8.4
xnsw2b load2b slew1_b lag2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw2b load2b slew1 lag2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcap2b load2b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=16.95
xplag3 lag3 data vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnlag3 lag3 data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw3a load3a slew0_b lag3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsw3a load3a slew0 lag3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcap3a load3a vss sky130_fd_pr__cap_mim_m3_1 w=3 l=12.6
xnsw3b load3b slew1_b lag3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsw3b load3b slew1 lag3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcap3b load3b vss sky130_fd_pr__cap_mim_m3_1 w=3 l=25.35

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
