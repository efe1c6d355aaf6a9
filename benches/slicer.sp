Slicer: clock-to-q, decision time and resolution at 5 mV, supply current at 1 GHz
.param vdd=1.8
.param vcm=1.0
.param vov=5m
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_dff.sp
.include circuits/culvo_slicer.sp

* slicer on its own supply so that its current is measured alone
vslicer vdd_slicer 0 {vdd}
vsup vdd 0 {vdd}

* clock, 1 GHz with 40 ps edges, rising at 0.5 ns + k x 1 ns
vclk clk_src 0 pulse(0 {vdd} 0.48n 40p 40p 460p 1n)
rclk clk_src clk 100
* estimate: clock spine
cw_clk clk 0 30f

* input flips sign every cycle while clk is low, starting positive
* so both polarities are decided right after the opposite decision
vinp inp_src 0 pwl(0 {vcm+vov/2} 0.95n {vcm+vov/2} 1n {vcm-vov/2} 1.95n {vcm-vov/2} 2n {vcm+vov/2}
+ 2.95n {vcm+vov/2} 3n {vcm-vov/2} 3.95n {vcm-vov/2} 4n {vcm+vov/2})
vinn inn_src 0 pwl(0 {vcm-vov/2} 0.95n {vcm-vov/2} 1n {vcm+vov/2} 1.95n {vcm+vov/2} 2n {vcm-vov/2}
+ 2.95n {vcm-vov/2} 3n {vcm+vov/2} 3.95n {vcm+vov/2} 4n {vcm-vov/2})
* 1 kohm is the amplifier's output resistance
rinp inp_src inp 1k
rinn inn_src inn 1k
* estimate: amplifier output wires
cw_inp inp 0 10f
cw_inn inn 0 10f

xslicer inp inn clk q qb vdd_slicer 0 culvo_slicer

* next stage, a deserialiser flop and its wire
xload q clk vdd load_q load_qb vdd 0 culvo_dff
* estimate: wire to the deserialiser
cw_q q 0 5f

.control
set num_threads=1
let tcq_worst = 0
let decide_worst = 0
let resolved = 1
let current_worst = 0
foreach cm 0.75 1.0 1.3
  alterparam vcm = $cm
  reset
  tran 1p 5.5n 0 5p
  linearize
  let hv = v(vdd)[0] / 2
  let big = 1
  let n = length(time)
  let m = n - 1
  let m1 = n - 2
  let t1 = time[1,m]
  let dt = time[1] - time[0]
  let qb1 = v(q) gt hv
  let qch = abs(qb1[1,m] - qb1[0,m1])
  let cb = v(clk) gt hv
  let clkr = cb[1,m] * (1 - cb[0,m1])
  let split = abs(v(xslicer.outp) - v(xslicer.outn)) gt hv
  let split1 = split[1,m]

  * clock edges 2 to 5, q falls after 2 and 4 and rises after 3 and 5
  let tedge = t1 * clkr + (1 - clkr) * big
  let te = vecmin(tedge)
  let tedge = tedge + (tedge le te) * big
  let k = 0
  let tcq_cm = 0
  while k < 4
    let te = vecmin(tedge)
    let tedge = tedge + (tedge le te) * big
    let window = (t1 gt te) * (t1 lt te + 950p)
    let tq = vecmin(t1 * qch * window + (1 - qch * window) * big)
    let iend = floor((te + 950p - time[0]) / dt)
    let want = k % 2
    let got = v(q)[iend] gt hv
    if got <> want
      let resolved = 0
    end
    if tq < big
      let tcq = tq - te
    else
      let tcq = 1
      let resolved = 0
    end
    if tcq > tcq_cm
      let tcq_cm = tcq
    end

    * decision: the latch nodes half a supply apart
    let ts = vecmin(t1 * split1 * window + (1 - split1 * window) * big)
    if ts < big
      let decide = ts - te
    else
      let decide = 1
      let resolved = 0
    end
    if decide > decide_worst
      let decide_worst = decide
    end
    let k = k + 1
  end
  if tcq_cm > tcq_worst
    let tcq_worst = tcq_cm
  end

  let i0 = floor((1.5n - time[0]) / dt)
  let i1 = floor((5.5n - time[0]) / dt) - 1
  let current = -mean(i(vslicer)[i0,i1])
  if current > current_worst
    let current_worst = current
  end
  let tcq_cm_ps = tcq_cm * 1e12
  let current_cm_ua = current * 1e6
  echo "common mode $cm V: clock to q $&tcq_cm_ps ps, supply $&current_cm_ua uA"
end

let tcq_ps = tcq_worst * 1e12
let decide_ps = decide_worst * 1e12
let current_ua = current_worst * 1e6
* an unresolved case leaves the timing figures unprinted
if resolved > 0
  echo "tcq_ps = $&tcq_ps"
  echo "decide_ps = $&decide_ps"
end
echo "resolves_5mv = $&resolved"
echo "current_ua = $&current_ua"
.endc
.end
