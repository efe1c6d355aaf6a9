culvo read amplifier into two clocked slicers: AC figures, delays, kickback, levels and tail margins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_bias.sp
.include circuits/culvo_amp.sp
.include circuits/culvo_slicer.sp
.include circuits/culvo_vref.sp
.include circuits/culvo_pad.sp
.include circuits/culvo_drv.sp
.param vdd=1.8

* supplies, split so the data copy can be metered on its own
vdd vdd 0 {vdd}
vdd_data vdd vdd_data 0
vdd_bias vdd vdd_bias 0

* shared bias
xbias ib_data ib_strobe vdd_bias 0 culvo_bias

* static levels for codes and cal
vhigh high 0 {vdd}
vlow low 0 0

* VREF ladder at code 32, with the slice's own decoupling on inn
vvc0 vc0 0 0
vvc1 vc1 0 0
vvc2 vc2 0 0
vvc3 vc3 0 0
vvc4 vc4 0 0
vvc5 vc5 0 {vdd}
xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd 0 culvo_vref
* the slice's own decoupling
xcdec vref 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* estimate: VREF across the slice
cw_vref vref 0 40f

* memory end: 40 ohm with 60 ps edges into its own 200 fF pad
* The DC level is moved to VREF for the AC runs. The transient pattern is a long low, single
* bits, seven ones, seven zeros and twenty ones.
vdq dq_set 0 dc 0.9 ac 1
+ pwl(0p 0 4000p 0 4060p {vdd} 4500p {vdd} 4560p 0 5000p 0
+ 5060p {vdd} 5500p {vdd} 5560p 0 6000p 0 6060p {vdd} 9500p {vdd}
+ 9560p 0 13000p 0 13060p {vdd} 13500p {vdd} 13560p 0 14000p 0
+ 14060p {vdd} 24000p {vdd} 24060p 0 24500p 0 24560p {vdd} 25000p {vdd}
+ 25060p 0)
* trim servo, a short at gain 0
eservo dq_src dq_set outn outp 0
rdq dq_src dq_pad 40
cmem dq_pad 0 200f

* host pad, idle driver and the wire to the amplifier
xpad dq_pad dq_core vdd 0 culvo_pad
xdrv low low high low dq_core vdd 0 culvo_drv
* estimate: pad to amplifier
cw_dq dq_core 0 20f
vsense dq_core amp_in 0

* data copy under test
* The trim code comes from one source so that a single DC run can sweep it. The bit
* sources only decode it, as the logic's static code lines would present it.
vcode code 0 dc 64
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bt6 t6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
xdata amp_in vref vref outp outn ib_data t0 t1 t2 t3 t4 t5 t6 low vdd_data 0 culvo_amp
* estimate: amplifier to slicers
cw_outp outp 0 10f
cw_outn outn 0 10f

* slicer clocks, 1 GHz with 40 ps edges behind the clock buffers
* The DC levels hold one slicer evaluating and one precharging for the operating point and AC.
vclk clk_src 0 dc {vdd} pulse(0 {vdd} 4410p 40p 40p 460p 1000p)
vclkb clkb_src 0 dc 0 pulse(0 {vdd} 4910p 40p 40p 460p 1000p)
rclk clk_src clk 100
rclkb clkb_src clkb 100
* estimate: clock spines
cw_clk clk 0 30f
cw_clkb clkb 0 30f

* rising and falling slicers
xslr outp outn clk qr qrb vdd 0 culvo_slicer
xslf outp outn clkb qf qfb vdd 0 culvo_slicer
* estimate: deserialiser flop inputs and wires
cw_qr qr 0 5f
cw_qf qf 0 5f

* strobe copy, quiet, so the bias carries both of its loads
xstrobe vref vref vref strobe_p strobe_n ib_strobe low low low low low low high low vdd 0 culvo_amp
* estimate: converter input and wire
cw_strobe_p strobe_p 0 20f
cw_strobe_n strobe_n 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* operating point with DQ on VREF
op
let level = v(vc5)
set vref_code_v = $&level
let level = v(vref)
set vref_v = $&level
alter vdq dc = $vref_v
op
let out_cm = (v(outp) + v(outn)) / 2
let current = (i(vdd_data) + i(vdd_bias) / 2) * 1e3
set out_cm_v = $&out_cm
set current_ma = $&current
* An extracted amplifier has renumbered devices, so the tail margins are read on the
* schematic only. signoff/culvo_amp.toml sets drawn_amp for its runs.
if $?drawn_amp = 0
  let margin1 = v(xdata.t1) - @m.xdata.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin2 = v(xdata.t2) - @m.xdata.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
  set margin1_balanced = $&margin1
  set margin2_balanced = $&margin2
end

* small-signal response at the amplifier pin
ac dec 100 1e6 50e9
let response = mag(v(outp) - v(outn)) / mag(v(amp_in))
wrdata ac.txt response

* input capacitance at the pin
ac lin 1 0.5e9 0.5e9
let cin = imag(i(vsense) / v(amp_in)) / (2 * pi * 0.5e9) * 1e15
set cin_ff = $&cin

* tails at the lowest VREF code with DQ at 0 V
alter vvc5 dc = 0
alter vdq dc = 0
op
if $?drawn_amp = 0
  let margin1 = v(xdata.t1) - @m.xdata.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin2 = v(xdata.t2) - @m.xdata.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
  let margin1_balanced = $margin1_balanced
  let margin2_balanced = $margin2_balanced
  let tail1 = margin1
  if margin1_balanced < tail1
    let tail1 = margin1_balanced
  end
  let tail2 = margin2
  if margin2_balanced < tail2
    let tail2 = margin2_balanced
  end
  set tail_margin1_v = $&tail1
  set tail_margin2_v = $&tail2
end
alter vvc5 dc = $vref_code_v

* DQ pattern at code 64
alter vcode dc = 64
tran 5p 26n 0 10p
wrdata tran.txt v(dq_pad) v(vref) v(outp) v(outn) v(clk) v(clkb) v(xslr.outp) v(xslr.outn) v(xslf.outp) v(xslf.outn)

* both slicers on the amplifier at +5 mV and then -5 mV of its output
* A first run finds the output at both slicers' sampling instants with the clocks running (from
* 4.41 ns), with DQ on VREF and then 2 mV above it from 6 ns. DQ then goes where that slope puts the
* output 5 mV either side of zero, and steps at 8 ns. The output still creeps back towards zero
* over the following nanoseconds (3.4 to 3.8 mV at ss_hot), so the post prints the smallest output
* at any sampling instant with the decisions.
let dq_step = $vref_v + 0.002
alter @vdq[pwl] = [ 0 $vref_v 6n $vref_v 6.06n $&dq_step ]
tran 5p 8n 0 10p
let out_diff = v(outp) - v(outn)
meas tran at_vref_rising find out_diff at=5.43n
meas tran at_vref_falling find out_diff at=5.93n
meas tran at_step_rising find out_diff at=7.43n
meas tran at_step_falling find out_diff at=7.93n
let offset_out = (at_vref_rising + at_vref_falling) / 2
let slope = (at_step_rising + at_step_falling - at_vref_rising - at_vref_falling) / 2 / 0.002
let dq_plus = $vref_v + (0.005 - offset_out) / slope
let dq_minus = $vref_v + (-0.005 - offset_out) / slope
alter @vdq[pwl] = [ 0 $&dq_plus 8n $&dq_plus 8.06n $&dq_minus ]
tran 5p 12.5n 0 10p
wrdata slicers_5mv.txt v(clk) v(clkb) v(xslr.outp) v(xslr.outn) v(xslf.outp) v(xslf.outn) v(outp) v(outn)
echo "out_cm_v = $out_cm_v"
if $?drawn_amp = 0
  echo "tail_margin1_v = $tail_margin1_v"
  echo "tail_margin2_v = $tail_margin2_v"
end
echo "current_ma = $current_ma"
echo "cin_ff = $cin_ff"
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
