SNEL buffer with the pass device

.include ../cells/snel_buffer.sp
.include ../cells/snel_pass.sp

* supply and bias unit
vsupply supply 0 {vdd}
rsupply supply vin 0.5
xunit vbp vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
ibias vbp 0 5u

* buffer driving the pass gate, output held at 1.2 V
vea ea 0 1 ac 1
vready vin ready 0
xbuffer vin ea gate vbp ready 0 snel_buffer
xpass vin gate vout replica snel_pass
vreplica replica 0 0.7
cwire gate 0 0.3p
vout vout 0 1.2

.control
dc vea 0 3.6 2m
let load = i(vout)
meas dc ea_light_v find v(ea) when load=0.1m
meas dc ea_heavy_v find v(ea) when load=5m

* gate pole at 5 mA
alter vea dc=ea_heavy_v
ac dec 40 1k 1g
let follow = db(v(gate))
meas ac follow_low find follow at=1k
let corner = follow_low-3
meas ac gate_pole_hz when follow=corner fall=1
.endc
.end
