* culvo_bias: constant-gm reference for the read amplifiers, two 20 uA outputs
.subckt culvo_bias ibias1 ibias2 vdd vss

* constant-gm core
* LVT at L = 0.5 and near the load density, so gm here and in the amplifier loads follows
* 1/R of res_high_po over temperature and resistor corner
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 4x xn1
xn2 pb nb ns vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
* about 5.8 kohm with its head
xrs ns vss vss sky130_fd_pr__res_high_po_0p35 l=5.2

* pmos mirror and outputs
* Wide so the diode needs only about 1 V at ss_cold. With W = 10 and L = 1 the core found a
* second state at 1 uA there, with the diode stack starved by the 1.71 V supply.
xp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xpo1 ibias1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xpo2 ibias2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* start-up
* st sits high while nb is low and pulls pb down, which turns on the mirror. Once nb is up,
* xsun (much stronger than the long pull-up) holds st low and xsui off.
xsup st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsun st nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsui pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends culvo_bias
