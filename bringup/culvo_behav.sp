* culvo behavioural blocks for lane bring-up only; never part of the signed-off slice
.param behav_delay=300p
.model behav_low d_pulldown(load=1e-15)

.model behav_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model behav_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30p t_fall=30p input_load=1e-15)
.model behav_dff d_dff(clk_delay=60p set_delay=10p reset_delay=10p ic=0 data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15 rise_delay=1p fall_delay=1p)
.model behav_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)

.subckt culvo_pad pad core vdd vss
r1 pad core 1
c1 pad vss 200f
.ends culvo_pad

.subckt culvo_dff d clk rst_n q qb vdd vss
a1 [d clk rst_n] [dd ck rn] behav_adc
a2 rn rst behav_inv
a3 dd ck zero rst qd qbd behav_dff
a4 [qd qbd] [q qb] behav_dac
a5 zero behav_low
.ends culvo_dff

.subckt culvo_mux2 a b sel y vdd vss
b1 yi vss v = v(sel) > 0.9 ? v(a) : v(b)
r1 yi y 100
c1 y vss 5f
.ends culvo_mux2

.subckt culvo_drv din slew0 slew1 oe pad vdd vss
b1 t vss v = v(din) > 0.9 ? 1.8 : 0
r1 t tf 1k
c1 tf vss 40f
b2 pad vss i = v(oe) > 0.9 ? (v(pad) - v(tf)) / 40 : 0
.ends culvo_drv

.subckt culvo_bias ibias1 ibias2 vdd vss
r1 ibias1 vss 10k
r2 ibias2 vss 10k
.ends culvo_bias

.subckt culvo_amp inp inn vcal outp outn ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal vdd vss
b1 d vss v = 0.25 * tanh(4 * (v(inp) - v(inn)))
r1 d df 1k
c1 df vss 100f
b2 outp vss v = 1.0 + v(df)
b3 outn vss v = 1.0 - v(df)
.ends culvo_amp

.subckt culvo_vref code0 code1 code2 code3 code4 code5 vref vdd vss
b1 t vss v = v(vdd) * (0.442 + 0.116 / 63 * ((v(code0) > 0.9 ? 1 : 0) + (v(code1) > 0.9 ? 2 : 0) + (v(code2) > 0.9 ? 4 : 0) + (v(code3) > 0.9 ? 8 : 0) + (v(code4) > 0.9 ? 16 : 0) + (v(code5) > 0.9 ? 32 : 0)))
r1 t vref 1k
c1 vref vss 1p
.ends culvo_vref

.subckt culvo_slicer inp inn clk q qb vdd vss
b1 c vss v = v(inp) > v(inn) ? 1.8 : 0
* outp and outn rest high with the clock low and part as it rises, like the StrongARM's own,
* from the decision latched on the edge, since the lane reads the decision instant off them
b2 outp_src vss v = v(clk) > 0.9 ? v(q) : 1.8
b3 outn_src vss v = v(clk) > 0.9 ? v(qb) : 1.8
r2 outp_src outp 1k
r3 outn_src outn 1k
c2 outp vss 20f
c3 outn vss 20f
a1 [c clk] [cd ck] behav_adc
a2 cd ck zs zr qd qbd behav_dff
a3 [qd qbd] [q qb] behav_dac
a4 zs behav_low
a5 zr behav_low
.ends culvo_slicer

.subckt culvo_c2c inp inn out cal level vdd vss
b1 t vss v = v(inp) > v(inn) ? 1.8 : 0
r1 t out 1k
c1 out vss 30f
b2 l vss v = v(cal) > 0.9 && v(inp) > v(inn) ? 1.8 : 0
r2 l level 1k
c2 level vss 5f
.ends culvo_c2c

.subckt culvo_dly in coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 out vdd vss
* one lossless line stands for the selected tap; the bring-up run sets behav_delay
b1 a vss v = v(in)
t1 a vss b vss z0=50 td={behav_delay}
r1 b vss 50
b2 out vss v = v(b)
.ends culvo_dly

.subckt culvo_clk in_t in_c en swap rst_n clk clkb vdd vss
b1 a vss v = (v(en) > 0.9 && v(rst_n) > 0.9) ? ((v(swap) > 0.9) ? v(in_c) : v(in_t)) : 0
b2 b vss v = (v(en) > 0.9 && v(rst_n) > 0.9) ? ((v(swap) > 0.9) ? v(in_t) : v(in_c)) : 0
r1 a clk 100
r2 b clkb 100
.ends culvo_clk
