SNEL quiescent current

.include fixture.sp
vsupply supply 0 pwl(0 0 10u {vdd})
vbreak vsense sense_tap 0
ibench 0 sinkgate 0

.control
tran 10n 200u 0 100n
meas tran supply_avg avg i(vsupply) from=150u to=200u
let iq = -supply_avg*1e6
echo "iq_ua = $&iq"
.endc
.end
