* SNEL regulator core

.subckt snel_core vin vref vsense vout gate gnd

xbias vin vbp gnd snel_bias
xota vin fb vref ea vbp gnd snel_ota
xbuffer vin ea gate vbp gnd snel_buffer
xdivider vsense fb gnd snel_divider

* Miller capacitor, Metal5 plate on vout
xcc ea vout cap_cmim w=44.7u l=44.7u ; 3.0 pF, UGF 2 to 3 MHz with gm_a near 90 uS

* estimated wire loads
xwire_ea ea gnd cparasitic c=30f ; Cc plate feed and follower gate
xwire_fb fb gnd cparasitic c=15f ; divider tap to the pair
xwire_vbp vbp gnd cparasitic c=40f ; bias line across the core
xwire_gate gate gnd cparasitic c=20f ; follower source to the core edge
.ends snel_core
