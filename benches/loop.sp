SNEL loop gain

.include fixture.sp
vsupply supply 0 {vdd}
ibench 0 sinkgate {iload}

* break between vout and vsense, voltage injection
vbreak vsense sense_tap 0 ac 1

.control
ac dec 40 1 1g
let loop_gain = -v(sense_tap)/v(vsense)
let gain = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
let margin = 180+phase
meas ac gain_db find gain at=1
meas ac ugf_hz when gain=0 fall=1
meas ac pm_deg find margin when gain=0 fall=1
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain phase

* repeat with the sink off
alter ibench dc=0
ac dec 40 1 1g
let loop_gain_noload = -v(sense_tap)/v(vsense)
let gain_noload = db(loop_gain_noload)
let margin_noload = 180+180/pi*cph(loop_gain_noload)
meas ac pm_noload_deg find margin_noload when gain_noload=0 fall=1
.endc
.end
