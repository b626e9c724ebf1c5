SNEL start-up

.include fixture.sp
vsupply supply 0 pwl(0 0 10u {vdd})
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
tran 10n 100u 0 50n
meas tran vout_peak_v max v(vout)
meas tran vres_end find v(xdut.xcore.xbias.vres) at=100u
let ibias = vres_end/10736*1e6
echo "ibias_ua = $&ibias"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout)
.endc
.end
