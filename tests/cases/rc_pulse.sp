* RC pulse for the wrdata reader test
vsup vdd 0 0.7
vin in 0 pulse(0 0.7 20p 10p 10p 70p 160p)
r1 in out 1k
c1 out 0 10f
r2 vdd 0 1k
.tran 5p 400p
.control
set wr_singlescale
set wr_vecnames
run
wrdata tests/cases/rc_pulse.txt v(out) v(in) i(vsup)
.endc
.end
