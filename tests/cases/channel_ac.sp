* Channel S21 of DQ on a uniform grid, for channel_ifft
.include benches/culvo_channel.sp

* DQ between 50 ohm ports, neighbours terminated
vsrc src 0 dc 0 ac 1
rsrc src dq_near 50
rload dq_far 0 50
ra1_near a1_near 0 50
ra2_near a2_near 0 50
ra1_far a1_far 0 50
ra2_far a2_far 0 50
xchannel a1_near dq_near a2_near a1_far dq_far a2_far culvo_channel

.control
set num_threads=1

* 200 MHz steps from DC to 250 GHz, the grid of a 2500-point DFT at 2 ps
ac lin 1251 0 250g
let s21 = 2*v(dq_far)/v(src)
let s21_re = real(s21)
let s21_im = imag(s21)

* channel_out is set by the caller with -D
set wr_singlescale
set wr_vecnames
wrdata $channel_out s21_re s21_im
.endc
.end
