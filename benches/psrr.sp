SNEL supply rejection

.include fixture.sp
vsupply supply 0 {vdd} ac 1
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
ac dec 20 100 10meg
let rejection = -db(v(vout))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
