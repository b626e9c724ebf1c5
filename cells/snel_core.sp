* SNEL regulator core

.subckt snel_core vin vref vsense vout gate gnd

xbias vin vbp ready vres gnd snel_bias
xota vin fb vref ea vbp ready gnd snel_ota
xbuffer vin ea gate vbp ready gnd snel_buffer
xdivider vsense fb gnd snel_divider

* Miller capacitor, Metal5 plate on vout
xcc ea vout cap_cmim w=44.7u l=44.7u ; 3.0 pF, UGF 2 to 3 MHz with gm_a near 90 uS

.ends snel_core
