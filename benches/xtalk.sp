Culvo far-end crosstalk on a quiet DQ between two culvo_drv aggressors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_pad.sp
.include circuits/culvo_drv.sp
.include benches/culvo_channel.sp
.param vdd=1.8

vsup vdd 0 {vdd}

* static controls through 1 kohm, as the logic holds them
* slew1 is high, and slew0 moves from code 2 to code 3 between the two runs
vslew0 slew0_src 0 dc 0
rslew0 slew0_src slew0 1k
rslew1 slew1 vdd 1k
roe_on oe_on vdd 1k
roe_off oe_off 0 1k
rquiet quiet 0 1k

* aggressor bits
* First 40 bits of PRBS7 (x^7 + x^6 + 1, seed all ones) at 2 Gb/s, 40 ps edges. Both
* neighbours get the same bits, so their coupled currents add on DQ.
vagg agg 0 pwl(0 0 200p 0 240p {vdd} 3700p {vdd} 3740p 0 6700p 0 6740p {vdd}
+ 7200p {vdd} 7240p 0 9700p 0 9740p {vdd} 10700p {vdd} 10740p 0 12700p 0 12740p {vdd}
+ 13200p {vdd} 13240p 0 13700p 0 13740p {vdd} 14200p {vdd} 14240p 0 15700p 0 15740p {vdd}
+ 17700p {vdd} 17740p 0 18700p 0 18740p {vdd} 19200p {vdd} 19240p 0)

* serialiser output stand-in, one a driver
* 100 ohm into an inverter pair whose second stage is culvo_mux2's output inverter
.subckt mux_output in out vdd vss
rsource in in_r 100
xp1 mid in_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn1 mid in_r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* estimate: wire to din
cw_out out vss 5f
.ends mux_output

* write: host drivers at the near end, memory pads at the far end
xw_src1 agg w_din1 vdd 0 mux_output
xw_src2 agg w_din2 vdd 0 mux_output
xw_drv1 w_din1 slew0 slew1 oe_on w_a1_core vdd 0 culvo_drv
xw_drv2 w_din2 slew0 slew1 oe_on w_a2_core vdd 0 culvo_drv
xw_drvq quiet slew0 slew1 oe_on w_dq_core vdd 0 culvo_drv
xw_pad1 w_a1_near w_a1_core vdd 0 culvo_pad
xw_pad2 w_a2_near w_a2_core vdd 0 culvo_pad
xw_padq w_dq_near w_dq_core vdd 0 culvo_pad
xwrite w_a1_near w_dq_near w_a2_near w_a1_far w_dq_far w_a2_far culvo_channel
xw_mem1 w_a1_far w_a1_mem vdd 0 culvo_pad
xw_mem2 w_a2_far w_a2_mem vdd 0 culvo_pad
xw_memq w_dq_far w_dq_mem vdd 0 culvo_pad

* read: memory drivers at the far end, host pads with idle drivers at the near end
xr_src1 agg r_din1 vdd 0 mux_output
xr_src2 agg r_din2 vdd 0 mux_output
xr_drv1 r_din1 slew0 slew1 oe_on r_a1_mem vdd 0 culvo_drv
xr_drv2 r_din2 slew0 slew1 oe_on r_a2_mem vdd 0 culvo_drv
xr_drvq quiet slew0 slew1 oe_on r_dq_mem vdd 0 culvo_drv
xr_mem1 r_a1_far r_a1_mem vdd 0 culvo_pad
xr_mem2 r_a2_far r_a2_mem vdd 0 culvo_pad
xr_memq r_dq_far r_dq_mem vdd 0 culvo_pad
xread r_a1_near r_dq_near r_a2_near r_a1_far r_dq_far r_a2_far culvo_channel
xr_pad1 r_a1_near r_a1_core vdd 0 culvo_pad
xr_pad2 r_a2_near r_a2_core vdd 0 culvo_pad
xr_padq r_dq_near r_dq_core vdd 0 culvo_pad
xr_idle1 quiet slew0 slew1 oe_off r_a1_core vdd 0 culvo_drv
xr_idle2 quiet slew0 slew1 oe_off r_a2_core vdd 0 culvo_drv
xr_idleq quiet slew0 slew1 oe_off r_dq_core vdd 0 culvo_drv

* estimates: pad-to-driver wire at the host, sampler input at the memory end
* The host amplifier's input is left off its core net. It would only slow the edges,
* so the figure stays on the safe side without it.
cw_w_a1_core w_a1_core 0 20f
cw_w_a2_core w_a2_core 0 20f
cw_w_dq_core w_dq_core 0 20f
cw_r_a1_core r_a1_core 0 20f
cw_r_a2_core r_a2_core 0 20f
cw_r_dq_core r_dq_core 0 20f
cw_w_a1_mem w_a1_mem 0 10f
cw_w_a2_mem w_a2_mem 0 10f
cw_w_dq_mem w_dq_mem 0 10f
cw_r_a1_mem r_a1_mem 0 10f
cw_r_a2_mem r_a2_mem 0 10f
cw_r_dq_mem r_dq_mem 0 10f

.control
set num_threads=1
* device bypass moved fext_pct by under 0.01 % of itself at ff_cold and ff_hot
option klu bypass=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(w_dq_far) v(r_dq_near)

* slew code 2
* A 10 ps step limit, against the 5 ps that the print step set, halves the CPU and moves
* fext_pct by at most 1.3 %. At 20 ps the peak at ff_hot came out 3.4 % low.
tran 5p 20.5n 0 10p
wrdata xtalk_code2.txt v(vdd) v(w_dq_far) v(r_dq_near)

* slew code 3
let supply = v(vdd)[0]
set supply = "$&supply"
alter vslew0 dc = $supply
tran 5p 20.5n 0 10p
wrdata xtalk_code3.txt v(vdd) v(w_dq_far) v(r_dq_near)

* CPU seconds of this run
* /proc gives user and system time in ticks of 100 Hz, and ngspice's own rusage reports wall time
let cpu_s = (`cut -d " " -f 14 /proc/$$/stat` + `cut -d " " -f 15 /proc/$$/stat`) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
