Culvo strobe path from the RDQS pads to the slicer clocks: duty at the slicers on three held delay codes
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

* reset and enable from the logic, through 1 kohm, swap held at 0
vreset rst_n_src 0 pwl(0 0 4n 0 4.05n {vdd})
rreset rst_n_src rst_n 1k
venable en_src 0 pwl(0 0 6.37n 0 6.42n {vdd})
renable en_src en 1k
rswap swap 0 1k

* delay codes (0,0) from the start, (8,3) from 14 ns and (15,7) from 23 ns, each through 1 kohm
* The strobe reaches clk within 4 ns of a change at ss_cold, so each code is timed on the clk
* pulses 5 to 8 ns after it is set (8 to 14 ns for the first, after the gate opens).
vcoarse0 coarse0_src 0 pwl(0 0 23n 0 23.05n {vdd})
vcoarse1 coarse1_src 0 pwl(0 0 23n 0 23.05n {vdd})
vcoarse2 coarse2_src 0 pwl(0 0 23n 0 23.05n {vdd})
vcoarse3 coarse3_src 0 pwl(0 0 14n 0 14.05n {vdd})
vfine0 fine0_src 0 pwl(0 0 14n 0 14.05n {vdd})
vfine1 fine1_src 0 pwl(0 0 14n 0 14.05n {vdd})
vfine2 fine2_src 0 pwl(0 0 23n 0 23.05n {vdd})
rcoarse0 coarse0_src coarse0 1k
rcoarse1 coarse1_src coarse1 1k
rcoarse2 coarse2_src coarse2 1k
rcoarse3 coarse3_src coarse3 1k
rfine0 fine0_src fine0 1k
rfine1 fine1_src fine1 1k
rfine2 fine2_src fine2 1k

.control
set num_threads=1
save v(vdd) v(strobe_p) v(strobe_n) v(clk) v(clkb)
* the operating point and integration settings of the dline bench
option klu noopiter gminsteps=20 vntol=1e-5 abstol=1e-10
tran 5p 32n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata duty.txt v(vdd) v(strobe_p) v(strobe_n) v(clk) v(clkb)

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
