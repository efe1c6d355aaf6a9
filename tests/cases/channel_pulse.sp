* Channel pulse response of DQ in transient, for channel_ifft
.include benches/culvo_channel.sp

* 1 V open-circuit pulse behind 50 ohm
* 100 ps delay, 50 ps linear edges, 450 ps top, so 500 ps wide at half height
vsrc src 0 pulse(0 1 100p 50p 50p 450p 10n)
rsrc src dq_near 50
rload dq_far 0 50
ra1_near a1_near 0 50
ra2_near a2_near 0 50
ra1_far a1_far 0 50
ra2_far a2_far 0 50
xchannel a1_near dq_near a2_near a1_far dq_far a2_far culvo_channel

.control
set num_threads=1
tran 0.5p 5n 0 0.5p

* channel_out is set by the caller with -D
set wr_singlescale
set wr_vecnames
wrdata $channel_out v(src) v(dq_far)
.endc
.end
