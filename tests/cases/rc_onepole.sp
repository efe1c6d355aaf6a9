One-pole RC for the amp post program: 1 kohm and 1 pF, -3 dB at 159.155 MHz
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e5 1e11
let response = mag(v(out)) / mag(v(in))
wrdata ac.txt response
.endc
.end
