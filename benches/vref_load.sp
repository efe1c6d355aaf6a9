Culvo VREF under sixteen read amplifiers: disturbance at inn and full-scale settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_vref.sp
.include circuits/culvo_bias.sp
.include circuits/culvo_amp.sp
.include circuits/culvo_pad.sp
.include circuits/culvo_slicer.sp
.param vdd=1.8

* run mode
* code_k is each VREF code bit, t_up and t_down time the full-scale code steps, and
* t_data delays the DQ pattern and the slicer clocks. A time of 1 s never comes.
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0
.param t_up=1 t_down=2 t_data=0 dq_idle=0

vsup vdd 0 {vdd}

* the read side of one slice as VREF sees it
* The memory end drives the host pad through its 40 ohm with no channel between, so the
* edges at the pin are the sharpest the source makes. Each slice carries its own MIM on inn,
* with no series resistor, so every amplifier's inn is the vref net itself.
.subckt vref_load_slice src vref clk clkb ibias vdd vss
rsrc src pad 40
xpad pad core vdd vss culvo_pad
xamp core vref vref amp_p amp_n ibias vss vss vss vss vss vss vdd vss vdd vss culvo_amp
xslr amp_p amp_n clk d_r d_rb vdd vss culvo_slicer
xslf amp_p amp_n clkb d_f d_fb vdd vss culvo_slicer
* about 2.6 pF at 2 fF/um2 (2.3 pF at the low cap corner), so that the stage-1 charge of sixteen
* amplifiers moves VREF by under 10 mV at ff_hot, where 1 pF gave 19.7 mV
xcinn vref vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* wire estimates as in the slice
* The deserialiser flops are left out, two stages away from VREF.
cw_core core vss 20f
cw_vref vref vss 40f
cw_ibias ibias vss 15f
cw_amp_p amp_p vss 10f
cw_amp_n amp_n vss 10f
cw_clk clk vss 30f
cw_clkb clkb vss 30f
cw_d_r d_r vss 5f
cw_d_f d_f vss 5f
.ends vref_load_slice

* codes from the logic, 40 ps edges behind a gate's output resistance
vc0 code0_s 0 pwl(0 {code0*vdd} {t_up} {code0*vdd} {t_up+40p} {vdd} {t_down} {vdd} {t_down+40p} 0)
vc1 code1_s 0 pwl(0 {code1*vdd} {t_up} {code1*vdd} {t_up+40p} {vdd} {t_down} {vdd} {t_down+40p} 0)
vc2 code2_s 0 pwl(0 {code2*vdd} {t_up} {code2*vdd} {t_up+40p} {vdd} {t_down} {vdd} {t_down+40p} 0)
vc3 code3_s 0 pwl(0 {code3*vdd} {t_up} {code3*vdd} {t_up+40p} {vdd} {t_down} {vdd} {t_down+40p} 0)
vc4 code4_s 0 pwl(0 {code4*vdd} {t_up} {code4*vdd} {t_up+40p} {vdd} {t_down} {vdd} {t_down+40p} 0)
vc5 code5_s 0 pwl(0 {code5*vdd} {t_up} {code5*vdd} {t_up+40p} {vdd} {t_down} {vdd} {t_down+40p} 0)
rc0 code0_s code0 1k
rc1 code1_s code1 1k
rc2 code2_s code2 1k
rc3 code3_s code3 1k
rc4 code4_s code4 1k
rc5 code5_s code5 1k
* estimate: code wires from the logic
cw_code0 code0 0 20f
cw_code1 code1 0 20f
cw_code2 code2 0 20f
cw_code3 code3 0 20f
cw_code4 code4 0 20f
cw_code5 code5 0 20f

xvref code0 code1 code2 code3 code4 code5 vref vdd 0 culvo_vref

* DQ, the same bits on all sixteen pins
* From the idle level, six bits of the other level, two back, one isolated bit, then idle.
* One run idles low and one idles high, so both edges follow a fully settled state.
vdq dq_src 0 pwl(0 {vdd*dq_idle} 1000p {vdd*dq_idle} 1060p {vdd*(1-dq_idle)}
+ 4000p {vdd*(1-dq_idle)} 4060p {vdd*dq_idle} 5000p {vdd*dq_idle} 5060p {vdd*(1-dq_idle)}
+ 5500p {vdd*(1-dq_idle)} 5560p {vdd*dq_idle}) td={t_data}

* slicer clocks, 1 GHz, rising near the middle of each bit at the slicer
vclk clk_src 0 pulse(0 {vdd} {t_data+430p} 40p 40p 460p 1n)
vclkb clkb_src 0 pulse(0 {vdd} {t_data+930p} 40p 40p 460p 1n)

* bias, each culvo_bias loaded by two amplifiers as in the slice, where the second is the strobe copy
xbias0 ibias0 ibias1 vdd 0 culvo_bias
xbias1 ibias2 ibias3 vdd 0 culvo_bias
xbias2 ibias4 ibias5 vdd 0 culvo_bias
xbias3 ibias6 ibias7 vdd 0 culvo_bias
xbias4 ibias8 ibias9 vdd 0 culvo_bias
xbias5 ibias10 ibias11 vdd 0 culvo_bias
xbias6 ibias12 ibias13 vdd 0 culvo_bias
xbias7 ibias14 ibias15 vdd 0 culvo_bias

* sixteen slices, each with its own clock buffer resistance
xslice0 dq_src vref clk0 clkb0 ibias0 vdd 0 vref_load_slice
xslice1 dq_src vref clk1 clkb1 ibias1 vdd 0 vref_load_slice
xslice2 dq_src vref clk2 clkb2 ibias2 vdd 0 vref_load_slice
xslice3 dq_src vref clk3 clkb3 ibias3 vdd 0 vref_load_slice
xslice4 dq_src vref clk4 clkb4 ibias4 vdd 0 vref_load_slice
xslice5 dq_src vref clk5 clkb5 ibias5 vdd 0 vref_load_slice
xslice6 dq_src vref clk6 clkb6 ibias6 vdd 0 vref_load_slice
xslice7 dq_src vref clk7 clkb7 ibias7 vdd 0 vref_load_slice
xslice8 dq_src vref clk8 clkb8 ibias8 vdd 0 vref_load_slice
xslice9 dq_src vref clk9 clkb9 ibias9 vdd 0 vref_load_slice
xslice10 dq_src vref clk10 clkb10 ibias10 vdd 0 vref_load_slice
xslice11 dq_src vref clk11 clkb11 ibias11 vdd 0 vref_load_slice
xslice12 dq_src vref clk12 clkb12 ibias12 vdd 0 vref_load_slice
xslice13 dq_src vref clk13 clkb13 ibias13 vdd 0 vref_load_slice
xslice14 dq_src vref clk14 clkb14 ibias14 vdd 0 vref_load_slice
xslice15 dq_src vref clk15 clkb15 ibias15 vdd 0 vref_load_slice
rclk0 clk_src clk0 100
rclk1 clk_src clk1 100
rclk2 clk_src clk2 100
rclk3 clk_src clk3 100
rclk4 clk_src clk4 100
rclk5 clk_src clk5 100
rclk6 clk_src clk6 100
rclk7 clk_src clk7 100
rclk8 clk_src clk8 100
rclk9 clk_src clk9 100
rclk10 clk_src clk10 100
rclk11 clk_src clk11 100
rclk12 clk_src clk12 100
rclk13 clk_src clk13 100
rclk14 clk_src clk14 100
rclk15 clk_src clk15 100
rclkb0 clkb_src clkb0 100
rclkb1 clkb_src clkb1 100
rclkb2 clkb_src clkb2 100
rclkb3 clkb_src clkb3 100
rclkb4 clkb_src clkb4 100
rclkb5 clkb_src clkb5 100
rclkb6 clkb_src clkb6 100
rclkb7 clkb_src clkb7 100
rclkb8 clkb_src clkb8 100
rclkb9 clkb_src clkb9 100
rclkb10 clkb_src clkb10 100
rclkb11 clkb_src clkb11 100
rclkb12 clkb_src clkb12 100
rclkb13 clkb_src clkb13 100
rclkb14 clkb_src clkb14 100
rclkb15 clkb_src clkb15 100

.control
set num_threads=1

* disturbance at code 0, the worse end at ss_cold
* One run idles low and one idles high, each measured from its settled level before the
* first edge. Results are kept as variables because every analysis opens a new plot.
set worst_rise = 0
set worst_fall = 0
foreach idle 0 1
  alterparam dq_idle = $idle
  reset
  tran 10p 6.5n
  let quiet = v(vref)[0]
  let rise = vecmax(v(vref) - quiet) * 1e3
  let fall = -vecmin(v(vref) - quiet) * 1e3
  if rise > $worst_rise
    set worst_rise = "$&rise"
  end
  if fall > $worst_fall
    set worst_fall = "$&fall"
  end
end

* levels at codes 63 and 0, with DQ and the clocks held as training holds them
alterparam t_data = 1
alterparam dq_idle = 0
alterparam code0 = 1
alterparam code1 = 1
alterparam code2 = 1
alterparam code3 = 1
alterparam code4 = 1
alterparam code5 = 1
reset
op
let level = v(vref)
set high_v = "$&level"
alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 0
alterparam code3 = 0
alterparam code4 = 0
alterparam code5 = 0
reset
op
let level = v(vref)
set low_v = "$&level"

* full-scale steps, 0 to 63 at 2 ns and back at 602 ns, timed from the middle of the code edge
alterparam t_up = 2n
alterparam t_down = 602n
reset
tran 0.1n 1202n 0 0.5n
let lsb = ($high_v - $low_v) / 63
let error_up = abs(v(vref) - $high_v) gt 0.5 * lsb
let error_down = abs(v(vref) - $low_v) gt 0.5 * lsb
let window_up = (time gt 2n) * (time lt 602n)
let window_down = time gt 602n
let settle_up = (vecmax(error_up * window_up * time) - 2.02n) * 1e9
let settle_down = (vecmax(error_down * window_down * time) - 602.02n) * 1e9
let settle = settle_up
if settle_down > settle
  let settle = settle_down
end

let worst = $worst_rise
if $worst_fall > worst
  let worst = $worst_fall
end
echo "vref_disturb_mv = $&worst"
echo "vref_disturb_rise_mv = $worst_rise"
echo "vref_disturb_fall_mv = $worst_fall"

* A step still outside 1/2 LSB near the end of its window has not settled, and one that never
* left it did not move, so neither prints a figure.
let good_up = (settle_up gt 0) * (settle_up lt 590)
let good_down = (settle_down gt 0) * (settle_down lt 590)
if good_up
  echo "vref_settle_up_ns = $&settle_up"
end
if good_down
  echo "vref_settle_down_ns = $&settle_down"
end
if good_up * good_down
  echo "vref_settle_ns = $&settle"
end

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
