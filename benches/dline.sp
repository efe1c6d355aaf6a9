Culvo strobe path from culvo_c2c to the slicer clocks, with gated and swept delay codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_c2c.sp
.include circuits/culvo_dly.sp
.include circuits/culvo_clk.sp
.include circuits/culvo_slicer.sp
.include circuits/culvo_dff.sp
.param vdd=1.8

vsupply vdd 0 {vdd}

* strobe amplifier output, 1 GHz, 300 mV differential at 1.0 V, 80 ps edges behind 1 kohm a side
vstrobe_p strobe_p_src 0 pulse(0.85 1.15 0.3n 80p 80p 420p 1n)
vstrobe_n strobe_n_src 0 pulse(1.15 0.85 0.3n 80p 80p 420p 1n)
rstrobe_p strobe_p_src strobe_p 1k
rstrobe_n strobe_n_src strobe_n 1k

* strobe path as in the slice
xc2c strobe_p strobe_n stb_cmos vdd 0 culvo_c2c
xdly stb_cmos coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 stb_dly vdd 0 culvo_dly
xclk stb_dly en swap rst_n clk clkb vdd 0 culvo_clk

* slicers and deserialiser flops on clk and clkb
* The amplifier output toggles every 3.5 ns, so both slicers and every flop keep switching.
* The flops are the eleven of culvo_des that clk and clkb clock, wired as there. Its load
* flops and word clock buffer hang on ck250_rx and are left out to keep the run affordable.
vamp_p amp_p_src 0 pulse(0.975 1.025 0.1n 60p 60p 1.69n 3.5n)
vamp_n amp_n_src 0 pulse(1.025 0.975 0.1n 60p 60p 1.69n 3.5n)
ramp_p amp_p_src amp_p 1k
ramp_n amp_n_src amp_n 1k
xslr amp_p amp_n clk d_r d_rb vdd 0 culvo_slicer
xslf amp_p amp_n clkb d_f d_fb vdd 0 culvo_slicer
xeven0 d_r clk vdd even0 even0_b vdd 0 culvo_dff
xeven1 even0 clk vdd even1 even1_b vdd 0 culvo_dff
xeven2 even1 clk vdd even2 even2_b vdd 0 culvo_dff
xeven3 even2 clk vdd even3 even3_b vdd 0 culvo_dff
xoddf d_f clkb vdd odd_f odd_f_b vdd 0 culvo_dff
xodd0 odd_f clk vdd odd0 odd0_b vdd 0 culvo_dff
xodd1 odd0 clk vdd odd1 odd1_b vdd 0 culvo_dff
xodd2 odd1 clk vdd odd2 odd2_b vdd 0 culvo_dff
xodd3 odd2 clk vdd odd3 odd3_b vdd 0 culvo_dff
xdiv0 div1_b clkb rst_n div0 div0_b vdd 0 culvo_dff
xdiv1 div0 clkb rst_n div1 div1_b vdd 0 culvo_dff

* wire estimates as in the slice and culvo_des
cw_strobe_p strobe_p 0 8f
cw_strobe_n strobe_n 0 8f
cw_stb_cmos stb_cmos 0 8f
cw_stb_dly stb_dly 0 8f
cw_clk clk 0 30f
cw_clkb clkb 0 30f
cw_amp_p amp_p 0 10f
cw_amp_n amp_n 0 10f
cw_d_r d_r 0 5f
cw_d_f d_f 0 5f
cw_even0 even0 0 3f
cw_even1 even1 0 3f
cw_even2 even2 0 3f
cw_even3 even3 0 3f
cw_odd_f odd_f 0 2f
cw_odd0 odd0 0 3f
cw_odd1 odd1 0 3f
cw_odd2 odd2 0 3f
cw_odd3 odd3 0 3f
cw_div0 div0 0 2f
cw_div1_b div1_b 0 2f

* reset, enable and swap from the logic, through 1 kohm
* Training shuts the gate around every code change and reopens it after, with en
* moving at a different strobe phase each time. Reset is released while the gate is shut.
vreset rst_n_src 0 pwl(0 0 4n 0 4.05n {vdd})
rreset rst_n_src rst_n 1k
venable en_src 0 pwl(0 0 6.37n 0 6.42n {vdd}
+ 16.12n {vdd} 16.17n 0 23.9n 0 23.95n {vdd}
+ 28.31n {vdd} 28.36n 0 36.33n 0 36.38n {vdd}
+ 40.5n {vdd} 40.55n 0 47.52n 0 47.57n {vdd}
+ 52.69n {vdd} 52.74n 0 60.1n 0 60.15n {vdd}
+ 64.88n {vdd} 64.93n 0 71.77n 0 71.82n {vdd}
+ 76.97n {vdd} 77.02n 0 84.43n 0 84.48n {vdd}
+ 88.05n {vdd} 88.1n 0 95.65n 0 95.7n {vdd}
+ 100.45n {vdd} 100.5n 0 107.71n 0 107.76n {vdd}
+ 112.58n {vdd} 112.63n 0 119.36n 0 119.41n {vdd})
renable en_src en 1k
vswap swap_src 0 pwl(0 0 104.5n 0 104.55n {vdd} 116.5n {vdd} 116.55n 0)
rswap swap_src swap 1k

* gated code changes, up to 100 ns, each code through 1 kohm
* (0,0) (1,0) (15,7) (0,0) (7,7) (8,0) (15,0) (0,0), one every 12 ns from 21 ns
vgated_c0 coarse0_src sweep_c0 pwl(0 0 21n 0 21.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
rcoarse0 coarse0_src coarse0 1k
vgated_c1 coarse1_src sweep_c1 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
rcoarse1 coarse1_src coarse1 1k
vgated_c2 coarse2_src sweep_c2 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
rcoarse2 coarse2_src coarse2 1k
vgated_c3 coarse3_src sweep_c3 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 69n 0 69.05n {vdd} 93n {vdd} 93.05n 0)
rcoarse3 coarse3_src coarse3 1k
vgated_f0 fine0_src sweep_f0 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0)
rfine0 fine0_src fine0 1k
vgated_f1 fine1_src sweep_f1 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0)
rfine1 fine1_src fine1 1k
vgated_f2 fine2_src sweep_f2 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0)
rfine2 fine2_src fine2 1k

* code sweep from 126 ns: (0,0) (0,7) (1,0) (1,7) ... (15,7), 3.5 ns a code
* These changes are not gated. After a coarse step the line needs up to two strobe
* periods to settle at ss_cold, so each code is timed on the clk pulse that rises 2 to
* 3 ns after its change. Only the ends of each tap's fine range are stepped. The range,
* the tap and the fine ranges need no other code, and in full 128-code runs every backward
* step fell at a tap boundary.
vsweep_f0 sweep_f0 0 pulse(0 {vdd} 129.5n 50p 50p 3.45n 7n 16)
vsweep_f1 sweep_f1 0 pulse(0 {vdd} 129.5n 50p 50p 3.45n 7n 16)
vsweep_f2 sweep_f2 0 pulse(0 {vdd} 129.5n 50p 50p 3.45n 7n 16)
vsweep_c0 sweep_c0 0 pulse(0 {vdd} 133n 50p 50p 6.95n 14n 8)
vsweep_c1 sweep_c1 0 pulse(0 {vdd} 140n 50p 50p 13.95n 28n 4)
vsweep_c2 sweep_c2 0 pulse(0 {vdd} 154n 50p 50p 27.95n 56n 2)
vsweep_c3 sweep_c3 0 pulse(0 {vdd} 182n 50p 50p 55.95n 112n 1)

.control
set num_threads=1
save v(vdd) v(strobe_p) v(strobe_n) v(clk) v(clkb)
option klu
tran 5p 238.5n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dline.txt v(vdd) v(strobe_p) v(strobe_n) v(clk) v(clkb)

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
