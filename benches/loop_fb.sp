SNEL loop gain broken at the OTA input

* Build the core from its blocks so that the loop can be opened between fb
* and the OTA's non-inverting input. The Miller loop through Cc stays closed.
* Compare its phase margin with the loop bench, which breaks at vsense.
* Keep this copy in step with cells/snel_core.sp and cells/snel.sp. It is
* built from the blocks' schematics, so none of the drawn core's wiring is in it.
.include fixture.sp
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

* core with the break
xcopy_bias vin vbp ready vres 0 snel_bias
xcopy_ota vin inp vref ea vbp ready 0 snel_ota
xcopy_buffer vin ea gate vbp ready 0 snel_buffer
xcopy_limit vin replica ea gate vbp 0 snel_limit
xcopy_divider sense_copy fb tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 0 snel_divider
xcopy_select vin vsel0 vsel1 vsel2 vbp tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 fb 0 snel_select
xcopy_cc ea vout_copy cap_cmim w=49.0u l=49.0u
vinject inp fb 0 ac 1

* pass device and output, loaded like the regulator's
xcopy_pass vin gate vout_copy replica snel_pass
xcopy_cout vout_copy 0 snel_cout
xcopy_sink vout_copy sinkgate 0 0 sg13_hv_nmos w=800u l=2u ng=16 as=167p ad=152p ps=906.7u pd=806.1u
xcopy_sense vout_copy sense_copy Rparasitic r=1

.control
ac dec 40 1 1g
let loop_gain = -v(fb)/v(inp)
let gain = db(loop_gain)
let margin = 180+180/pi*cph(loop_gain)
meas ac ugf_fb_hz when gain=0 fall=1
meas ac pm_fb_deg find margin when gain=0 fall=1
.endc
.end
