* culvo_amp: two-stage LVT read amplifier with active-inductor loads and 7-bit offset trim
.subckt culvo_amp inp inn vcal outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal vdd vss

* cal complements
xpcb calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xncb calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpct calt calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnct calt calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input gates, open while cal is low
* NMOS-only LVT. A full-swing input high stops about a threshold below VDD at the gate (1.4 V
* at tt), which shortens the tail slew on the next falling edge. Both sides are equal because the
* strobe copy swings both inputs, and any difference between them becomes strobe duty-cycle
* error (4:1 gates gave a 23 % duty cycle at the strobe amplifier's output). 20 um keeps the
* input pole low enough to hold the peaking under 1 dB at ss_cold (0.5 dB) with 110 fF on the pin.
xnip inp calb g1p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xnin inn calb g1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* vcal gates, closed while cal is high
* small: they only hold a dc level during calibration
xncp vcal calt g1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp vcal calb g1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncn vcal calt g1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcn vcal calb g1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias mirror, 20 uA in
* all at 1.2 uA/um so the tails stay near weak inversion (low vdsat for headroom)
xnref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76
* 12.5x the reference, 250 uA: the extra current slews t1 faster after a falling DQ
xtail1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=210 l=0.5 nf=25 ad=31.668 as=31.668 pd=225.94 ps=225.94
* 10x the reference, 200 uA
xtail2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=20 ad=24.36 as=26.796 pd=173.8 ps=191.18

* falling-edge tail boost, one for each side
* When a gate falls its inverter kicks bg up through the MIM cap and xbst pulls t1 down until
* xrbst drains bg again, so the other side's device turns on sooner. bg rests at 0 V, so the boost
* takes no part in the dc tail headroom. Each inverter draws about 60 uA while its gate sits at
* mid-rail (VREF on the data copy's inn, cal, ac bias).
xbip bx g1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbin bx g1p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbst bx bg sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrbst bg vss vss sky130_fd_pr__res_high_po_0p35 l=4
xbst t1 bg vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbipn bxn g1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbinn bxn g1n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbstn bxn bgn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrbstn bgn vss vss sky130_fd_pr__res_high_po_0p35 l=4
xbstn t1 bgn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* stage-1 bleed
* Each PMOS returns about 68 uA of the 108 uA that the DAC sinks from its side at code 64, so
* every load keeps about 40 uA when the pair turns its side off. With the full return the off
* side rose to VDD - Vt and its recovery added up to 150 ps of pattern-dependent delay.
* L = 0.5 because at L = 0.25 the bleed fell a quarter short at ss_cold.
xnpb pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbl_s1m s1m pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.5 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
xbl_s1p s1p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.5 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16

* stage 1 pair
* L = 0.15 at 60 um gives more W/L than the old 80/0.35 pair with a third of its gate area,
* which keeps the pin and the tail node light. With the whole tail on one side (DQ at 0 V
* against 0.756 V) xtail1 keeps about 12 mV of headroom at ss_cold and ss_hot.
xin1p s1m g1p t1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xin1n s1p g1n t1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* stage 1 loads
* L = 0.5 gives enough Cgs for the gate resistor to peak against the stage-2 gates and the DAC.
* Width and resistor give a flat response at both slow corners.
xld_s1m vdd rg_s1m s1m vss sky130_fd_pr__nfet_01v8_lvt w=6.2 l=0.5 ad=1.798 as=1.798 pd=12.98 ps=12.98
xrg_s1m vdd rg_s1m vss sky130_fd_pr__res_high_po_0p35 l=3.8
xld_s1p vdd rg_s1p s1p vss sky130_fd_pr__nfet_01v8_lvt w=6.2 l=0.5 ad=1.798 as=1.798 pd=12.98 ps=12.98
xrg_s1p vdd rg_s1p vss sky130_fd_pr__res_high_po_0p35 l=3.8

* stage 2 pair
* 5 uA/um per side: tail headroom from a 0.83 V input level at ss_cold, small gate load on stage 1
xin2p outn s1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xin2n outp s1m t2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* stage 2 loads
* width ratio 4.3 to the pair at 4x its length, narrowed to win back the gain that the stage-1
* standing current costs (12.6 dB in all at ss_cold)
xld_outn vdd rg_outn outn vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.5 ad=1.363 as=1.363 pd=9.98 ps=9.98
xrg_outn vdd rg_outn vss sky130_fd_pr__res_high_po_0p35 l=4.5
xld_outp vdd rg_outp outp vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.5 ad=1.363 as=1.363 pd=9.98 ps=9.98
xrg_outp vdd rg_outp vss sky130_fd_pr__res_high_po_0p35 l=4.5

* trim code buffers
xptb0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb0 tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt0 tt0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt0 tt0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb1 tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt1 tt1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt1 tt1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb2 tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt2 tt2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt2 tt2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb3 tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt3 tt3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt3 tt3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb4 tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb4 tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt4 tt4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt4 tt4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb5 tb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb5 tb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt5 tt5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt5 tt5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb6 tb6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntb6 tb6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptt6 tt6 tb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xntt6 tt6 tb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* trim DAC
* Bit k sinks 2^k units from s1m when set and from s1p when clear, and one fixed unit always
* comes from s1p, so code 64 is balanced and codes above 64 act as a positive input offset.
* The unit (1.4 um, about 1.7 uA) is the mirror's own device at the mirror's density, so the
* step tracks the tails: 1.1 mV at ss_cold (range +-71 mV) to 2.1 mV at ff_hot.
xdac0 dc0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38
xdac1 dc1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=2
xdac2 dc2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=4
xdac3 dc3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=8
xdac4 dc4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=16
xdac5 dc5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=32
xdac6 dc6 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=64
xdacfix s1p ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38

* DAC steering switches
* minimum for the low bits, widened with the current on bits 4 to 6
xswm0 s1m tt0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp0 s1p tb0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswm1 s1m tt1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp1 s1p tb1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswm2 s1m tt2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp2 s1p tb2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswm3 s1m tt3 dc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp3 s1p tb3 dc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswm4 s1m tt4 dc4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswp4 s1p tb4 dc4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswm5 s1m tt5 dc5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswp5 s1p tb5 dc5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswm6 s1m tt6 dc6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xswp6 s1p tb6 dc6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
.ends culvo_amp
