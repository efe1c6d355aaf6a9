culvo read amplifier: gain, bandwidth, peaking, DQ delays, input capacitance, output level and tail margins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_bias.sp
.include circuits/culvo_amp.sp
.param vdd=1.8

* supplies, split so the data copy can be metered on its own
vdd vdd 0 {vdd}
vdd_data vdd vdd_data 0
vdd_bias vdd vdd_bias 0

* shared bias
xbias ib_data ib_strobe vdd_bias 0 culvo_bias

* static codes: trim 64, cal off, vcal at the middle VREF code, and the lowest VREF level
* for the tail check
vcode_hi code_hi 0 {vdd}
vcode_lo code_lo 0 0
vvcal vcal 0 0.9
vvref_low vref_low 0 {0.442 * vdd}

* data copy under test, driven through the memory-end source and host pads
* The AC runs use the dc level and a differential drive. The transient run drives DQ alone
* with the PWL (PRBS7 from all ones, after two zeros) while inn holds VREF.
vinp src_p 0 dc 0.9 ac 0.5
+ pwl(0p 0 2000p 0 2060p {vdd} 5500p {vdd} 5560p 0 8500p 0 8560p {vdd} 9000p {vdd} 9060p 0
+ 11500p 0 11560p {vdd} 12500p {vdd} 12560p 0 14500p 0 14560p {vdd} 15000p {vdd} 15060p 0
+ 15500p 0 15560p {vdd} 16000p {vdd} 16060p 0 17500p 0 17560p {vdd} 19500p {vdd} 19560p 0
+ 20500p 0 20560p {vdd} 21000p {vdd} 21060p 0 22500p 0 22560p {vdd} 23000p {vdd} 23060p 0
+ 23500p 0 23560p {vdd} 24500p {vdd} 24560p 0 25500p 0 25560p {vdd} 27000p {vdd} 27060p 0
+ 27500p 0 27560p {vdd} 28000p {vdd} 28060p 0 28500p 0 28560p {vdd} 29000p {vdd} 29060p 0
+ 30000p 0 30060p {vdd} 32500p {vdd} 32560p 0 33000p 0 33060p {vdd} 33500p {vdd} 33560p 0)
vinn src_n 0 dc 0.9 ac 0.5 180
rsrc_p src_p pad_p 40
rsrc_n src_n pad_n 40
cpad_p pad_p 0 200f
cpad_n pad_n 0 200f
* meter for the input current
vsense_p pad_p in_p 0
xdata in_p pad_n vcal outp outn ib_data code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo vdd_data 0 culvo_amp

* two slicer inputs (6 fF each) and 10 fF of wire on each output, estimated
cload_p outp 0 22f
cload_n outn 0 22f

* strobe copy, quiet, so the bias carries both of its loads
xstrobe vcal vcal vcal strobe_p strobe_n ib_strobe code_lo code_lo code_lo code_lo code_lo code_lo code_hi code_lo vdd 0 culvo_amp
cload_strobe_p strobe_p 0 10f
cload_strobe_n strobe_n 0 10f

.control
set num_threads=1

* operating point at the ac bias
op
let out_cm = (v(outp) + v(outn)) / 2
* one copy: its own supply plus half of the shared bias
let current = (i(vdd_data) + i(vdd_bias) / 2) * 1e3
let margin1 = v(xdata.t1) - @m.xdata.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = v(xdata.t2) - @m.xdata.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
set out_cm_v = $&out_cm
set current_ma = $&current
set margin1_ac = $&margin1
set margin2_ac = $&margin2
let low_level = v(vref_low)
set vref_low_v = $&low_level
let mid_level = v(vdd) / 2
set vref_mid_v = $&mid_level

* small-signal response
ac dec 100 1e6 50e9
let response = db(v(outp) - v(outn))
let gain = response[0]
let peaking = vecmax(response) - gain
let corner_level = gain - 3
set gain_db = $&gain
set peaking_db = $&peaking

* -3 dB point: last crossing of the corner level, interpolated in log frequency
* (a .meas would print its own name = value line)
let freq = real(frequency)
let points = length(response)
let last = -1
let k = 0
while k < points
  if response[k] >= corner_level
    let last = k
  end
  let k = k + 1
end
set bandwidth_ghz = -1
if last < points - 1
  let f1 = freq[last]
  let f2 = freq[last + 1]
  let r1 = response[last]
  let r2 = response[last + 1]
  let bw_ghz = exp(ln(f1) + (ln(f2) - ln(f1)) * (r1 - corner_level) / (r1 - r2)) / 1e9
  set bandwidth_ghz = $&bw_ghz
end

* input capacitance of inp with inn held, as VREF holds it
alter vinn acmag = 0
ac lin 1 0.5e9 0.5e9
let admittance = i(vsense_p) / v(in_p)
let cin = imag(admittance) / (2 * pi * 0.5e9) * 1e15
set cin_ff = $&cin
alter vinn acmag = 0.5

* large-signal worst case for the tails: DQ at 0 V against the lowest VREF code
alter vinp dc = 0
alter vinn dc = $vref_low_v
op
let margin1 = v(xdata.t1) - @m.xdata.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = v(xdata.t2) - @m.xdata.xtail2.msky130_fd_pr__nfet_01v8[vdsat]

* stage 2 sees its lowest input level at the balanced point, so each margin is the worse of the two
let margin1_ac = $margin1_ac
let margin2_ac = $margin2_ac
let tail1 = margin1
if margin1_ac < tail1
  let tail1 = margin1_ac
end
let tail2 = margin2
if margin2_ac < tail2
  let tail2 = margin2_ac
end
set tail_margin1_v = $&tail1
set tail_margin2_v = $&tail2

* DQ delays against VREF at mid-supply
alter vinn dc = $vref_mid_v
tran 5p 35n
linearize v(pad_p) v(outp) v(outn)
let tstep = 5e-12
let half = $vref_mid_v
let dq = v(pad_p) - half
let od = v(outp) - v(outn)
let points = length(dq)

* Pair each output zero crossing with the DQ crossing before it and keep the worst delay of
* each direction. A DQ edge that never reaches the output, or an extra output crossing, prints
* 9999 for both.
let pending = 0
let t_in = 0
let worst_rise = -1
let worst_fall = -1
let spoiled = 0
let k = 1
while k < points
  let a = dq[k - 1]
  let b = dq[k]
  if a * b < 0
    if pending ne 0
      let spoiled = 1
    end
    let pending = -1
    if b > 0
      let pending = 1
    end
    let t_in = (k - 1 + a / (a - b)) * tstep
  end
  let a = od[k - 1]
  let b = od[k]
  if a * b < 0
    let t_out = (k - 1 + a / (a - b)) * tstep
    let delay = (t_out - t_in) * 1e12
    let direction = -1
    if b > 0
      let direction = 1
    end
    if pending = direction
      if b > 0
        if delay > worst_rise
          let worst_rise = delay
        end
      else
        if delay > worst_fall
          let worst_fall = delay
        end
      end
    else
      let spoiled = 1
    end
    let pending = 0
  end
  let k = k + 1
end
if pending ne 0
  let spoiled = 1
end
if spoiled > 0
  let worst_rise = 9999
  let worst_fall = 9999
end
if worst_rise < 0
  let worst_rise = 9999
end
if worst_fall < 0
  let worst_fall = 9999
end

echo "gain_db = $gain_db"
echo "bandwidth_ghz = $bandwidth_ghz"
echo "peaking_db = $peaking_db"
echo "out_cm_v = $out_cm_v"
echo "tail_margin1_v = $tail_margin1_v"
echo "tail_margin2_v = $tail_margin2_v"
echo "current_ma = $current_ma"
echo "delay_rise_ps = $&worst_rise"
echo "delay_fall_ps = $&worst_fall"
echo "cin_ff = $cin_ff"
.endc
.end
