* Culvo channel bench: loss, neighbour coupling and pad capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_pad.sp
.include benches/culvo_channel.sp
.param vdd=1.8

* loss: DQ between 50 ohm ports, neighbours terminated at both ends
vloss loss_src 0 dc 0 ac 1
rloss_src loss_src loss_dq_near 50
rloss_load loss_dq_far 0 50
rloss_a1_near loss_a1_near 0 50
rloss_a2_near loss_a2_near 0 50
rloss_a1_far loss_a1_far 0 50
rloss_a2_far loss_a2_far 0 50
xloss loss_a1_near loss_dq_near loss_a2_near loss_a1_far loss_dq_far loss_a2_far culvo_channel

* coupling: DQ driven at both ends, neighbours shorted through current probes
* Driving both ends of DQ keeps the voltage along the line flat, so the probe
* currents give the mutual and ground capacitance without a resistive error.
vcap cap_dq 0 dc 0 ac 1
vprobe_a1_near cap_a1_near 0 0
vprobe_a1_far cap_a1_far 0 0
vprobe_a2_near cap_a2_near 0 0
vprobe_a2_far cap_a2_far 0 0
xcap cap_a1_near cap_dq cap_a2_near cap_a1_far cap_dq cap_a2_far culvo_channel

* pad at mid-rail with its supply up
* Core is tied to the pad so that whatever the cell hangs behind its series
* resistor is counted as well.
vpad_vdd pad_vdd 0 {vdd}
vpad pad_node 0 dc 0.9 ac 1
xpad pad_node pad_node pad_vdd 0 culvo_pad

.control
set num_threads=1

* loss at 1 GHz
ac lin 1 1e9 1e9
let loss_db = -db(2*v(loss_dq_far)/v(loss_src))
echo "loss_db = $&loss_db"

* capacitances at 10 MHz, below both dielectric relaxations
ac lin 1 1e7 1e7
let omega = 2*pi*1e7
let i_a1 = i(vprobe_a1_near) + i(vprobe_a1_far)
let i_a2 = i(vprobe_a2_near) + i(vprobe_a2_far)
let i_dq = -i(vcap)
let c_mutual = imag(i_a1)/omega
let c_ground = imag(i_dq - i_a1 - i_a2)/omega
let coupling_pct = 100*c_mutual/c_ground
let pad_ff = 1e15*imag(-i(vpad))/omega

echo "coupling_pct = $&coupling_pct"
echo "pad_ff = $&pad_ff"

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
