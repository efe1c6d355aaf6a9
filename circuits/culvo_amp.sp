* culvo_amp: two-stage LVT read amplifier with active-inductor loads and 7-bit offset trim
.subckt culvo_amp inp inn vcal outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal vdd vss

* cal complements
xpcb calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xncb calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpct calt calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnct calt calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input gates, gate on lim
* The gate sits one replica Vgs above VREF + dV, so a high DQ stops near VREF + dV at g1p and the
* stage-1 source node has little to slew back on the next falling edge. Near VREF the gate has
* only about dV of overdrive, and lim can't rise past VDD at ss_cold, so width is what sets the
* lag of g1p on rising DQ there. 60 um brings it from 57 ps at 30 um to 39 ps. At 75 um the
* gate sat below threshold at VREF at ff_cold, where the small-signal bandwidth fell to 1.4 GHz.
xnip inp lim g1p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xnin inn lim g1n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* gated-node sinks
* Each draws about 22 uA at the limit and settles g1p within a UI, so the level does not creep
* with run length. With the replica's current this sets the input gate's conductance at VREF for a
* given limit: at 15 uA the drawn amplifier had 1.51 GHz at ss_hot. At VREF the inn side draws
* about 3.1 uA from the shared VREF ladder at tt. 12 um rather than 24 keeps about 25 fF of gate
* off g1p, which charges through the input gate on every rising DQ.
xskp vss vgp g1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xskn vss vgp g1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vcal gates, closed while cal is high
* small: they only hold a dc level during calibration
xncp vcal calt g1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcp vcal calb g1p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncn vcal calt g1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcn vcal calb g1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias mirror, 20 uA in
* everything at about 1.2 uA/um so the tails stay near weak inversion (low vdsat for headroom)
xnref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76
* 25x the reference, 500 uA
xtail1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=50 ad=60.9 as=63.336 pd=434.5 ps=451.88
* 60x the reference, 1.2 mA. Stage 2 slews its common-source node on every rising DQ, and at
* 40x the rising delay at ss_cold was 33 ps longer than the falling one.
xtail2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1008 l=0.5 nf=120 ad=146.16 as=148.596 pd=1042.8 ps=1060.18

* limit reference
* The OTA holds fb on vcal, so rep sits dV = (I1 + I2) x R1 above VREF and lim one replica Vgs
* above that. I2 is the divider tap forced across R2 = 2 R1, so its share of dV (about 57 mV) is a
* resistor ratio times VDD. I1 from the constant-gm bias adds about 0.1 V that rises with
* temperature, which the hot corners need for their rise delay and bandwidth. A dV with no
* temperature slope left the cold corners 29 ps slower falling and the hot ones 26 ps slower rising.
xotail ot ibias vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 ad=4.872 as=4.872 pd=34.18 ps=34.18
xota oa vcal ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xotb lim fb ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* At ss_cold the loop asks for more than the supply, and this width sets how close lim gets to
* VDD there (about 75 mV short at 6 um). At 12 um the gate was more open at VREF and the response
* peaked by 0.81 dB at ss_cold, with falling DQ 8 ps slower than rising.
xopa oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopb lim oa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 2 pF: the input gates kick lim through their overlap on every DQ edge
xclim lim vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xlimoff lim calt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the input gate's own size, at about the sinks' current
xrep vdd lim rep vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* Sets dV, which trades the rising delay (small dV) against the falling one (large dV)
xr1 rep fb vss sky130_fd_pr__res_high_po_0p35 l=8
* 10 uA from the bias mirror
xi1 fb ibias vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.38 ps=17.38

* resistor-ratio current
* The loop needs no compensation capacitor, because gref's own load is the dominant pole. It
* settled without ringing after cal fell, at ss_cold and ff_hot.
* VDD / 15.7 at vdiv from four 32 um stripes over one of R1's length, about 13 uA
xrd0 vdd dv1 vss sky130_fd_pr__res_high_po_0p35 l=32
xrd1 dv1 dv2 vss sky130_fd_pr__res_high_po_0p35 l=32
xrd2 dv2 dv3 vss sky130_fd_pr__res_high_po_0p35 l=32
xrd3 dv3 vdiv vss sky130_fd_pr__res_high_po_0p35 l=32
xrd4 vdiv vss vss sky130_fd_pr__res_high_po_0p35 l=8
* R2, two stripes of R1's length
xr2a sref r2m vss sky130_fd_pr__res_high_po_0p35 l=8
xr2b r2m vss vss sky130_fd_pr__res_high_po_0p35 l=8
* LVT and wide so gref stays low enough for the PMOS pair at ss_cold
xi2 fb gref sref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS pair for the 0.1 V input, 5 uA tail from the bias
xrbn pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98
xrbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtail rtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpa rmir vdiv rtail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpb gref sref rtail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrna rmir rmir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnb gref rmir vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode for the sink gates, a third of a sink at 7.5 uA
xgp vgp vgp rep vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xig vgp ibias vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.5 ad=1.827 as=1.827 pd=13.18 ps=13.18
xcvgp vgp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* Hold the sinks off during calibration. With lim at 0 V, vgp would fall to 0 V and the sinks
* would load vcal (VREF) with about 50 uA.
xgpoff vgp calb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1 pair
* 100/0.15 keeps the tail in saturation with DQ at 0 V against VREF code 0 at ss_cold
xin1p s1m g1p t1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xin1n s1p g1n t1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* standing current, 50 uA a side
* keeps each load conducting while the pair has switched its side off
xkeepm s1m ibias vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74
xkeepp s1p ibias vss vss sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=4 ad=6.09 as=9.135 pd=43.16 ps=64.74

* stage 1 loads
* L = 0.5 for enough Cgs to peak against the stage-2 gates. Width and resistor give a flat
* response at both slow corners.
xld_s1m vdd rg_s1m s1m vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
xrg_s1m vdd rg_s1m vss sky130_fd_pr__res_high_po_0p35 l=1
xld_s1p vdd rg_s1p s1p vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
xrg_s1p vdd rg_s1p vss sky130_fd_pr__res_high_po_0p35 l=1

* stage 2 pair
xin2p outn s1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.15 nf=12 ad=11.31 as=13.195 pd=81.48 ps=95.06
xin2n outp s1m t2 vss sky130_fd_pr__nfet_01v8_lvt w=78 l=0.15 nf=12 ad=11.31 as=13.195 pd=81.48 ps=95.06

* stage 2 loads
* wide enough to hold the outputs near 0.78 V at ss_cold and ff_hot, the bottom of the
* slicers' input range
xld_outn vdd rg_outn outn vss sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
xrg_outn vdd rg_outn vss sky130_fd_pr__res_high_po_0p35 l=0.83
xld_outp vdd rg_outp outp vss sky130_fd_pr__nfet_01v8_lvt w=16.5 l=0.5 ad=4.785 as=4.785 pd=33.58 ps=33.58
xrg_outp vdd rg_outp vss sky130_fd_pr__res_high_po_0p35 l=0.83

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

* trim DAC, sign and magnitude
* trim6 picks the side and bits 0 to 5 the units, so code 64 adds nothing and codes above 64 act
* as a positive input offset. Only the trimmed side carries extra current, so no load is starved
* at the end codes. The unit (4.4 um, about 5 uA) is the mirror's own device at its density.
xdac0 dc0 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33
xdac1 dc1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33 m=2
xdac2 dc2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33 m=4
xdac3 dc3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33 m=8
xdac4 dc4 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33 m=16
xdac5 dc5 ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33 m=32
* the extra unit that makes the low half symmetric (64 - code units on s1p)
xdacx dcx ibias vss vss sky130_fd_pr__nfet_01v8 w=4.375 l=0.5 ad=1.2687 as=1.2687 pd=9.33 ps=9.33

* sign switches, sized for the full 64 units
xsgm s1m tt6 sm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsgp s1p tb6 sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* magnitude switches, widened with the current
xswm0 sm tt0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp0 sp tb0 dc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswm1 sm tt1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp1 sp tb1 dc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswm2 sm tt2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswp2 sp tb2 dc2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswm3 sm tt3 dc3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswp3 sp tb3 dc3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xswm4 sm tt4 dc4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xswp4 sp tb4 dc4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xswm5 sm tt5 dc5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xswp5 sp tb5 dc5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xswx sp vdd dcx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends culvo_amp
