SNEL output voltage over load

.include fixture.sp
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate 1m

.control
dc ibench 0.1m 5m 0.1m
let error_pct = 100*abs(v(vout)-v(level))/v(level)
let worst = vecmax(error_pct)
let ea_low = vecmin(v(xdut.xcore.ea))
let ea_high = vecmax(v(xdut.xcore.ea))
meas dc vout_mid_v find v(vout) at=2.5m
let shift = 1000*(vout_mid_v-v(level)[0])
echo "vout_err_pct = $&worst"
echo "ea_min_v = $&ea_low"
echo "ea_max_v = $&ea_high"
echo "vout_mid_mv = $&shift"

* write the signed error over load for the plots
let shift_pct = 100*(v(vout)-v(level))/v(level)
set wr_singlescale
set wr_vecnames
wrdata dc.txt shift_pct
.endc
.end
