* SNEL regulator core

.subckt snel_core vin vref vsense vout gate replica vsel0 vsel1 vsel2 gnd

xbias vin vbp ready vres gnd snel_bias
xota vin fb vref ea vbp ready gnd snel_ota
xbuffer vin ea gate vbp ready gnd snel_buffer
xlimit vin replica ea gate vbp gnd snel_limit
xdivider vsense fb tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 gnd snel_divider
xselect vin vsel0 vsel1 vsel2 vbp tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 fb gnd snel_select

* Miller capacitor, Metal5 plate on vout
xcc ea vout cap_cmim w=49.0u l=49.0u ; 3.6 pF, the most that the line step at ss_cold allows, with Cff for the 0.9 V code

.ends snel_core
