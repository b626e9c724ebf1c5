SNEL quiescent current

.include fixture.sp
vsupply supply 0 pwl(0 0 10u {vdd})
vbreak vsense sense_tap 0
ibench 0 sinkgate 0

.control
tran 10n 200u 0 100n
let supply_ua = -1e6*i(vsupply)
meas tran iq_ua avg supply_ua from=150u to=200u
.endc
.end
