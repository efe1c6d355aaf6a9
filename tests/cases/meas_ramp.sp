meas_ramp: 0.9 V crossings at 0.5 ns and 1.5 ns, 1.8 mA from vvdd_tx
vvdd_tx vdd 0 1.8
rload vdd 0 1k
vpad pad 0 pwl(0 0 1n 1.8 2n 0)
rpad pad 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 2n
wrdata tests/cases/meas_ramp.txt v(pad) i(vvdd_tx)
.endc
.end
