SNEL load step

.include fixture.sp
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate pwl(0 0.1m 20u 0.1m 21u 5m 60u 5m 61u 0.1m)

.control
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout) v(level)
.endc
.end
