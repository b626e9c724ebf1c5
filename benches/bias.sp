* SNEL bias reference start-up

.include ../cells/snel_bias.sp

* Ramp the input
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5

xbias vin vbp ready vres 0 snel_bias

* Load vbp like the regulator
xtail tail vbp vin vin sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; OTA tail, two vbp units
vtail tail 0 0
xpullup pullup vbp vin vin sg13_hv_pmos w=176u l=2u ng=22 as=35.84p ad=33.44p ps=200.96u pd=184.36u ; buffer pull-up, 22 vbp units
rpullup pullup 0 10k

.control
tran 10n 60u

* Read the branch current over R_drawn of the reference rppd
let ibias = v(vres) / 10736 * 1e6
let itail = i(vtail) * 1e6
let last = length(ibias) - 1
let ibias_ua = ibias[last]
let itail_ua = itail[last]

* Find the last exit from the 5 % band
let outside = abs(ibias - ibias_ua) - 0.05 * abs(ibias_ua)
meas tran settle_s when outside=0 cross=last
let settle_us = settle_s * 1e6

print ibias_ua
print itail_ua
print settle_us
.endc

.end
