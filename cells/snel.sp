* SNEL regulator

.subckt snel vin vref vout vsense vsel0 vsel1 vsel2 gnd

xcore vin vref vsense vout gate vsel0 vsel1 vsel2 gnd snel_core
xpass vin gate drain snel_pass

* output capacitor, eight plates of 6.25 pF
xcout1 vout gnd cap_cmim w=64.5u l=64.5u ; 50 pF in all, the only output capacitance
xcout2 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate
xcout3 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate
xcout4 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate
xcout5 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate
xcout6 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate
xcout7 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate
xcout8 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate

* estimated wire loads
xwire_gate gate gnd cparasitic c=0.3p ; pass gate bus across 250 fingers
xwire_drain drain vout Rparasitic r=0.5 ; pass drain bus to the output pin
xwire_vout vout gnd cparasitic c=0.5p ; output bus to Cout and the pin
.ends snel
