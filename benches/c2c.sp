Culvo strobe C2C: delay, duty-cycle error and current over input common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_c2c.sp
.include circuits/culvo_dly.sp
.param vdd=1.8
.param edge=80p

* amplifier copy output, 1 GHz with 80 ps edges behind 1 kohm a side
* Cases 1 to 3 swing +-150 mV differential, cases 4 to 6 swing +-400 mV.
.subckt strobe_source pos neg cm=1 swing=0.3
vpos pos_s 0 pulse({cm-swing/2} {cm+swing/2} 1n {edge} {edge} {500p-edge} 1n)
vneg neg_s 0 pulse({cm+swing/2} {cm-swing/2} 1n {edge} {edge} {500p-edge} 1n)
rpos pos_s pos 1k
rneg neg_s neg 1k
.ends strobe_source

* case 1: common mode 0.75 V
vsup1 vdd1 0 {vdd}
xsource1 inp1 inn1 strobe_source cm=0.75 swing=0.3
xc2c1 inp1 inn1 out1 vdd1 0 culvo_c2c
cw_inp1 inp1 0 5f
cw_inn1 inn1 0 5f
cw_out1 out1 0 8f
xdly1 out1 code_low code_low code_low code_low code_low code_low code_low dly_out1 vdd_dly 0 culvo_dly
cw_dly_out1 dly_out1 0 8f

* case 2: common mode 1.0 V
vsup2 vdd2 0 {vdd}
xsource2 inp2 inn2 strobe_source cm=1.0 swing=0.3
xc2c2 inp2 inn2 out2 vdd2 0 culvo_c2c
cw_inp2 inp2 0 5f
cw_inn2 inn2 0 5f
cw_out2 out2 0 8f
xdly2 out2 code_low code_low code_low code_low code_low code_low code_low dly_out2 vdd_dly 0 culvo_dly
cw_dly_out2 dly_out2 0 8f

* case 3: common mode 1.3 V
vsup3 vdd3 0 {vdd}
xsource3 inp3 inn3 strobe_source cm=1.3 swing=0.3
xc2c3 inp3 inn3 out3 vdd3 0 culvo_c2c
cw_inp3 inp3 0 5f
cw_inn3 inn3 0 5f
cw_out3 out3 0 8f
xdly3 out3 code_low code_low code_low code_low code_low code_low code_low dly_out3 vdd_dly 0 culvo_dly
cw_dly_out3 dly_out3 0 8f

* case 4: common mode 0.75 V
vsup4 vdd4 0 {vdd}
xsource4 inp4 inn4 strobe_source cm=0.75 swing=0.8
xc2c4 inp4 inn4 out4 vdd4 0 culvo_c2c
cw_inp4 inp4 0 5f
cw_inn4 inn4 0 5f
cw_out4 out4 0 8f
xdly4 out4 code_low code_low code_low code_low code_low code_low code_low dly_out4 vdd_dly 0 culvo_dly
cw_dly_out4 dly_out4 0 8f

* case 5: common mode 1.0 V
vsup5 vdd5 0 {vdd}
xsource5 inp5 inn5 strobe_source cm=1.0 swing=0.8
xc2c5 inp5 inn5 out5 vdd5 0 culvo_c2c
cw_inp5 inp5 0 5f
cw_inn5 inn5 0 5f
cw_out5 out5 0 8f
xdly5 out5 code_low code_low code_low code_low code_low code_low code_low dly_out5 vdd_dly 0 culvo_dly
cw_dly_out5 dly_out5 0 8f

* case 6: common mode 1.3 V
vsup6 vdd6 0 {vdd}
xsource6 inp6 inn6 strobe_source cm=1.3 swing=0.8
xc2c6 inp6 inn6 out6 vdd6 0 culvo_c2c
cw_inp6 inp6 0 5f
cw_inn6 inn6 0 5f
cw_out6 out6 0 8f
xdly6 out6 code_low code_low code_low code_low code_low code_low code_low dly_out6 vdd_dly 0 culvo_dly
cw_dly_out6 dly_out6 0 8f

* wire loads above are estimates
* Each converter drives its own delay line at code 0, on a separate supply so that
* the converter's current is measured alone.
vsup_dly vdd_dly 0 {vdd}
rcode_low code_low 0 1k

.control
set num_threads=1
tran 1p 8n 0 5p

let delay = vector(6)
let duty = vector(6)
let current = vector(6)
let failed = 0
let index = 0
foreach k 1 2 3 4 5 6
  let half = v(vdd$k)[0]/2
  let differential = v(inp$k) - v(inn$k)
  let output = v(out$k)

  * A failed measure keeps its preset, which the checks below catch.
  let in_rise = -1
  let out_rise = -1
  let in_fall = -1
  let out_fall = -1
  let supply = 1

  * fifth cycle, at the C2C pins
  * Measures print to /dev/null, so the run shows only the figures below.
  meas tran in_rise when differential=0 rise=5 > /dev/null
  meas tran out_rise when output=$&half rise=1 td=$&in_rise > /dev/null
  meas tran in_fall when differential=0 fall=5 > /dev/null
  meas tran out_fall when output=$&half fall=1 td=$&in_fall > /dev/null
  meas tran supply avg i(vsup$k) from=4n to=7n > /dev/null
  if out_rise le in_rise
    let failed = failed + 1
  end
  if out_fall le in_fall
    let failed = failed + 1
  end
  if supply ge 0
    let failed = failed + 1
  end

  let delay[index] = ((out_rise - in_rise) + (out_fall - in_fall))/2*1e12
  let duty[index] = (out_fall - out_rise - 500p)*1e12
  let current[index] = -supply*1e6
  let index = index + 1
end

* worst over swings at each common mode, and over all cases
let delay_cm075_ps = max(delay[0], delay[3])
let delay_cm100_ps = max(delay[1], delay[4])
let delay_cm130_ps = max(delay[2], delay[5])
let delay_ps = vecmax(delay)
let duty_high = vecmax(duty)
let duty_low = vecmin(duty)
let duty_error_ps = duty_high
if abs(duty_low) > abs(duty_high)
  let duty_error_ps = duty_low
end
let current_ua = vecmax(current)

if failed > 0
  echo "$&failed measures failed, no figures"
else
  echo "delay_ps = $&delay_ps"
  echo "duty_error_ps = $&duty_error_ps"
  echo "current_ua = $&current_ua"
  echo "delay_cm075_ps = $&delay_cm075_ps"
  echo "delay_cm100_ps = $&delay_cm100_ps"
  echo "delay_cm130_ps = $&delay_cm130_ps"
end
let index = 0
foreach k 1 2 3 4 5 6
  let case_delay = delay[index]
  let case_duty = duty[index]
  let case_current = current[index]
  echo "case $k: delay $&case_delay ps, duty error $&case_duty ps, supply $&case_current uA"
  let index = index + 1
end
.endc
.end
