SNEL start-up

.include fixture.sp
vsupply supply 0 pwl(0 0 10u {vdd})
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
tran 10n 100u 0 50n
meas tran vout_peak_v max v(vout)
let peak_over = vout_peak_v - v(level)[0]
echo "peak_over_code_v = $&peak_over"

* pass device Vsg early in the ramp, where the hold must already act
let ramp = v(vin)
let pass_vsg = v(vin) - v(xdut.gate)
meas tran pass_vsg_1v32_v find pass_vsg when ramp=1.32 rise=1
meas tran pass_vsg_1v72_v find pass_vsg when ramp=1.72 rise=1

* read the branch current over the drawn 10736 Ohm of the reference rppd
let branch_ua = v(xdut.xcore.vres)/10736*1e6
meas tran ibias_ua find branch_ua at=100u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(level)
wrdata startup_vin.txt v(vin)
.endc
.end
