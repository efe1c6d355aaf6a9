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
option klu
option numdgt=7

* VREF as the amplifier loads it with cal released
op
let level = v(vref)
set vref_v = $&level
let level = v(vdd)
set supply_v = $&level
let start = $vref_v - 0.04
set start_v = $&start

* DC transfer at code 64 with cal released, on a 0.5 mV grid from VREF - 40 mV (points 0 to 160)
* We take each point as its own operating point and bisect for the first one at or above 0 V.
* A dc sweep over all 161 points fell back to gmin stepping at about 23 of them and cost as
* much as the ramp.
set target_v = 0
set low_i = 0
set high_i = 160
let grid = $start_v + $low_i * 0.5m
set grid_v = $&grid
alter vdq dc = $grid_v
op
let difference = v(outp) - v(outn)
set low_d = $&difference
let grid = $start_v + $high_i * 0.5m
set grid_v = $&grid
alter vdq dc = $grid_v
op
let difference = v(outp) - v(outn)
set high_d = $&difference
let bracket = ($low_d lt $target_v) * ($high_d ge $target_v)
set bracket_v = $&bracket
repeat 9
  if $high_i - $low_i > 1
    let middle = floor(($low_i + $high_i) / 2)
    set middle_i = $&middle
    let grid = $start_v + $middle_i * 0.5m
    set grid_v = $&grid
    alter vdq dc = $grid_v
    op
    let difference = v(outp) - v(outn)
    set middle_d = $&difference
    if $middle_d < $target_v
      set low_i = $middle_i
      set low_d = $middle_d
    else
      set high_i = $middle_i
      set high_d = $middle_d
    end
  end
end

* centre the ramp on the amplifier's own crossing
let crossing = $start_v + $low_i * 0.5m + ($target_v - $low_d) * 0.5m / ($high_d - $low_d)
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
let inside = $bracket_v * (low_r gt 0) * (low_r lt 40) * (low_f gt 0) * (low_f lt 40)
set inside_v = $&inside
let threshold_r = $crossing_v - 10m + (0.46n + (low_r - 0.5) * 1n) * 0.5m / 1n
let threshold_f = $crossing_v - 10m + (0.96n + (low_f - 0.5) * 1n) * 0.5m / 1n
set threshold_r = $&threshold_r
set threshold_f = $&threshold_f

* a threshold outside the ramp leaves the figures unprinted
if $inside_v > 0

  * each threshold as an output difference, through the code-64 transfer between its two
  * grid points
  let index = ($threshold_r - $start_v) / 0.5m
  let i = floor(index)
  set index_v = $&index
  set i_v = $&i
  let grid = $start_v + $i_v * 0.5m
  set grid_v = $&grid
  alter vdq dc = $grid_v
  op
  let difference = v(outp) - v(outn)
  set below_d = $&difference
  let grid = $start_v + ($i_v + 1) * 0.5m
  set grid_v = $&grid
  alter vdq dc = $grid_v
  op
  let difference = v(outp) - v(outn)
  let level = $below_d + ($index_v - $i_v) * (difference - $below_d)
  set level_r = $&level
  let index = ($threshold_f - $start_v) / 0.5m
  let i = floor(index)
  set index_v = $&index
  set i_v = $&i
  let grid = $start_v + $i_v * 0.5m
  set grid_v = $&grid
  alter vdq dc = $grid_v
  op
  let difference = v(outp) - v(outn)
  set below_d = $&difference
  let grid = $start_v + ($i_v + 1) * 0.5m
  set grid_v = $&grid
  alter vdq dc = $grid_v
  op
  let difference = v(outp) - v(outn)
  let level = $below_d + ($index_v - $i_v) * (difference - $below_d)
  set level_f = $&level
  let untrimmed = $threshold_r - $vref_v
  if abs($threshold_f - $vref_v) > abs(untrimmed)
    let untrimmed = $threshold_f - $vref_v
  end
  let before_r = ($threshold_r - $vref_v) * 1e3
  let before_f = ($threshold_f - $vref_v) * 1e3
  echo "slicer offsets before trim, mV: $&before_r $&before_f"
  let untrimmed_mv = untrimmed * 1e3
  set untrimmed_mv = $&untrimmed_mv

  * binary search as the calibration runs it, one operating point a step with cal asserted
  * A step's bit is cleared only when more than half of the 32 votes (16 from each slicer) are
  * high, as culvo_offset_cal decides, so a split vote keeps it.
  alter vcal dc = $supply_v
  set code_v = 0
  foreach bit_v 64 32 16 8 4 2 1
    let trial = $code_v + $bit_v
    set trial_v = $&trial
    alter vcode dc = $trial_v
    op
    let calibrated = v(outp) - v(outn)
    let high = (calibrated gt $level_r) + (calibrated gt $level_f)
    set high_v = $&high
    if $high_v < 2
      set code_v = $trial_v
    end
  end

  * trimmed thresholds at the found code with cal released, each by bisection on the same grid
  alter vcal dc = 0
  alter vcode dc = $code_v
  set worse_v = 0
  set found_v = 1
  foreach target_v $level_r $level_f
    set low_i = 0
    set high_i = 160
    let grid = $start_v + $low_i * 0.5m
    set grid_v = $&grid
    alter vdq dc = $grid_v
    op
    let difference = v(outp) - v(outn)
    set low_d = $&difference
    let grid = $start_v + $high_i * 0.5m
    set grid_v = $&grid
    alter vdq dc = $grid_v
    op
    let difference = v(outp) - v(outn)
    set high_d = $&difference
    let found = $found_v * ($low_d lt $target_v) * ($high_d ge $target_v)
    set found_v = $&found
    repeat 9
      if $high_i - $low_i > 1
        let middle = floor(($low_i + $high_i) / 2)
        set middle_i = $&middle
        let grid = $start_v + $middle_i * 0.5m
        set grid_v = $&grid
        alter vdq dc = $grid_v
        op
        let difference = v(outp) - v(outn)
        set middle_d = $&difference
        if $middle_d < $target_v
          set low_i = $middle_i
          set low_d = $middle_d
        else
          set high_i = $middle_i
          set high_d = $middle_d
        end
      end
    end
    let dq = $start_v + $low_i * 0.5m + ($target_v - $low_d) * 0.5m / ($high_d - $low_d)
    let offset = dq - $vref_v
    let offset_mv = offset * 1e3
    echo "slicer offset after trim, mV: $&offset_mv"
    if abs(offset) > abs($worse_v)
      set worse_v = $&offset
    end
  end
  let trimmed_mv = $worse_v * 1e3
  echo "trim_code = $code_v"
  echo "untrimmed_mv = $untrimmed_mv"
  if $found_v > 0
    echo "trimmed_mv = $&trimmed_mv"
  end
end

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
