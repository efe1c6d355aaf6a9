* Culvo far-end crosstalk on a quiet DQ, both neighbours switching
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/culvo_channel.sp
.param vdd=1.8

* aggressor pattern
* First 40 bits of PRBS7 (x^7 + x^6 + 1, seed all ones) at 2 Gb/s with 60 ps
* linear edges. Both neighbours get the same bits, so their coupled currents
* add on DQ. The write and read networks share the source.
vagg agg 0 pwl(0 0 200p 0 260p {vdd} 3700p {vdd} 3760p 0 6700p 0 6760p {vdd}
+ 7200p {vdd} 7260p 0 9700p 0 9760p {vdd} 10700p {vdd} 10760p 0 12700p 0 12760p {vdd}
+ 13200p {vdd} 13260p 0 13700p 0 13760p {vdd} 14200p {vdd} 14260p 0 15700p 0 15760p {vdd}
+ 17700p {vdd} 17760p 0 18700p 0 18760p {vdd} 19200p {vdd} 19260p 0)

* write: host drives the near end, pads at the memory end
* The driving end has no pad here. Its 200 fF would only slow the aggressor
* edges, so leaving it off keeps the figure on the safe side.
rw_a1 agg w_a1_near 40
rw_a2 agg w_a2_near 40
rw_dq w_dq_near 0 40
xwrite w_a1_near w_dq_near w_a2_near w_a1_far w_dq_far w_a2_far culvo_channel
cpad_w_a1 w_a1_far 0 200f
cpad_w_dq w_dq_far 0 200f
cpad_w_a2 w_a2_far 0 200f

* read: memory end drives, pads at the host end
rr_a1 agg r_a1_far 40
rr_a2 agg r_a2_far 40
rr_dq r_dq_far 0 40
xread r_a1_near r_dq_near r_a2_near r_a1_far r_dq_far r_a2_far culvo_channel
cpad_r_a1 r_a1_near 0 200f
cpad_r_dq r_dq_near 0 200f
cpad_r_a2 r_a2_near 0 200f

.control
set num_threads=1
tran 1p 20.5n 0 2p

let write_high = vecmax(v(w_dq_far))
let write_low = vecmin(v(w_dq_far))
let read_high = vecmax(v(r_dq_near))
let read_low = vecmin(v(r_dq_near))
let swing = vecmax(v(agg)) - vecmin(v(agg))

* worst of write and read, either polarity
let worst = write_high
if -write_low > worst
  let worst = -write_low
end
if read_high > worst
  let worst = read_high
end
if -read_low > worst
  let worst = -read_low
end
let fext_pct = 100*worst/swing
echo "fext_pct = $&fext_pct"
.endc
.end
