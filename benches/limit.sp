SNEL current limit

* Sweep the load sink from 5 to 25 mA, past the limit.
.include fixture.sp
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate 0.1m

.control
dc ibench 5m 25m 0.2m
let load_ma = 1e3*i(vload)
let floor = 0.98*v(level)
meas dc current_ma find load_ma when v(vout)=floor fall=1
let vout_end = v(vout)[length(v(vout))-1]
echo "vout_end_v = $&vout_end"
set wr_singlescale
set wr_vecnames
wrdata limit.txt v(vout) load_ma
.endc
.end
