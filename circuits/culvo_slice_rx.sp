* culvo_slice_rx: read half of the slice, from the DQ pad's core net and the RDQS pads to the deserialiser (parent netlist)
.subckt culvo_slice_rx dq_core rdqs_t_pad rdqs_c_pad
+ q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx stb_level rst_n_rx cal cal_stb
+ vref0 vref1 vref2 vref3 vref4 vref5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ strim0 strim1 strim2 strim3 strim4 strim5 strim6
+ coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 swap en
+ vdd_rx vdd_stb vss

* bias and reference
xbias ibias_dq ibias_stb vdd_rx vss culvo_bias
xvref vref0 vref1 vref2 vref3 vref4 vref5 vref vdd_rx vss culvo_vref

* VREF decoupling at this slice's amplifier
* About 2.6 pF on inn (2.3 pF at the low cap corner), so sixteen amplifiers moving VREF together
* stay under 10 mV at ff_hot, where 1 pF let it move 19.7 mV. Their charge lands on the shared
* VREF at once, so a series resistor would not isolate the slices and the capacitance sits here.
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* read data path
xamp dq_core vref vref amp_p amp_n ibias_dq trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal
+ vdd_rx vss culvo_amp
xslr amp_p amp_n clk d_r d_rb vdd_rx vss culvo_slicer
xslf amp_p amp_n clkb d_f d_fb vdd_rx vss culvo_slicer
xdes d_r d_f clk clkb rst_n_rx q0 q1 q2 q3 q4 q5 q6 q7 ck250_rx vdd_rx vss culvo_des

* strobe path
xpst rdqs_t_pad rdqs_t vdd_stb vss culvo_pad
xpsc rdqs_c_pad rdqs_c vdd_stb vss culvo_pad
xamps rdqs_t rdqs_c vref stb_p stb_n ibias_stb strim0 strim1 strim2 strim3 strim4 strim5 strim6
+ cal_stb vdd_stb vss culvo_amp
* Two converters on swapped inputs, each with its own delay line on the shared code, give clk
* and clkb from rising edges of matched paths, so the converter's duty error never reaches
* the odd sampling point.
* The true converter's level goes to the logic for the strobe calibration. The other's level gate
* is held off and only matches the load.
xc2ct stb_p stb_n stb_t cal_stb stb_level vdd_stb vss culvo_c2c
xc2cc stb_n stb_p stb_c vss stb_level_c vdd_stb vss culvo_c2c
xdlyt stb_t coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 stb_dly_t vdd_stb vss culvo_dly
xdlyc stb_c coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 stb_dly_c vdd_stb vss culvo_dly
xclk stb_dly_t stb_dly_c en swap rst_n_rx clk clkb vdd_stb vss culvo_clk

* wire estimates between blocks
* strobe pads to the strobe amplifier, about 100 um on metal 3
cw_rdqs_t rdqs_t vss 20f
cw_rdqs_c rdqs_c vss 20f
* bias and VREF cross the slice to both amplifiers
cw_ibias_dq ibias_dq vss 15f
cw_ibias_stb ibias_stb vss 15f
cw_vref vref vss 40f
cw_amp_p amp_p vss 10f
cw_amp_n amp_n vss 10f
cw_stb_p stb_p vss 8f
cw_stb_n stb_n vss 8f
cw_stb_t stb_t vss 8f
cw_stb_c stb_c vss 8f
cw_stb_dly_t stb_dly_t vss 8f
cw_stb_dly_c stb_dly_c vss 8f
* slicer clocks fan out to a slicer and the deserialiser flops
cw_clk clk vss 30f
cw_clkb clkb vss 30f
cw_d_r d_r vss 5f
cw_d_f d_f vss 5f
.ends culvo_slice_rx
