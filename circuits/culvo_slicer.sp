* culvo_slicer: NMOS-input StrongARM latch with NAND set-reset output latch
.subckt culvo_slicer inp inn clk q qb vdd vss

* clocked tail
* 12 um still gives the pair its full input at the 0.75 V common mode at ss_cold. The tail node
* falls more slowly than at 16 um, which took the kickback at ff_cold from 51 to 43 mV.
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair
* 8/0.3 keeps the charge that the evaluating pair pulls from the amplifier outputs small, which
* set the kickback at 24/0.3 and 12/0.3. The amplifier's gain divides the larger offset. LVT for
* headroom at the low input common mode.
xinp midn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn midp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* No cross-neutralising capacitors. The smallest MIM (1 um) over-cancels this pair, and with
* it the slicer no longer decided 5 mV at 0.75 V and ss_cold.

* cross-coupled pair
* LVT nmos start regenerating while the outputs are still high, which saves 20 ps at 5 mV
xlatn outn outp midn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatnb outp outn midp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatpb outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge, outputs and pair drains
* At a 1.3 V input the pair is on during precharge and the tail node charges with the
* drains. With 1 um devices outn stopped near 1.2 V after 500 ps at ss_hot and the next
* decision failed, so the drains get 3 um and the outputs 2 um.
xpreo outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreob outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprem midn clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpremb midp clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* set-reset latch, holds q through precharge
* outn and outp drive the bottom of each nmos stack. With the top device gated by the
* latch state, the load on outn and outp would depend on the last decision, which
* showed as a hysteresis larger than 5 mV.
xsetp1 q outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsetp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsetn1 q qb setx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xsetn2 setx outn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrstp1 qb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrstp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrstn1 qb q rstx vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrstn2 rstx outp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends culvo_slicer
