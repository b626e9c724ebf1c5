* SNEL OTA block bench
.include ../cells/snel_ota.sp

* supply
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* bias unit
xbias vbp vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA reference unit of the bias convention
ibias vbp 0 5u

* reference
vreference reference 0 0.6
rreference reference inn 10k

* servo out to 1.4 V below vin
* The inductor closes the loop at dc only, so the ac source through the
* large capacitor drives inp open loop at every frequency above a few uHz.
vlevel vin level 1.4
eservo drive inn level out 1
lservo drive inp 1e9
cinject inject inp 1
vinject inject 0 0 ac 1
vready vin ready 0
xota vin inp inn out vbp ready 0 snel_ota
cmiller out 0 3p
cwire out 0 50f

* copy with out held for the short-circuit current
ecopy inp_copy 0 inp 0 1
xcopy vin inp_copy inn out_copy vbp ready 0 snel_ota
vhold vin out_copy 1.4

.control
op
let offset_mv = 1000 * (v(inp) - v(inn))
let tail_vsd_v = v(vin) - v(xota.tail)
print offset_mv tail_vsd_v

ac dec 40 1 1g
let gain = vdb(out) - vdb(inp)
let transconductance_us = 1e6 * mag(i(vhold)) / mag(v(inp))
meas ac gain_db find gain at=10
meas ac gm_us find transconductance_us at=10
meas ac ugf_hz when gain=0
.endc

.end
