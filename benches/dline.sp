Culvo strobe path from the RDQS pads to the slicer clocks, with gated and swept delay codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_pad.sp
.include circuits/culvo_bias.sp
.include circuits/culvo_amp.sp
.include circuits/culvo_c2c.sp
.include circuits/culvo_dly.sp
.include circuits/culvo_clk.sp
.include circuits/culvo_slicer.sp
.include circuits/culvo_dff.sp
.param vdd=1.8

vsupply vdd 0 {vdd}

* memory end, 1 GHz RDQS_t and RDQS_c with 60 ps edges through 40 ohm into the host pads
vstrobe_p strobe_p 0 pulse(0 {vdd} 0.3n 60p 60p 440p 1n)
vstrobe_n strobe_n 0 pulse({vdd} 0 0.3n 60p 60p 440p 1n)
rstrobe_p strobe_p rdqs_t_pad 40
rstrobe_n strobe_n rdqs_c_pad 40

* strobe path as in culvo_slice_rx
xpst rdqs_t_pad rdqs_t vdd 0 culvo_pad
xpsc rdqs_c_pad rdqs_c vdd 0 culvo_pad
xbias ibias_dq ibias_stb vdd 0 culvo_bias
xamps rdqs_t rdqs_c vcal stb_p stb_n ibias_stb strim0 strim1 strim2 strim3 strim4 strim5 strim6
+ cal_stb vdd 0 culvo_amp
xc2ct stb_p stb_n stb_t cal_stb stb_level vdd 0 culvo_c2c
xc2cc stb_n stb_p stb_c 0 stb_level_c vdd 0 culvo_c2c
xdlyt stb_t coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 stb_dly_t vdd 0 culvo_dly
xdlyc stb_c coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 stb_dly_c vdd 0 culvo_dly
xclk stb_dly_t stb_dly_c en swap rst_n clk clkb vdd 0 culvo_clk

* bias load and static inputs of the strobe amplifier
* The data amplifier's mirror input device stands in for its bias load. vcal only matters
* with cal_stb high, so a bench level at mid-supply holds it, and the trim sits at mid-code.
xdata_bias ibias_dq ibias_dq 0 0 sky130_fd_pr__nfet_01v8 w=16.8 l=0.5 nf=2 ad=2.436 as=4.872 pd=17.38 ps=34.76
vvcal vcal 0 {vdd/2}
rstrim0 strim0 0 1k
rstrim1 strim1 0 1k
rstrim2 strim2 0 1k
rstrim3 strim3 0 1k
rstrim4 strim4 0 1k
rstrim5 strim5 0 1k
rstrim6 strim6 vdd 1k
rcal_stb cal_stb 0 1k
* the logic input on the calibration level (estimate)
cl_stb_level stb_level 0 5f

* slicers and deserialiser flops on clk and clkb
* The amplifier output toggles every 3.5 ns, so both slicers and every flop keep switching.
* The flops are the sixteen of culvo_des that clk and clkb clock, wired as there. Its load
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
xclkb_load0 0 clkb vdd clkb_load0 clkb_load0_b vdd 0 culvo_dff
xclkb_load1 0 clkb vdd clkb_load1 clkb_load1_b vdd 0 culvo_dff
xclkb_load2 0 clkb vdd clkb_load2 clkb_load2_b vdd 0 culvo_dff
xclkb_load3 0 clkb vdd clkb_load3 clkb_load3_b vdd 0 culvo_dff
xclkb_load4 0 clkb vdd clkb_load4 clkb_load4_b vdd 0 culvo_dff

* wire estimates as in the slice and culvo_des
cw_rdqs_t rdqs_t 0 20f
cw_rdqs_c rdqs_c 0 20f
cw_ibias_dq ibias_dq 0 15f
cw_ibias_stb ibias_stb 0 15f
cw_stb_p stb_p 0 8f
cw_stb_n stb_n 0 8f
cw_stb_t stb_t 0 8f
cw_stb_c stb_c 0 8f
cw_stb_dly_t stb_dly_t 0 8f
cw_stb_dly_c stb_dly_c 0 8f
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
* The gate shuts within two strobe periods of en falling and opens within three of en
* rising, so en falls 3.1 to 3.9 ns ahead of each change and rises 2.5 to 3.3 ns after it.
vreset rst_n_src 0 pwl(0 0 4n 0 4.05n {vdd})
rreset rst_n_src rst_n 1k
venable en_src 0 pwl(0 0 6.37n 0 6.42n {vdd}
+ 10.12n {vdd} 10.17n 0 16.9n 0 16.95n {vdd}
+ 19.31n {vdd} 19.36n 0 25.52n 0 25.57n {vdd}
+ 28.88n {vdd} 28.93n 0 35.33n 0 35.38n {vdd}
+ 37.5n {vdd} 37.55n 0 43.77n 0 43.82n {vdd}
+ 46.69n {vdd} 46.74n 0 53.1n 0 53.15n {vdd})
renable en_src en 1k
vswap swap_src 0 pwl(0 0 23.5n 0 23.55n {vdd} 32.5n {vdd} 32.55n 0)
rswap swap_src swap 1k

* gated code changes, one every 9 ns from 14 ns, each code through 1 kohm
* (0,0) (15,7) (0,0) (7,7) (8,0) (7,7): the jump to the end of the row and back, then
* one tap up and one tap down with every bit toggling. Swap turns on with the jump back
* and off with the next change. The sweep's first step takes the code back to (0,0).
vgated_c0 coarse0_src sweep_c0 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0)
rcoarse0 coarse0_src coarse0 1k
vgated_c1 coarse1_src sweep_c1 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0)
rcoarse1 coarse1_src coarse1 1k
vgated_c2 coarse2_src sweep_c2 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0)
rcoarse2 coarse2_src coarse2 1k
vgated_c3 coarse3_src sweep_c3 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 41n 0 41.05n {vdd} 50n {vdd} 50.05n 0)
rcoarse3 coarse3_src coarse3 1k
vgated_f0 fine0_src sweep_f0 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0)
rfine0 fine0_src fine0 1k
vgated_f1 fine1_src sweep_f1 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0)
rfine1 fine1_src fine1 1k
vgated_f2 fine2_src sweep_f2 pwl(0 0 14n 0 14.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 41n {vdd} 41.05n 0 50n 0 50.05n {vdd} 58n {vdd} 58.05n 0)
rfine2 fine2_src fine2 1k

* code sweep from 58 ns: (0,0) (0,7) (1,0) (1,7) ... (15,7), 6.2 ns a coarse code
* These changes are not gated. After a coarse step the line needs up to two strobe
* periods to settle at ss_cold, so a coarse step gets 3.2 ns and is timed on the clk pulse
* that rises 2 to 3 ns after it. A fine step reaches clk 0.5 to 0.65 ns after it at ff_cold
* and 0.75 to 0.9 ns after it at tt, so it gets 3 ns and is timed on the pulse that rises
* 1.5 to 2.5 ns after. Each slot ends before the next step can reach the pulse it times.
* Only the ends of each tap's fine range are stepped. The range, the tap and the fine
* ranges need no other code, and in full 128-code runs every backward step fell at a tap
* boundary.
vsweep_f0 sweep_f0 0 pulse(0 {vdd} 61.2n 50p 50p 2.95n 6.2n 16)
vsweep_f1 sweep_f1 0 pulse(0 {vdd} 61.2n 50p 50p 2.95n 6.2n 16)
vsweep_f2 sweep_f2 0 pulse(0 {vdd} 61.2n 50p 50p 2.95n 6.2n 16)
vsweep_c0 sweep_c0 0 pulse(0 {vdd} 64.2n 50p 50p 6.15n 12.4n 8)
vsweep_c1 sweep_c1 0 pulse(0 {vdd} 70.4n 50p 50p 12.35n 24.8n 4)
vsweep_c2 sweep_c2 0 pulse(0 {vdd} 82.8n 50p 50p 24.75n 49.6n 2)
vsweep_c3 sweep_c3 0 pulse(0 {vdd} 107.6n 50p 50p 49.55n 99.2n 1)

.control
set num_threads=1
save v(vdd) v(strobe_p) v(strobe_n) v(clk) v(clkb)
* The older gmin stepping finds culvo_bias's working point, as in the model's strobe run. The
* default search left the bias starting up at fs, -40 C, and the strobe amplifier died out.
* Device bypass is left off, because with it no stepping found a point at ff, -40 C with high
* passives.
option klu noopiter gminsteps=20 vntol=1e-5 abstol=1e-10
tran 5p 157.5n 0 20p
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
