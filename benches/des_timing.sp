DES timing: load and shift margins and word check on a PRBS7 read stream
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_dff.sp
.include circuits/culvo_slicer.sp
.include circuits/culvo_des.sp

vsup vdd 0 {vdd}

* slicer clocks, 1 GHz with 40 ps edges behind a buffer's output resistance
* first clk rising edge at 2.0 ns, clkb is its complement
vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 460p 1n)
vclkb clkb_src 0 pulse({vdd} 0 1.98n 40p 40p 460p 1n)
rclk clk_src clk 100
rclkb clkb_src clkb 100
* estimate: clock spines to two slicers and the deserialiser
cw_clk clk 0 30f
cw_clkb clkb 0 30f

* reset released at 4.2 ns, between a clk and a clkb rising edge
vrst rst_src 0 pwl(0 0 4.2n 0 4.25n {vdd})
rrst rst_src rst_n 1k

* amplifier output, PRBS7 (x^7 + x^6 + 1, seed all ones) at 2 Gb/s, 100 mV differential
* bit n is centred on the sampling edge at 2.0 ns + n x 500 ps, even bits on clk
vcm cm 0 1.0
vdatp amp_p_src cm pwl(
+ 0n 0.05 5.22n 0.05 5.28n -0.05 8.22n -0.05 8.28n 0.05 8.72n 0.05 8.78n -0.05
+ 11.22n -0.05 11.28n 0.05 12.22n 0.05 12.28n -0.05 14.22n -0.05 14.28n 0.05 14.72n 0.05
+ 14.78n -0.05 15.22n -0.05 15.28n 0.05 15.72n 0.05 15.78n -0.05 17.22n -0.05 17.28n 0.05
+ 19.22n 0.05 19.28n -0.05 20.22n -0.05 20.28n 0.05 20.72n 0.05 20.78n -0.05 22.22n -0.05
+ 22.28n 0.05 22.72n 0.05 22.78n -0.05 23.22n -0.05 23.28n 0.05 24.22n 0.05 24.28n -0.05
+ 25.22n -0.05 25.28n 0.05 26.72n 0.05 26.78n -0.05 27.22n -0.05 27.28n 0.05 27.72n 0.05
+ 27.78n -0.05 28.22n -0.05 28.28n 0.05 28.72n 0.05 28.78n -0.05 29.72n -0.05 29.78n 0.05
+ 32.22n 0.05 32.28n -0.05 32.72n -0.05 32.78n 0.05 33.22n 0.05 33.28n -0.05 35.22n -0.05
+ 35.28n 0.05 36.72n 0.05 36.78n -0.05 38.22n -0.05 38.28n 0.05 38.72n 0.05 38.78n -0.05
+ 39.72n -0.05 39.78n 0.05 40.22n 0.05 40.28n -0.05 41.22n -0.05 41.28n 0.05 42.22n 0.05
+ 42.28n -0.05 42.72n -0.05 42.78n 0.05 43.72n 0.05 43.78n -0.05 44.22n -0.05 44.28n 0.05
+ 44.72n 0.05 44.78n -0.05 45.22n -0.05 45.28n 0.05 46.22n 0.05 46.28n -0.05 46.72n -0.05
+ 46.78n 0.05 48.72n 0.05 48.78n -0.05 49.22n -0.05 49.28n 0.05 50.22n 0.05 50.28n -0.05
+ 51.72n -0.05 51.78n 0.05 52.72n 0.05 52.78n -0.05 53.22n -0.05 53.28n 0.05 53.72n 0.05
+ 53.78n -0.05 54.72n -0.05 54.78n 0.05 55.22n 0.05 55.28n -0.05 55.72n -0.05 55.78n 0.05
+ 57.22n 0.05 57.28n -0.05 57.72n -0.05 57.78n 0.05 59.22n 0.05 59.28n -0.05 60.22n -0.05
+ 60.28n 0.05 61.22n 0.05 61.28n -0.05 62.22n -0.05 62.28n 0.05 62.72n 0.05 62.78n -0.05
+ 63.22n -0.05 63.28n 0.05 63.72n 0.05 63.78n -0.05 64.22n -0.05 64.28n 0.05 64.72n 0.05
+ 64.78n -0.05 65.22n -0.05 65.28n 0.05 68.72n 0.05 68.78n -0.05
+ )
vdatn cm amp_n_src pwl(
+ 0n 0.05 5.22n 0.05 5.28n -0.05 8.22n -0.05 8.28n 0.05 8.72n 0.05 8.78n -0.05
+ 11.22n -0.05 11.28n 0.05 12.22n 0.05 12.28n -0.05 14.22n -0.05 14.28n 0.05 14.72n 0.05
+ 14.78n -0.05 15.22n -0.05 15.28n 0.05 15.72n 0.05 15.78n -0.05 17.22n -0.05 17.28n 0.05
+ 19.22n 0.05 19.28n -0.05 20.22n -0.05 20.28n 0.05 20.72n 0.05 20.78n -0.05 22.22n -0.05
+ 22.28n 0.05 22.72n 0.05 22.78n -0.05 23.22n -0.05 23.28n 0.05 24.22n 0.05 24.28n -0.05
+ 25.22n -0.05 25.28n 0.05 26.72n 0.05 26.78n -0.05 27.22n -0.05 27.28n 0.05 27.72n 0.05
+ 27.78n -0.05 28.22n -0.05 28.28n 0.05 28.72n 0.05 28.78n -0.05 29.72n -0.05 29.78n 0.05
+ 32.22n 0.05 32.28n -0.05 32.72n -0.05 32.78n 0.05 33.22n 0.05 33.28n -0.05 35.22n -0.05
+ 35.28n 0.05 36.72n 0.05 36.78n -0.05 38.22n -0.05 38.28n 0.05 38.72n 0.05 38.78n -0.05
+ 39.72n -0.05 39.78n 0.05 40.22n 0.05 40.28n -0.05 41.22n -0.05 41.28n 0.05 42.22n 0.05
+ 42.28n -0.05 42.72n -0.05 42.78n 0.05 43.72n 0.05 43.78n -0.05 44.22n -0.05 44.28n 0.05
+ 44.72n 0.05 44.78n -0.05 45.22n -0.05 45.28n 0.05 46.22n 0.05 46.28n -0.05 46.72n -0.05
+ 46.78n 0.05 48.72n 0.05 48.78n -0.05 49.22n -0.05 49.28n 0.05 50.22n 0.05 50.28n -0.05
+ 51.72n -0.05 51.78n 0.05 52.72n 0.05 52.78n -0.05 53.22n -0.05 53.28n 0.05 53.72n 0.05
+ 53.78n -0.05 54.72n -0.05 54.78n 0.05 55.22n 0.05 55.28n -0.05 55.72n -0.05 55.78n 0.05
+ 57.22n 0.05 57.28n -0.05 57.72n -0.05 57.78n 0.05 59.22n 0.05 59.28n -0.05 60.22n -0.05
+ 60.28n 0.05 61.22n 0.05 61.28n -0.05 62.22n -0.05 62.28n 0.05 62.72n 0.05 62.78n -0.05
+ 63.22n -0.05 63.28n 0.05 63.72n 0.05 63.78n -0.05 64.22n -0.05 64.28n 0.05 64.72n 0.05
+ 64.78n -0.05 65.22n -0.05 65.28n 0.05 68.72n 0.05 68.78n -0.05
+ )
* 1 kohm is the amplifier's output resistance
ramp_p amp_p_src amp_p 1k
ramp_n amp_n_src amp_n 1k
* estimate: amplifier output wires to both slicers
cw_amp_p amp_p 0 10f
cw_amp_n amp_n 0 10f

* slicers and deserialiser
xslr amp_p amp_n clk d_r d_rb vdd 0 culvo_slicer
xslf amp_p amp_n clkb d_f d_fb vdd 0 culvo_slicer
* estimate: slicer outputs to the first flops
cw_d_r d_r 0 5f
cw_d_f d_f 0 5f
xdes d_r d_f clk clkb rst_n q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd 0 culvo_des

* logic inputs, estimated gate and wire load
cw_q0 q0 0 5f
cw_q1 q1 0 5f
cw_q2 q2 0 5f
cw_q3 q3 0 5f
cw_q4 q4 0 5f
cw_q5 q5 0 5f
cw_q6 q6 0 5f
cw_q7 q7 0 5f
cw_ck250_rx_logic ck250_rx 0 10f

.control
set num_threads=1
tran 2p 70n 0 10p
linearize

let hv = v(vdd)[0]/2
let big = 1
let n = length(time)
let m = n - 1
let m1 = n - 2
let t1 = time[1,m]
let dt = time[1] - time[0]
* margins are judged once the divider runs and the shift registers are full
let tbeg = 9n
let tend = 68n

* clk edges for the shift flops
let cb = v(clk) gt hv
let clkr = cb[1,m] * (1 - cb[0,m1])
let cb = v(ck250_rx) gt hv
let ckr = cb[1,m] * (1 - cb[0,m1])

* shift flop margins
let shift_setup = big
let shift_hold = big
let count = 0
foreach net d_r d_f xdes.even0 xdes.even1 xdes.even2 xdes.odd0 xdes.odd1 xdes.odd2
  let db = v($net) gt hv
  let ch = abs(db[1,m] - db[0,m1])
  let tch = t1 * ch
  let tedge = t1 * clkr + (1 - clkr) * big
  let tedge = tedge + (tedge lt tbeg) * big
  let k = 0
  while k < 100
    let te = vecmin(tedge)
    if te > tend
      break
    end
    let before = vecmax(tch * (t1 lt te))
    let after = vecmin(tch * (t1 gt te) + (1 - ch * (t1 gt te)) * big)
    if before > 0
      let su = te - before
      if su < shift_setup
        let shift_setup = su
      end
    end
    if after < big
      let ho = after - te
      if ho < shift_hold
        let shift_hold = ho
      end
    end
    let count = count + 1
    let tedge = tedge + (tedge le te) * big
    let k = k + 1
  end
end
if count < 100
  let shift_setup = -1
  let shift_hold = -1
end

* load flop margins against ck250_rx
let load_setup = big
let load_hold = big
let count = 0
foreach net xdes.even0 xdes.even1 xdes.even2 xdes.even3 xdes.odd0 xdes.odd1 xdes.odd2 xdes.odd3
  let db = v($net) gt hv
  let ch = abs(db[1,m] - db[0,m1])
  let tch = t1 * ch
  let tedge = t1 * ckr + (1 - ckr) * big
  let tedge = tedge + (tedge lt tbeg) * big
  let k = 0
  while k < 30
    let te = vecmin(tedge)
    if te > tend
      break
    end
    let before = vecmax(tch * (t1 lt te))
    let after = vecmin(tch * (t1 gt te) + (1 - ch * (t1 gt te)) * big)
    if before > 0
      let su = te - before
      if su < load_setup
        let load_setup = su
      end
    end
    if after < big
      let ho = after - te
      if ho < load_hold
        let load_hold = ho
      end
    end
    let count = count + 1
    let tedge = tedge + (tedge le te) * big
    let k = k + 1
  end
end
if count < 80
  let load_setup = -1
  let load_hold = -1
end

* first word clock after reset
let rb = v(rst_n) gt hv
let rr = rb[1,m] * (1 - rb[0,m1])
let trst = vecmin(t1 * rr + (1 - rr) * big)
let cb = v(clkb) gt hv
let clkbr = cb[1,m] * (1 - cb[0,m1])
let tclkb = vecmin(t1 * clkbr * (t1 gt trst) + (1 - clkbr * (t1 gt trst)) * big)
let tck = vecmin(t1 * ckr * (t1 gt trst) + (1 - ckr * (t1 gt trst)) * big)
let tlead = (tck - tclkb) * 1e12
echo "first ck250_rx rise after reset follows the first clkb rise by $&tlead ps"

* transmitted bits, PRBS7 x^7 + x^6 + 1 from all ones
let nbits = 136
let tx = vector(nbits) * 0
let s1 = 1
let s2 = 1
let s3 = 1
let s4 = 1
let s5 = 1
let s6 = 1
let s7 = 1
let k = 0
while k < nbits
  let tx[k] = s7
  let fb = abs(s7 - s6)
  let s7 = s6
  let s6 = s5
  let s5 = s4
  let s4 = s3
  let s3 = s2
  let s2 = s1
  let s1 = fb
  let k = k + 1
end

* received words, sampled 2 ns after each ck250_rx rise
let rx = vector(200) * 0
let words = 0
let tedge = t1 * ckr + (1 - ckr) * big
let tedge = tedge + (tedge lt tbeg) * big
let k = 0
while k < 30
  let te = vecmin(tedge)
  if te > tend
    break
  end
  let idx = floor((te + 2n - time[0]) / dt)
  let base = words * 8
  let rx[base] = v(q0)[idx] gt hv
  let rx[base + 1] = v(q1)[idx] gt hv
  let rx[base + 2] = v(q2)[idx] gt hv
  let rx[base + 3] = v(q3)[idx] gt hv
  let rx[base + 4] = v(q4)[idx] gt hv
  let rx[base + 5] = v(q5)[idx] gt hv
  let rx[base + 6] = v(q6)[idx] gt hv
  let rx[base + 7] = v(q7)[idx] gt hv
  let words = words + 1
  let tedge = tedge + (tedge le te) * big
  let k = k + 1
end

* word alignment, the offset with the fewest wrong bits
let nrx = words * 8
let last = nrx - 1
let rxw = rx[0,last]
let errors = 9999
let align = -1
let o = 0
while o < nbits - nrx
  let hi = o + last
  let wrong = mean(abs(rxw - tx[o,hi])) * nrx
  if wrong < errors
    let errors = wrong
    let align = o
  end
  let o = o + 1
end
if words < 8
  let errors = 9999
end
echo "checked $&words words, q0 of the first is bit $&align"

let load_setup_ps = load_setup * 1e12
let load_hold_ps = load_hold * 1e12
let shift_setup_ps = shift_setup * 1e12
let shift_hold_ps = shift_hold * 1e12
echo "load_setup_ps = $&load_setup_ps"
echo "load_hold_ps = $&load_hold_ps"
echo "shift_setup_ps = $&shift_setup_ps"
echo "shift_hold_ps = $&shift_hold_ps"
echo "word_errors = $&errors"
.endc
.end
