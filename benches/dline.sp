Culvo strobe delay line and clock gate testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_dly.sp
.include circuits/culvo_clk.sp
.param vdd=1.8

vsupply vdd 0 {vdd}

* strobe as culvo_c2c drives it, 80 ps edges behind a gate's output resistance
vstrobe strobe_source 0 pulse(0 {vdd} 0.3n 80p 80p 420p 1n)
rstrobe strobe_source strobe 500
* wire estimates
cw_strobe strobe 0 10f
cw_delayed delayed 0 10f

xdly strobe coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 delayed vdd 0 culvo_dly
xclk delayed en swap rst_n clk clkb vdd 0 culvo_clk

* slicer clock input, eight deserialiser flops and wire, all estimates
cslicer_clk clk 0 15f
cflops_clk clk 0 30f
cw_clk clk 0 30f
cslicer_clkb clkb 0 15f
cflops_clkb clkb 0 30f
cw_clkb clkb 0 30f

* reset, enable and swap
* The gate is shut and reopened around every code change, with en moving at a
* different strobe phase each time.
vreset rst_n 0 pwl(0 0 4n 0 4.05n {vdd})
venable en 0 pwl(0 0 6.37n 0 6.42n {vdd}
+ 16.12n {vdd} 16.17n 0 23.9n 0 23.95n {vdd}
+ 28.31n {vdd} 28.36n 0 36.33n 0 36.38n {vdd}
+ 40.5n {vdd} 40.55n 0 47.52n 0 47.57n {vdd}
+ 52.69n {vdd} 52.74n 0 60.1n 0 60.15n {vdd}
+ 64.88n {vdd} 64.93n 0 71.77n 0 71.82n {vdd}
+ 76.97n {vdd} 77.02n 0 84.43n 0 84.48n {vdd}
+ 88.05n {vdd} 88.1n 0 95.65n 0 95.7n {vdd}
+ 100.45n {vdd} 100.5n 0 107.71n 0 107.76n {vdd}
+ 112.58n {vdd} 112.63n 0 119.36n 0 119.41n {vdd})
vswap swap 0 pwl(0 0 104.5n 0 104.55n {vdd} 116.5n {vdd} 116.55n 0)

* gated code changes, up to 100 ns
* (0,0) (1,0) (15,7) (0,0) (7,7) (8,0) (15,0) (0,0), one every 12 ns from 21 ns
vgated_c0 coarse0 sweep_c0 pwl(0 0 21n 0 21.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
vgated_c1 coarse1 sweep_c1 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
vgated_c2 coarse2 sweep_c2 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0 81n 0 81.05n {vdd} 93n {vdd} 93.05n 0)
vgated_c3 coarse3 sweep_c3 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 69n 0 69.05n {vdd} 93n {vdd} 93.05n 0)
vgated_f0 fine0 sweep_f0 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0)
vgated_f1 fine1 sweep_f1 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0)
vgated_f2 fine2 sweep_f2 pwl(0 0 33n 0 33.05n {vdd} 45n {vdd} 45.05n 0 57n 0 57.05n {vdd} 69n {vdd} 69.05n 0)

* code sweep from 126 ns, a binary count with the fine bits lowest, 3 ns a code
* These changes are not gated. Each code is timed on the last clk edge before the next.
vsweep_f0 sweep_f0 0 pulse(0 {vdd} 129n 50p 50p 2.95n 6n 64)
vsweep_f1 sweep_f1 0 pulse(0 {vdd} 132n 50p 50p 5.95n 12n 32)
vsweep_f2 sweep_f2 0 pulse(0 {vdd} 138n 50p 50p 11.95n 24n 16)
vsweep_c0 sweep_c0 0 pulse(0 {vdd} 150n 50p 50p 23.95n 48n 8)
vsweep_c1 sweep_c1 0 pulse(0 {vdd} 174n 50p 50p 47.95n 96n 4)
vsweep_c2 sweep_c2 0 pulse(0 {vdd} 222n 50p 50p 95.95n 192n 2)
vsweep_c3 sweep_c3 0 pulse(0 {vdd} 318n 50p 50p 191.95n 384n 1)

.control
set num_threads=1
save v(vdd) v(strobe) v(clk) v(clkb)
option klu
tran 5p 511n

let half = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
let period = 1n
let failed = 0

* strobe reference
let strobe_edge = 0
meas tran strobe_edge when v(strobe)=$&half rise=1 > /dev/null
if strobe_edge = 0
  let failed = 1
end

* narrowest pulse at clk and clkb over the gated changes
* High pulses are timed at 20 % and low pulses at 80 % of VDD, so a runt that
* crosses either level counts as a narrow pulse.
let narrowest = 1
foreach node clk clkb
  let start = 0
  let count = 0
  while count < 150
    let up = 0
    meas tran up when v($node)=$&low rise=1 td=$&start > /dev/null
    if up = 0
      break
    end
    if up > 124n
      break
    end
    let down = 0
    meas tran down when v($node)=$&low fall=1 td=$&up > /dev/null
    if down = 0
      let failed = 1
      break
    end
    if down - up < narrowest
      let narrowest = down - up
    end
    let next_up = 0
    let fall_high = 0
    meas tran fall_high when v($node)=$&high fall=1 td=$&up > /dev/null
    meas tran next_up when v($node)=$&high rise=1 td=$&fall_high > /dev/null
    if fall_high > 0
      if next_up > 0
        if next_up < 124n
          if next_up - fall_high < narrowest
            let narrowest = next_up - fall_high
          end
        end
      end
    end
    let start = down
    let count = count + 1
  end
  echo "$node pulses over the gated changes: $&count"
  if count < 40
    let failed = 1
  end
end

* the gate must be shut around every code change and open again after it
let change = 0
while change < 7
  let base = 16n + change*12n
  let shut = base + 4.6n
  let reopen = base + 7.5n
  foreach node clk clkb
    let edge = 0
    meas tran edge when v($node)=$&low rise=1 td=$&shut > /dev/null
    if edge > 0
      if edge < base + 7.5n
        echo "gate open at $node during code change $&change"
        let failed = 1
      end
    end
  end
  let edge = 0
  meas tran edge when v(clk)=$&half rise=1 td=$&reopen > /dev/null
  if edge = 0
    let failed = 1
  end
  if edge > base + 13n
    echo "gate did not reopen after code change $&change"
    let failed = 1
  end
  let change = change + 1
end

* swap moves the sampling edge by half a strobe period
let before = 0
let after = 0
meas tran before when v(clk)=$&half rise=1 td=13n > /dev/null
meas tran after when v(clk)=$&half rise=1 td=111n > /dev/null
if before = 0
  let failed = 1
end
if after = 0
  let failed = 1
end
let shift = after - before
let swap_shift = 1e12*(shift - period*floor(shift/period))

* code table, one code every 3 ns from 126 ns
let phase = vector(128)
let width = vector(128)
let code = 0
while code < 128
  let start = 126n + (code + 1)*3n - 1.05n
  let up = 0
  let down = 0
  meas tran up when v(clk)=$&half rise=1 td=$&start > /dev/null
  meas tran down when v(clk)=$&half fall=1 td=$&up > /dev/null
  if up = 0
    let failed = 1
  end
  if down = 0
    let failed = 1
  end
  let offset = up - strobe_edge
  let phase[code] = offset - period*floor(offset/period)
  let width[code] = down - up
  let code = code + 1
end

* unwrap the phases into delays relative to code 0
let delay = vector(128)
let delay[0] = 0
let reversal = 0
let code = 1
while code < 128
  let step = phase[code] - phase[code - 1]
  let step = step - period*floor(step/period + 0.5)
  let delay[code] = delay[code - 1] + step
  if -step > reversal
    let reversal = -step
  end
  let code = code + 1
end

* table for the model, delay relative to code 0
let code = 0
while code < 128
  let row_delay = 1e12*delay[code]
  let row_high = 1e12*width[code]
  echo "code $&code delay $&row_delay ps, clk high $&row_high ps"
  let code = code + 1
end

let range = delay[120] - delay[0]
let tap = range/15
let fine_sum = 0
let fine_least = 10
let fine_most = 0
let duty_worst = 0
let coarse = 0
while coarse < 16
  let fine_span = (delay[8*coarse + 7] - delay[8*coarse])/tap
  let fine_sum = fine_sum + fine_span
  if fine_span < fine_least
    let fine_least = fine_span
  end
  if fine_span > fine_most
    let fine_most = fine_span
  end
  let coarse = coarse + 1
end
let code = 0
while code < 128
  if abs(width[code] - 0.5*period) > duty_worst
    let duty_worst = abs(width[code] - 0.5*period)
  end
  let code = code + 1
end

let range_ui = range/(0.5*period)
let tap_ps = 1e12*tap
let fine_range_taps = fine_sum/16
let fine_reversal_ps = 1e12*reversal
let min_pulse_ps = 1e12*narrowest
let duty_error_ps = 1e12*duty_worst
let swap_shift_ps = swap_shift
echo "fine range per coarse code: $&fine_least to $&fine_most taps"
if failed > 0
  echo "a measurement failed, figures replaced by sentinels"
  let range_ui = -1
  let tap_ps = -1
  let fine_range_taps = -1
  let fine_reversal_ps = 1e6
  let min_pulse_ps = -1
  let duty_error_ps = 1e6
  let swap_shift_ps = -1
end
echo "range_ui = $&range_ui"
echo "tap_ps = $&tap_ps"
echo "fine_range_taps = $&fine_range_taps"
echo "fine_reversal_ps = $&fine_reversal_ps"
echo "min_pulse_ps = $&min_pulse_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "swap_shift_ps = $&swap_shift_ps"
.endc
.end
