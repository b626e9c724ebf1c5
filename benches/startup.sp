SNEL start-up

.include fixture.sp
vsupply supply 0 pwl(0 0 10u {vdd})
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
tran 10n 100u 0 50n
meas tran vout_peak_v max v(vout)

* read the branch current over the drawn 10736 Ohm of the reference rppd
let branch_ua = v(xdut.xcore.xbias.vres)/10736*1e6
meas tran ibias_ua find branch_ua at=100u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
.endc
.end
