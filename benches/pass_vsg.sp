* SNEL pass device source-gate voltage at 5 mA

.include ../cells/snel_pass.sp

* Hold the drain at the regulated output and drive the gate from the source
vsource vin 0 {vdd}
vdrain vout 0 1.2
vgate vin gate 0 ac 1
vreplica replica 0 0.7

xpass vin gate vout replica snel_pass

.control
* Sweep the source-gate voltage and find 5 mA
dc vgate 0 1.5 1m
let drain_ma = 1000 * i(vdrain)
meas dc vsg_v when drain_ma=5

* Read the gate capacitance at that point, source and drain held
alter vgate dc = $&vsg_v
ac lin 1 1meg 1meg
let cgate_pf = 1e12 * abs(imag(i(vgate))) / (2 * pi * 1e6)
print cgate_pf
.endc

.end
