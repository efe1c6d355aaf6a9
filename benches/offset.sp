culvo offset: amplifier and both slicers with mismatch, trim found by the calibration's binary search
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_bias.sp
.include circuits/culvo_amp.sp
.include circuits/culvo_slicer.sp
.param vdd=1.8

vdd vdd 0 {vdd}
xbias ib_data ib_strobe vdd 0 culvo_bias
vhigh high 0 {vdd}
vlow low 0 0

* VREF at mid code behind the ladder's output resistance (estimate), with the slice's decoupling
vref_src vref_set 0 {0.5 * vdd}
rref vref_set vref 3k
xcdec vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DQ from the memory end's 40 ohm. The ramp spans 20 mV around the level set before the
* transient, 0.5 mV a slicer decision.
vdq dq_set 0 dc 0.9
vramp dq_src dq_set dc 0 pwl(0 -10m 2n -10m 42n 10m)
rdq dq_src dq 40

* cal and the trim code, decoded from one source as in the amp bench
vcal cal 0 0
vcode code 0 dc 64
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bt6 t6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
xdata dq vref vref outp outn ib_data t0 t1 t2 t3 t4 t5 t6 cal vdd 0 culvo_amp
* estimate: amplifier to slicers
cw_outp outp 0 10f
cw_outn outn 0 10f

* slicer clocks, rising at 2.41 ns + k ns and 2.91 ns + k ns
vclk clk_src 0 dc 0 pulse(0 {vdd} 2410p 40p 40p 460p 1000p)
vclkb clkb_src 0 dc 0 pulse(0 {vdd} 2910p 40p 40p 460p 1000p)
rclk clk_src clk 100
rclkb clkb_src clkb 100
* estimate: clock spines
cw_clk clk 0 30f
cw_clkb clkb 0 30f
xslr outp outn clk qr qrb vdd 0 culvo_slicer
xslf outp outn clkb qf qfb vdd 0 culvo_slicer
* estimate: deserialiser flop inputs and wires
cw_qr qr 0 5f
cw_qf qf 0 5f

.control
set num_threads=1
option numdgt=7

* VREF as the amplifier loads it with cal released
op
let level = v(vref)
set vref_v = $&level
let level = v(vdd)
set supply_v = $&level

* output difference at every code with cal asserted (plot dc1)
alter vcal dc = $supply_v
dc vcode 0 127 1
let calibrated = v(outp) - v(outn)

* DC transfer at code 64 with cal released (plot dc2)
alter vcal dc = 0
alter vdq dc = $vref_v
let start = $vref_v - 0.04
let stop = $vref_v + 0.04
set start_v = $&start
set stop_v = $&stop
dc vdq $start_v $stop_v 0.5m
let transfer = v(outp) - v(outn)

* centre the ramp on the amplifier's own crossing
let below = transfer lt 0
let k = mean(below) * length(below)
let crossing = $start_v + (k - 1) * 0.5m - transfer[k - 1] * 0.5m / (transfer[k] - transfer[k - 1])
set crossing_v = $&crossing
alter vdq dc = $crossing_v

* one ramp: each slicer's threshold referred to DQ, from its count of low decisions
tran 10p 44n 0 10p
linearize v(qr) v(qf)
let high_r = 0
let high_f = 0
let k = 0
while k < 40
  let at = floor((3.31n + k * 1n) / 10p)
  let high_r = high_r + (v(qr)[at] gt 0.8)
  let at = floor((3.81n + k * 1n) / 10p)
  let high_f = high_f + (v(qf)[at] gt 0.8)
  let k = k + 1
end
let low_r = 40 - high_r
let low_f = 40 - high_f

* a threshold outside the ramp leaves the figures unprinted
let inside = (low_r gt 0) * (low_r lt 40) * (low_f gt 0) * (low_f lt 40)
if inside > 0
  let threshold_r = $crossing_v - 10m + (0.46n + (low_r - 0.5) * 1n) * 0.5m / 1n
  let threshold_f = $crossing_v - 10m + (0.96n + (low_f - 0.5) * 1n) * 0.5m / 1n

  * each threshold as an output difference, through the code-64 transfer
  let index = (threshold_r - $start_v) / 0.5m
  let i = floor(index)
  let level_r = dc2.transfer[i] + (index - i) * (dc2.transfer[i + 1] - dc2.transfer[i])
  let index = (threshold_f - $start_v) / 0.5m
  let i = floor(index)
  let level_f = dc2.transfer[i] + (index - i) * (dc2.transfer[i + 1] - dc2.transfer[i])

  * binary search as the calibration runs it: a step's bit stays set while fewer than half of
  * the 32 votes (16 from each slicer) are high, so a split vote counts as high
  let code = 0
  let bit = 64
  while bit >= 1
    let trial = code + bit
    let high = (dc1.calibrated[trial] gt level_r) + (dc1.calibrated[trial] gt level_f)
    if high = 0
      let code = trial
    end
    let bit = bit / 2
  end
  set code_v = $&code
  set level_r = $&level_r
  set level_f = $&level_f
  let untrimmed = threshold_r - $vref_v
  if abs(threshold_f - $vref_v) > abs(untrimmed)
    let untrimmed = threshold_f - $vref_v
  end
  let untrimmed_mv = untrimmed * 1e3
  set untrimmed_mv = $&untrimmed_mv

  * trimmed thresholds from the DC transfer at the found code (plot dc3)
  alter vcode dc = $code_v
  alter vdq dc = $vref_v
  dc vdq $start_v $stop_v 0.5m
  let after = v(outp) - v(outn)
  let below = after lt $level_r
  let k = mean(below) * length(below)
  let dq_r = $start_v + (k - 1) * 0.5m + ($level_r - after[k - 1]) * 0.5m / (after[k] - after[k - 1])
  let below = after lt $level_f
  let k = mean(below) * length(below)
  let dq_f = $start_v + (k - 1) * 0.5m + ($level_f - after[k - 1]) * 0.5m / (after[k] - after[k - 1])
  let worse = dq_r - $vref_v
  if abs(dq_f - $vref_v) > abs(worse)
    let worse = dq_f - $vref_v
  end
  let trimmed_mv = worse * 1e3
  echo "trim_code = $code_v"
  echo "untrimmed_mv = $untrimmed_mv"
  echo "trimmed_mv = $&trimmed_mv"
end
.endc
.end
