Culvo driver and pad testbench
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_pad.sp
.include circuits/culvo_drv.sp
.include benches/culvo_channel.sp

* supplies and static controls
vsup vdd 0 {vdd}
vslew0 slew0 0 dc 0
vslew1 slew1 0 dc {vdd}
voe oe 0 dc {vdd}

* serializer output stand-in
* Four 1s and four 0s at 2 Gb/s, so every edge starts from a settled line.
vpat pat 0 pulse(0 {vdd} 0.5n 40p 40p 1.96n 4n)
rpat pat pat_r 100
xpsa sa pat_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnsa sa pat_r 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpsb sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnsb sb sa 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cw_din sb 0 3f
vdin sb din 0

* driver under test
xdrv din slew0 slew1 oe core vdd 0 culvo_drv
xpad bump core vdd 0 culvo_pad
* read path input on core, estimate
cw_read core 0 10f

* channel with quiet neighbours
* Each neighbour is held low at the near end through the 40 ohm of an idle
* driver and ends on its own pad at the memory end.
xchannel agg1_near bump agg2_near agg1_far far agg2_far culvo_channel
ragg1 agg1_near 0 40
ragg2 agg2_near 0 40
xagg1_pad agg1_far agg1_far_core vdd 0 culvo_pad
xagg2_pad agg2_far agg2_far_core vdd 0 culvo_pad

* memory-end pad and sampler input, estimate
xfar far far_core vdd 0 culvo_pad
cw_sampler far_core 0 10f

* static copies for output resistance and leakage, bumps held at mid-rail
voe_static oe_static 0 dc {vdd}
xdrv_up vdd slew0 slew1 oe_static core_up vdd 0 culvo_drv
xpad_up bump_up core_up vdd 0 culvo_pad
vforce_up bump_up 0 {vdd/2}
xdrv_dn 0 slew0 slew1 oe_static core_dn vdd 0 culvo_drv
xpad_dn bump_dn core_dn vdd 0 culvo_pad
vforce_dn bump_dn 0 {vdd/2}

.control
set num_threads=1

* output resistance at code 2
* V/I with the bump at mid-rail, the usual calibration point, worse of pull-up and pull-down
op
let supply = v(vdd)
set supply = "$&supply"
let rout_current = min(abs(i(vforce_up)), abs(i(vforce_dn)))
set rout_ok = 0
if rout_current > 0
  let rout_ohm = $supply/2/rout_current
  set rout = "$&rout_ohm"
  set rout_ok = 1
end

* leakage with the driver disabled
alter voe_static dc = 0
op
let leak_worst = 1e6*max(abs(i(vforce_up)), abs(i(vforce_dn)))
set leak = "$&leak_worst"
alter voe_static dc = $supply

* edges at the memory-end pad for codes 2, 3 and 0
* A measure that fails keeps its preset, and its figure is then left out so that its
* row errors. Figures are kept in variables, because each tran starts a new plot. The
* redirects keep the measures' own lines out of the figures.
foreach code 2 3 0
  if $code = 3
    alter vslew0 dc = $supply
    alter vslew1 dc = $supply
  end
  if $code = 0
    alter vslew0 dc = 0
    alter vslew1 dc = 0
  end
  tran 1p 4n
  let low = 0.2*$supply
  let high = 0.8*$supply
  let rise_s = -1
  let fall_s = -1
  meas tran rise_s trig v(far) val=$&low rise=1 targ v(far) val=$&high rise=1 > /dev/null
  meas tran fall_s trig v(far) val=$&high fall=1 targ v(far) val=$&low fall=1 > /dev/null
  set edge_ok_$code = 0
  if rise_s > 0
    if fall_s > 0
      let edge_worst = 1e12*max(rise_s, fall_s)
      set edge_$code = "$&edge_worst"
      set edge_ok_$code = 1
    end
  end
  if $code = 2
    * din input charge over one edge, Miller charge included
    let q_rise = 0
    let q_fall = 0
    meas tran q_rise integ i(vdin) from=0.3n to=1.5n > /dev/null
    meas tran q_fall integ i(vdin) from=2.3n to=3.5n > /dev/null
    set cin_ok = 0
    if q_rise ne 0
      if q_fall ne 0
        let cin_worst = 1e15*max(abs(q_rise), abs(q_fall))/$supply
        set cin = "$&cin_worst"
        set cin_ok = 1
      end
    end
  end
end

if $rout_ok = 1
  echo "rout_ohm = $rout"
end
if $edge_ok_2 = 1
  echo "edge_ps = $edge_2"
end
if $edge_ok_0 = 1
  echo "edge_code0_ps = $edge_0"
end
if $edge_ok_3 = 1
  echo "edge_code3_ps = $edge_3"
end
echo "leak_oe0_ua = $leak"
if $cin_ok = 1
  echo "in_cap_ff = $cin"
end
.endc
.end
