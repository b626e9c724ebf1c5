* SNEL regulator

.subckt snel vin vref vout vsense vsel0 vsel1 vsel2 gnd

xcore vin vref vsense vout gate replica vsel0 vsel1 vsel2 gnd snel_core
xpass vin gate vout replica snel_pass
xcout vout gnd snel_cout

* The wires between the blocks carry no estimated load. The macro's extraction
* gives 4 fF on the gate wire and 0.27 pF on the vout strap, 0.5 % of Cout,
* and signoff/macro.toml judges the loop with them.
.ends snel
