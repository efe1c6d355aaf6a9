Culvo DES timing: capture, retiming, shift and load margins and a word check at 20 mV
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/culvo_dff.sp
.include circuits/culvo_slicer.sp
.include circuits/culvo_des.sp

vsup vdd 0 {vdd}

* slicer clocks, 1 GHz with 40 ps edges behind a buffer's output resistance
* First clk rising edge at 2.0 ns. clk is high for 525 ps, the strobe path's duty-cycle
* budget in the direction that shortens both the odd retiming and the load hold.
vclk clk_src 0 pulse(0 {vdd} 1.98n 40p 40p 485p 1n)
vclkb clkb_src 0 pulse({vdd} 0 1.98n 40p 40p 485p 1n)
rclk clk_src clk 100
rclkb clkb_src clkb 100
* estimate: clock spines to two slicers and the deserialiser
cw_clk clk 0 30f
cw_clkb clkb 0 30f

* reset released at 4.2 ns, between a clk and a clkb rising edge
vrst rst_src 0 pwl(0 0 4.2n 0 4.25n {vdd})
rrst rst_src rst_n 1k

* amplifier output, PRBS7 (x^7 + x^6 + 1, seed all ones) at 2 Gb/s
* 20 mV differential, so that each slicer decides late. At 5 mV the schematic slicer
* missed every 1 at tt, ss_hot and ff_hot in this bench.
.param half_swing=10m
* bit n is centred on the sampling edge at 2.0 ns + n x 500 ps, even bits on clk
vcm cm 0 1.0
vdatp amp_p_src cm pwl(
+ 0n {half_swing} 5.22n {half_swing} 5.28n {-half_swing} 8.22n {-half_swing} 8.28n {half_swing} 8.72n {half_swing} 8.78n {-half_swing}
+ 11.22n {-half_swing} 11.28n {half_swing} 12.22n {half_swing} 12.28n {-half_swing} 14.22n {-half_swing} 14.28n {half_swing} 14.72n {half_swing}
+ 14.78n {-half_swing} 15.22n {-half_swing} 15.28n {half_swing} 15.72n {half_swing} 15.78n {-half_swing} 17.22n {-half_swing} 17.28n {half_swing}
+ 19.22n {half_swing} 19.28n {-half_swing} 20.22n {-half_swing} 20.28n {half_swing} 20.72n {half_swing} 20.78n {-half_swing} 22.22n {-half_swing}
+ 22.28n {half_swing} 22.72n {half_swing} 22.78n {-half_swing} 23.22n {-half_swing} 23.28n {half_swing} 24.22n {half_swing} 24.28n {-half_swing}
+ 25.22n {-half_swing} 25.28n {half_swing} 26.72n {half_swing} 26.78n {-half_swing} 27.22n {-half_swing} 27.28n {half_swing} 27.72n {half_swing}
+ 27.78n {-half_swing} 28.22n {-half_swing} 28.28n {half_swing} 28.72n {half_swing} 28.78n {-half_swing} 29.72n {-half_swing} 29.78n {half_swing}
+ 32.22n {half_swing} 32.28n {-half_swing} 32.72n {-half_swing} 32.78n {half_swing} 33.22n {half_swing} 33.28n {-half_swing} 35.22n {-half_swing}
+ 35.28n {half_swing} 36.72n {half_swing} 36.78n {-half_swing} 38.22n {-half_swing} 38.28n {half_swing} 38.72n {half_swing} 38.78n {-half_swing}
+ 39.72n {-half_swing} 39.78n {half_swing} 40.22n {half_swing} 40.28n {-half_swing} 41.22n {-half_swing} 41.28n {half_swing} 42.22n {half_swing}
+ 42.28n {-half_swing} 42.72n {-half_swing} 42.78n {half_swing} 43.72n {half_swing} 43.78n {-half_swing} 44.22n {-half_swing} 44.28n {half_swing}
+ 44.72n {half_swing} 44.78n {-half_swing} 45.22n {-half_swing} 45.28n {half_swing} 46.22n {half_swing} 46.28n {-half_swing} 46.72n {-half_swing}
+ 46.78n {half_swing} 48.72n {half_swing} 48.78n {-half_swing} 49.22n {-half_swing} 49.28n {half_swing} 50.22n {half_swing} 50.28n {-half_swing}
+ 51.72n {-half_swing} 51.78n {half_swing} 52.72n {half_swing} 52.78n {-half_swing} 53.22n {-half_swing} 53.28n {half_swing} 53.72n {half_swing}
+ 53.78n {-half_swing} 54.72n {-half_swing} 54.78n {half_swing} 55.22n {half_swing} 55.28n {-half_swing} 55.72n {-half_swing} 55.78n {half_swing}
+ 57.22n {half_swing} 57.28n {-half_swing} 57.72n {-half_swing} 57.78n {half_swing} 59.22n {half_swing} 59.28n {-half_swing} 60.22n {-half_swing}
+ 60.28n {half_swing} 61.22n {half_swing} 61.28n {-half_swing} 62.22n {-half_swing} 62.28n {half_swing} 62.72n {half_swing} 62.78n {-half_swing}
+ 63.22n {-half_swing} 63.28n {half_swing} 63.72n {half_swing} 63.78n {-half_swing} 64.22n {-half_swing} 64.28n {half_swing} 64.72n {half_swing}
+ 64.78n {-half_swing} 65.22n {-half_swing} 65.28n {half_swing} 68.72n {half_swing} 68.78n {-half_swing}
+ )
vdatn cm amp_n_src pwl(
+ 0n {half_swing} 5.22n {half_swing} 5.28n {-half_swing} 8.22n {-half_swing} 8.28n {half_swing} 8.72n {half_swing} 8.78n {-half_swing}
+ 11.22n {-half_swing} 11.28n {half_swing} 12.22n {half_swing} 12.28n {-half_swing} 14.22n {-half_swing} 14.28n {half_swing} 14.72n {half_swing}
+ 14.78n {-half_swing} 15.22n {-half_swing} 15.28n {half_swing} 15.72n {half_swing} 15.78n {-half_swing} 17.22n {-half_swing} 17.28n {half_swing}
+ 19.22n {half_swing} 19.28n {-half_swing} 20.22n {-half_swing} 20.28n {half_swing} 20.72n {half_swing} 20.78n {-half_swing} 22.22n {-half_swing}
+ 22.28n {half_swing} 22.72n {half_swing} 22.78n {-half_swing} 23.22n {-half_swing} 23.28n {half_swing} 24.22n {half_swing} 24.28n {-half_swing}
+ 25.22n {-half_swing} 25.28n {half_swing} 26.72n {half_swing} 26.78n {-half_swing} 27.22n {-half_swing} 27.28n {half_swing} 27.72n {half_swing}
+ 27.78n {-half_swing} 28.22n {-half_swing} 28.28n {half_swing} 28.72n {half_swing} 28.78n {-half_swing} 29.72n {-half_swing} 29.78n {half_swing}
+ 32.22n {half_swing} 32.28n {-half_swing} 32.72n {-half_swing} 32.78n {half_swing} 33.22n {half_swing} 33.28n {-half_swing} 35.22n {-half_swing}
+ 35.28n {half_swing} 36.72n {half_swing} 36.78n {-half_swing} 38.22n {-half_swing} 38.28n {half_swing} 38.72n {half_swing} 38.78n {-half_swing}
+ 39.72n {-half_swing} 39.78n {half_swing} 40.22n {half_swing} 40.28n {-half_swing} 41.22n {-half_swing} 41.28n {half_swing} 42.22n {half_swing}
+ 42.28n {-half_swing} 42.72n {-half_swing} 42.78n {half_swing} 43.72n {half_swing} 43.78n {-half_swing} 44.22n {-half_swing} 44.28n {half_swing}
+ 44.72n {half_swing} 44.78n {-half_swing} 45.22n {-half_swing} 45.28n {half_swing} 46.22n {half_swing} 46.28n {-half_swing} 46.72n {-half_swing}
+ 46.78n {half_swing} 48.72n {half_swing} 48.78n {-half_swing} 49.22n {-half_swing} 49.28n {half_swing} 50.22n {half_swing} 50.28n {-half_swing}
+ 51.72n {-half_swing} 51.78n {half_swing} 52.72n {half_swing} 52.78n {-half_swing} 53.22n {-half_swing} 53.28n {half_swing} 53.72n {half_swing}
+ 53.78n {-half_swing} 54.72n {-half_swing} 54.78n {half_swing} 55.22n {half_swing} 55.28n {-half_swing} 55.72n {-half_swing} 55.78n {half_swing}
+ 57.22n {half_swing} 57.28n {-half_swing} 57.72n {-half_swing} 57.78n {half_swing} 59.22n {half_swing} 59.28n {-half_swing} 60.22n {-half_swing}
+ 60.28n {half_swing} 61.22n {half_swing} 61.28n {-half_swing} 62.22n {-half_swing} 62.28n {half_swing} 62.72n {half_swing} 62.78n {-half_swing}
+ 63.22n {-half_swing} 63.28n {half_swing} 63.72n {half_swing} 63.78n {-half_swing} 64.22n {-half_swing} 64.28n {half_swing} 64.72n {half_swing}
+ 64.78n {-half_swing} 65.22n {-half_swing} 65.28n {half_swing} 68.72n {half_swing} 68.78n {-half_swing}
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
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata des_timing.txt v(vdd) v(clk) v(clkb) v(ck250_rx) v(d_r) v(d_f) v(xdes.odd_f)
+ v(xdes.even0) v(xdes.even1) v(xdes.even2) v(xdes.even3) v(xdes.odd0) v(xdes.odd1) v(xdes.odd2) v(xdes.odd3)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
