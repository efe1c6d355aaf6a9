Culvo VREF ladder: code table
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_vref.sp
.param vdd=1.8

vsup vdd 0 {vdd}

* codes from the logic, static here, behind a gate's output resistance
vc0 code0_s 0 0
vc1 code1_s 0 0
vc2 code2_s 0 0
vc3 code3_s 0 0
vc4 code4_s 0 0
vc5 code5_s 0 0
rc0 code0_s code0 1k
rc1 code1_s code1 1k
rc2 code2_s code2 1k
rc3 code3_s code3 1k
rc4 code4_s code4 1k
rc5 code5_s code5 1k

xvref code0 code1 code2 code3 code4 code5 vref vdd 0 culvo_vref

.control
set num_threads=1

* code table
* Results are kept in the const plot because every op opens a new plot.
setplot const
let level = vector(64)
let code = 0
op
let supply_now = v(vdd)
set held = "$&supply_now"
setplot const
let supply = $held
while code < 64
  let drive0 = supply*(code - 2*floor(code/2))
  let drive1 = supply*(floor(code/2) - 2*floor(code/4))
  let drive2 = supply*(floor(code/4) - 2*floor(code/8))
  let drive3 = supply*(floor(code/8) - 2*floor(code/16))
  let drive4 = supply*(floor(code/16) - 2*floor(code/32))
  let drive5 = supply*floor(code/32)
  alter vc0 dc = $&drive0
  alter vc1 dc = $&drive1
  alter vc2 dc = $&drive2
  alter vc3 dc = $&drive3
  alter vc4 dc = $&drive4
  alter vc5 dc = $&drive5
  op
  let level_now = v(vref)
  let current_now = -i(vsup)*1e6
  set held = "$&level_now"
  set held_current = "$&current_now"
  setplot const
  let level[code] = $held
  let ladder_ua = $held_current
  let code = code + 1
end

* levels, steps and DNL
let low_v = level[0]
let high_v = level[63]
let nominal_step = supply*0.116/63
let rise = level[1,63] - level[0,62]
let steps = 1 + mean(rise gt 0.25*nominal_step)*63
let lsb = (high_v - low_v)/63
let max_dnl_lsb = vecmax(abs(rise/lsb - 1))

echo "low_v = $&low_v"
echo "high_v = $&high_v"
echo "steps = $&steps"
echo "max_dnl_lsb = $&max_dnl_lsb"
echo "ladder_ua = $&ladder_ua"

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
