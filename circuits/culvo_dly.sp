* culvo_dly: strobe delay line, 16 buffer taps, 16:1 mux and switched-MIM fine stage
.subckt culvo_dly in coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 out vdd vss

* select drivers
* 1.68/3.36: each select line carries sixteen clocked-inverter gates
xpsb0 sel0_b coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnsb0 sel0_b coarse0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsp0 coarse0_b coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnsp0 coarse0_b coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpst0 sel0 coarse0_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnst0 sel0 coarse0_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsb1 sel1_b coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnsb1 sel1_b coarse1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsp1 coarse1_b coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnsp1 coarse1_b coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpst1 sel1 coarse1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnst1 sel1 coarse1_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsb2 sel2_b coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnsb2 sel2_b coarse2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsp2 coarse2_b coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnsp2 coarse2_b coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpst2 sel2 coarse2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnst2 sel2 coarse2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsb3 sel3_b coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnsb3 sel3_b coarse3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpsp3 coarse3_b coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnsp3 coarse3_b coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpst3 sel3 coarse3_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnst3 sel3 coarse3_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* 1.68/3.36: each trim line carries 28 switch gates
xpfp0 fine0_b fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnfp0 fine0_b fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpft0 trim0 fine0_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnft0 trim0 fine0_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpfp1 fine1_b fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnfp1 fine1_b fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpft1 trim1 fine1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnft1 trim1 fine1_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpfp2 fine2_b fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnfp2 fine2_b fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpft2 trim2 fine2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnft2 trim2 fine2_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* tap chain
* A tap is two equal inverters (1.68/3.36) with equal loads, so the rising and falling
* edges get nearly the same delay. The 2 um MIM on every node sets the step (about
* 83 ps at ff_cold), and the spare inverter on each mid node stands in for the mux
* input on the tap node.
* tap 0
xpta0 mid0 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta0 mid0 in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm0 mid0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl0 mid0_load mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl0 mid0_load mid0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb0 tap0 mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb0 tap0 mid0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct0 tap0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 1
xpta1 mid1 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta1 mid1 tap0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm1 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl1 mid1_load mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl1 mid1_load mid1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb1 tap1 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb1 tap1 mid1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 2
xpta2 mid2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta2 mid2 tap1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm2 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl2 mid2_load mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl2 mid2_load mid2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb2 tap2 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb2 tap2 mid2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 3
xpta3 mid3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta3 mid3 tap2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm3 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl3 mid3_load mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl3 mid3_load mid3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb3 tap3 mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb3 tap3 mid3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 4
xpta4 mid4 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta4 mid4 tap3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm4 mid4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl4 mid4_load mid4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl4 mid4_load mid4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb4 tap4 mid4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb4 tap4 mid4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 5
xpta5 mid5 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta5 mid5 tap4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm5 mid5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl5 mid5_load mid5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl5 mid5_load mid5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb5 tap5 mid5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb5 tap5 mid5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 6
xpta6 mid6 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta6 mid6 tap5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm6 mid6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl6 mid6_load mid6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl6 mid6_load mid6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb6 tap6 mid6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb6 tap6 mid6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct6 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 7
xpta7 mid7 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta7 mid7 tap6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm7 mid7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl7 mid7_load mid7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl7 mid7_load mid7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb7 tap7 mid7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb7 tap7 mid7 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct7 tap7 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 8
xpta8 mid8 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta8 mid8 tap7 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm8 mid8 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl8 mid8_load mid8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl8 mid8_load mid8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb8 tap8 mid8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb8 tap8 mid8 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct8 tap8 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 9
xpta9 mid9 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta9 mid9 tap8 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm9 mid9 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl9 mid9_load mid9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl9 mid9_load mid9 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb9 tap9 mid9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb9 tap9 mid9 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct9 tap9 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 10
xpta10 mid10 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta10 mid10 tap9 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm10 mid10 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl10 mid10_load mid10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl10 mid10_load mid10 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb10 tap10 mid10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb10 tap10 mid10 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct10 tap10 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 11
xpta11 mid11 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta11 mid11 tap10 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm11 mid11 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl11 mid11_load mid11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl11 mid11_load mid11 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb11 tap11 mid11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb11 tap11 mid11 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct11 tap11 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 12
xpta12 mid12 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta12 mid12 tap11 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm12 mid12 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl12 mid12_load mid12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl12 mid12_load mid12 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb12 tap12 mid12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb12 tap12 mid12 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct12 tap12 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 13
xpta13 mid13 tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta13 mid13 tap12 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm13 mid13 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl13 mid13_load mid13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl13 mid13_load mid13 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb13 tap13 mid13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb13 tap13 mid13 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct13 tap13 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 14
xpta14 mid14 tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta14 mid14 tap13 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm14 mid14 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl14 mid14_load mid14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl14 mid14_load mid14 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb14 tap14 mid14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb14 tap14 mid14 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct14 tap14 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* tap 15
xpta15 mid15 tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xnta15 mid15 tap14 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcm15 mid15 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xptl15 mid15_load mid15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xntl15 mid15_load mid15 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xptb15 tap15 mid15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xntb15 tap15 mid15 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xct15 tap15 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* load of a next tap on tap15
xpdummy dummy tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xndummy dummy tap15 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* mux tree
* Clocked inverters rather than pass gates keep the edges sharp. All four levels have
* the same size (1.26/2.52 stacks) and load, so their edge errors cancel in pairs.
* level 1 on coarse0
xpm1_0ai m1_0a_p tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_0ae m1_0 sel0 m1_0a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_0ae m1_0 sel0_b m1_0a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_0ai m1_0a_n tap0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_0bi m1_0b_p tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_0be m1_0 sel0_b m1_0b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_0be m1_0 sel0 m1_0b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_0bi m1_0b_n tap1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_1ai m1_1a_p tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_1ae m1_1 sel0 m1_1a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_1ae m1_1 sel0_b m1_1a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_1ai m1_1a_n tap2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_1bi m1_1b_p tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_1be m1_1 sel0_b m1_1b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_1be m1_1 sel0 m1_1b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_1bi m1_1b_n tap3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_2ai m1_2a_p tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_2ae m1_2 sel0 m1_2a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_2ae m1_2 sel0_b m1_2a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_2ai m1_2a_n tap4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_2bi m1_2b_p tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_2be m1_2 sel0_b m1_2b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_2be m1_2 sel0 m1_2b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_2bi m1_2b_n tap5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_3ai m1_3a_p tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_3ae m1_3 sel0 m1_3a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_3ae m1_3 sel0_b m1_3a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_3ai m1_3a_n tap6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_3bi m1_3b_p tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_3be m1_3 sel0_b m1_3b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_3be m1_3 sel0 m1_3b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_3bi m1_3b_n tap7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_4ai m1_4a_p tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_4ae m1_4 sel0 m1_4a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_4ae m1_4 sel0_b m1_4a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_4ai m1_4a_n tap8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_4bi m1_4b_p tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_4be m1_4 sel0_b m1_4b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_4be m1_4 sel0 m1_4b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_4bi m1_4b_n tap9 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_5ai m1_5a_p tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_5ae m1_5 sel0 m1_5a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_5ae m1_5 sel0_b m1_5a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_5ai m1_5a_n tap10 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_5bi m1_5b_p tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_5be m1_5 sel0_b m1_5b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_5be m1_5 sel0 m1_5b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_5bi m1_5b_n tap11 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_6ai m1_6a_p tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_6ae m1_6 sel0 m1_6a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_6ae m1_6 sel0_b m1_6a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_6ai m1_6a_n tap12 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_6bi m1_6b_p tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_6be m1_6 sel0_b m1_6b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_6be m1_6 sel0 m1_6b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_6bi m1_6b_n tap13 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_7ai m1_7a_p tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_7ae m1_7 sel0 m1_7a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_7ae m1_7 sel0_b m1_7a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_7ai m1_7a_n tap14 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm1_7bi m1_7b_p tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm1_7be m1_7 sel0_b m1_7b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm1_7be m1_7 sel0 m1_7b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm1_7bi m1_7b_n tap15 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* level 2 on coarse1
xpm2_0ai m2_0a_p m1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_0ae m2_0 sel1 m2_0a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_0ae m2_0 sel1_b m2_0a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_0ai m2_0a_n m1_0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_0bi m2_0b_p m1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_0be m2_0 sel1_b m2_0b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_0be m2_0 sel1 m2_0b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_0bi m2_0b_n m1_1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_1ai m2_1a_p m1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_1ae m2_1 sel1 m2_1a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_1ae m2_1 sel1_b m2_1a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_1ai m2_1a_n m1_2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_1bi m2_1b_p m1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_1be m2_1 sel1_b m2_1b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_1be m2_1 sel1 m2_1b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_1bi m2_1b_n m1_3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_2ai m2_2a_p m1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_2ae m2_2 sel1 m2_2a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_2ae m2_2 sel1_b m2_2a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_2ai m2_2a_n m1_4 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_2bi m2_2b_p m1_5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_2be m2_2 sel1_b m2_2b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_2be m2_2 sel1 m2_2b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_2bi m2_2b_n m1_5 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_3ai m2_3a_p m1_6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_3ae m2_3 sel1 m2_3a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_3ae m2_3 sel1_b m2_3a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_3ai m2_3a_n m1_6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm2_3bi m2_3b_p m1_7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm2_3be m2_3 sel1_b m2_3b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm2_3be m2_3 sel1 m2_3b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm2_3bi m2_3b_n m1_7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* level 3 on coarse2
xpm3_0ai m3_0a_p m2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm3_0ae m3_0 sel2 m3_0a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm3_0ae m3_0 sel2_b m3_0a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm3_0ai m3_0a_n m2_0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm3_0bi m3_0b_p m2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm3_0be m3_0 sel2_b m3_0b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm3_0be m3_0 sel2 m3_0b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm3_0bi m3_0b_n m2_1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm3_1ai m3_1a_p m2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm3_1ae m3_1 sel2 m3_1a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm3_1ae m3_1 sel2_b m3_1a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm3_1ai m3_1a_n m2_2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm3_1bi m3_1b_p m2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm3_1be m3_1 sel2_b m3_1b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm3_1be m3_1 sel2 m3_1b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm3_1bi m3_1b_n m2_3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
* level 4 on coarse3
xpm4_0ai m4_0a_p m3_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm4_0ae picked sel3 m4_0a_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm4_0ae picked sel3_b m4_0a_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm4_0ai m4_0a_n m3_0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpm4_0bi m4_0b_p m3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xpm4_0be picked sel3_b m4_0b_p vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnm4_0be picked sel3 m4_0b_n vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnm4_0bi m4_0b_n m3_1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* mux output buffer
* first stage sized as a mux level so level 4 sees the same load as the others
xppa buffered_b picked vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnpa buffered_b picked vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xppb buffered buffered_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xnpb buffered buffered_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* fine stage
* The binary banks (1, 2 and 4 MIM units) sit on four nodes of alternating polarity.
* Behind an NMOS switch a cap follows a falling node only below VDD - Vt, so a single
* bank would slow the rising edge more than the falling one. Here every strobe edge meets
* two rising and two falling nodes, and the duty cycle holds over the fine code.
* The switches are LVT because a plain nfet_01v8 stops the cap below VDD/2 at ss_cold.
* Drivers of 5.04/10.08 set the full fine range near 1.15 taps.
* fine node 1
xpfd1 fine_1 buffered vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xnfd1 fine_1 buffered vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xc1_0_0 cap1_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_0 fine_1 trim0 cap1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc1_1_0 cap1_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_1_1 cap1_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_1 fine_1 trim1 cap1_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc1_2_0 cap1_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2_1 cap1_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2_2 cap1_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1_2_3 cap1_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1_2 fine_1 trim2 cap1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* fine node 2
xpfd2 fine_2 fine_1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xnfd2 fine_2 fine_1 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xc2_0_0 cap2_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_0 fine_2 trim0 cap2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc2_1_0 cap2_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_1_1 cap2_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_1 fine_2 trim1 cap2_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc2_2_0 cap2_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2_1 cap2_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2_2 cap2_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc2_2_3 cap2_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs2_2 fine_2 trim2 cap2_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* fine node 3
xpfd3 fine_3 fine_2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xnfd3 fine_3 fine_2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xc3_0_0 cap3_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_0 fine_3 trim0 cap3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc3_1_0 cap3_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_1_1 cap3_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_1 fine_3 trim1 cap3_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc3_2_0 cap3_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2_1 cap3_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2_2 cap3_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_2_3 cap3_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs3_2 fine_3 trim2 cap3_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
* fine node 4
xpfd4 fine_4 fine_3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xnfd4 fine_4 fine_3 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xc4_0_0 cap4_0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs4_0 fine_4 trim0 cap4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc4_1_0 cap4_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_1_1 cap4_1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs4_1 fine_4 trim1 cap4_1 vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xc4_2_0 cap4_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_2_1 cap4_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_2_2 cap4_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc4_2_3 cap4_2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs4_2 fine_4 trim2 cap4_2 vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* output
* first stage a twin of the fine drivers, so fine_4 is loaded as the other nodes
xpoa out_b fine_4 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.923 as=2.923 pd=20.74 ps=20.74
xnoa out_b fine_4 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
xpob out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xnob out out_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends culvo_dly
