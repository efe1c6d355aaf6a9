Culvo strobe C2C pair: delay, duty-cycle error and current over input common mode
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
xc2ct1 inp1 inn1 outt1 0 levelt1 vdd1 0 culvo_c2c
xc2cc1 inn1 inp1 outc1 0 levelc1 vdd1 0 culvo_c2c
cw_inp1 inp1 0 5f
cw_inn1 inn1 0 5f
cw_outt1 outt1 0 8f
cw_outc1 outc1 0 8f
xdlyt1 outt1 code_low code_low code_low code_low code_low code_low code_low dly_outt1 vdd_dly 0 culvo_dly
xdlyc1 outc1 code_low code_low code_low code_low code_low code_low code_low dly_outc1 vdd_dly 0 culvo_dly
cw_dly_outt1 dly_outt1 0 8f
cw_dly_outc1 dly_outc1 0 8f

* case 2: common mode 1.0 V
vsup2 vdd2 0 {vdd}
xsource2 inp2 inn2 strobe_source cm=1.0 swing=0.3
xc2ct2 inp2 inn2 outt2 0 levelt2 vdd2 0 culvo_c2c
xc2cc2 inn2 inp2 outc2 0 levelc2 vdd2 0 culvo_c2c
cw_inp2 inp2 0 5f
cw_inn2 inn2 0 5f
cw_outt2 outt2 0 8f
cw_outc2 outc2 0 8f
xdlyt2 outt2 code_low code_low code_low code_low code_low code_low code_low dly_outt2 vdd_dly 0 culvo_dly
xdlyc2 outc2 code_low code_low code_low code_low code_low code_low code_low dly_outc2 vdd_dly 0 culvo_dly
cw_dly_outt2 dly_outt2 0 8f
cw_dly_outc2 dly_outc2 0 8f

* case 3: common mode 1.3 V
vsup3 vdd3 0 {vdd}
xsource3 inp3 inn3 strobe_source cm=1.3 swing=0.3
xc2ct3 inp3 inn3 outt3 0 levelt3 vdd3 0 culvo_c2c
xc2cc3 inn3 inp3 outc3 0 levelc3 vdd3 0 culvo_c2c
cw_inp3 inp3 0 5f
cw_inn3 inn3 0 5f
cw_outt3 outt3 0 8f
cw_outc3 outc3 0 8f
xdlyt3 outt3 code_low code_low code_low code_low code_low code_low code_low dly_outt3 vdd_dly 0 culvo_dly
xdlyc3 outc3 code_low code_low code_low code_low code_low code_low code_low dly_outc3 vdd_dly 0 culvo_dly
cw_dly_outt3 dly_outt3 0 8f
cw_dly_outc3 dly_outc3 0 8f

* case 4: common mode 0.75 V
vsup4 vdd4 0 {vdd}
xsource4 inp4 inn4 strobe_source cm=0.75 swing=0.8
xc2ct4 inp4 inn4 outt4 0 levelt4 vdd4 0 culvo_c2c
xc2cc4 inn4 inp4 outc4 0 levelc4 vdd4 0 culvo_c2c
cw_inp4 inp4 0 5f
cw_inn4 inn4 0 5f
cw_outt4 outt4 0 8f
cw_outc4 outc4 0 8f
xdlyt4 outt4 code_low code_low code_low code_low code_low code_low code_low dly_outt4 vdd_dly 0 culvo_dly
xdlyc4 outc4 code_low code_low code_low code_low code_low code_low code_low dly_outc4 vdd_dly 0 culvo_dly
cw_dly_outt4 dly_outt4 0 8f
cw_dly_outc4 dly_outc4 0 8f

* case 5: common mode 1.0 V
vsup5 vdd5 0 {vdd}
xsource5 inp5 inn5 strobe_source cm=1.0 swing=0.8
xc2ct5 inp5 inn5 outt5 0 levelt5 vdd5 0 culvo_c2c
xc2cc5 inn5 inp5 outc5 0 levelc5 vdd5 0 culvo_c2c
cw_inp5 inp5 0 5f
cw_inn5 inn5 0 5f
cw_outt5 outt5 0 8f
cw_outc5 outc5 0 8f
xdlyt5 outt5 code_low code_low code_low code_low code_low code_low code_low dly_outt5 vdd_dly 0 culvo_dly
xdlyc5 outc5 code_low code_low code_low code_low code_low code_low code_low dly_outc5 vdd_dly 0 culvo_dly
cw_dly_outt5 dly_outt5 0 8f
cw_dly_outc5 dly_outc5 0 8f

* case 6: common mode 1.3 V
vsup6 vdd6 0 {vdd}
xsource6 inp6 inn6 strobe_source cm=1.3 swing=0.8
xc2ct6 inp6 inn6 outt6 0 levelt6 vdd6 0 culvo_c2c
xc2cc6 inn6 inp6 outc6 0 levelc6 vdd6 0 culvo_c2c
cw_inp6 inp6 0 5f
cw_inn6 inn6 0 5f
cw_outt6 outt6 0 8f
cw_outc6 outc6 0 8f
xdlyt6 outt6 code_low code_low code_low code_low code_low code_low code_low dly_outt6 vdd_dly 0 culvo_dly
xdlyc6 outc6 code_low code_low code_low code_low code_low code_low code_low dly_outc6 vdd_dly 0 culvo_dly
cw_dly_outt6 dly_outt6 0 8f
cw_dly_outc6 dly_outc6 0 8f

* wire loads above are estimates
* The converters of each case sit on swapped inputs, as in culvo_slice_rx, and each drives its own
* delay line at code 0 on a separate supply, so that the pair's current is measured alone.
vsup_dly vdd_dly 0 {vdd}
rcode_low code_low 0 1k

.control
set num_threads=1
tran 1p 8n 0 5p

let delay = vector(6)
let duty = vector(6)
let high = vector(6)
let current = vector(6)
let failed = 0
let index = 0
foreach k 1 2 3 4 5 6
  let half = v(vdd$k)[0]/2
  let differential = v(inp$k) - v(inn$k)
  let output = v(outt$k)
  let other = v(outc$k)

  * A failed measure keeps its preset, which the checks below catch.
  let in_rise = -1
  let out_rise = -1
  let in_fall = -1
  let out_fall = -1
  let other_rise = -1
  let supply = 1

  * fifth cycle, at the C2C pins
  * Measures print to /dev/null, so the run shows only the figures below.
  meas tran in_rise when differential=0 rise=5 > /dev/null
  meas tran out_rise when output=$&half rise=1 td=$&in_rise > /dev/null
  meas tran in_fall when differential=0 fall=5 > /dev/null
  meas tran out_fall when output=$&half fall=1 td=$&in_fall > /dev/null
  meas tran other_rise when other=$&half rise=1 td=$&in_fall > /dev/null
  meas tran supply avg i(vsup$k) from=4n to=7n > /dev/null
  if out_rise le in_rise
    let failed = failed + 1
  end
  if out_fall le in_fall
    let failed = failed + 1
  end
  if other_rise le in_fall
    let failed = failed + 1
  end
  if supply ge 0
    let failed = failed + 1
  end

  * The slicers sample on the rising outputs of the two converters, so the duty error is the
  * spacing of those edges less half a period. One converter's own high time is kept beside it.
  let delay[index] = ((out_rise - in_rise) + (out_fall - in_fall))/2*1e12
  let duty[index] = (other_rise - out_rise - 500p)*1e12
  let high[index] = (out_fall - out_rise - 500p)*1e12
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
let high_high = vecmax(high)
let high_low = vecmin(high)
let high_error_ps = high_high
if abs(high_low) > abs(high_high)
  let high_error_ps = high_low
end
let current_ua = vecmax(current)

if failed > 0
  echo "$&failed measures failed, no figures"
else
  echo "delay_ps = $&delay_ps"
  echo "duty_error_ps = $&duty_error_ps"
  echo "high_error_ps = $&high_error_ps"
  echo "current_ua = $&current_ua"
  echo "delay_cm075_ps = $&delay_cm075_ps"
  echo "delay_cm100_ps = $&delay_cm100_ps"
  echo "delay_cm130_ps = $&delay_cm130_ps"
end
let index = 0
foreach k 1 2 3 4 5 6
  let case_delay = delay[index]
  let case_duty = duty[index]
  let case_high = high[index]
  let case_current = current[index]
  echo "case $k: delay $&case_delay ps, duty error $&case_duty ps, high time error $&case_high ps, supply $&case_current uA"
  let index = index + 1
end
.endc
.end
