* culvo_drv_off: culvo_drv as its pad sees it with oe low, for decks that leave the write path out
.subckt culvo_drv_off pad vdd vss

* output devices of the four segments, sizes as in culvo_drv
* With oe low the pre-drivers hold every gate_p at vdd and every gate_n at vss, so the gates
* sit on those rails here. Keep the sizes in step with culvo_drv.
xpout0 pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout0 pad vss vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
xpout1 pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout1 pad vss vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
xpout2 pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout2 pad vss vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
xpout3 pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=0.15 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9
xnout3 pad vss vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=4 ad=1.856 as=2.784 pd=13.96 ps=20.94
.ends culvo_drv_off
