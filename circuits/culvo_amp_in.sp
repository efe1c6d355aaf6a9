* culvo_amp_in: culvo_amp's input as the DQ pad sees it with cal low, for decks that leave the read path out
.subckt culvo_amp_in inp vdd vss

* input gate, sizes as in culvo_amp
* Its gate sits on vdd here instead of on the amplifier's lim, which is never above vdd, so the
* pad sees g1p over at least the amplifier's own range and the load errs on the heavy side.
xnip inp vdd g1p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* what g1p drives, as gate and junction loads only
* The stage-1 device's drain and source are tied to vss and the sink is held off, so their
* charge stays and their currents, which the read half's own runs meter, are left out.
* Keep the sizes in step with culvo_amp.
xin1p vss g1p vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xskp vss vdd g1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vcal gates, off
xncp vss vss g1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp vss vdd g1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends culvo_amp_in
