* SNEL gate buffer

.subckt snel_buffer vin in out vbp gnd

* pull-up source
xpullup out vbp vin vin sg13_hv_pmos w=176u l=2u ng=8 as=40.04p ad=33.44p ps=223.6u pd=179u ; 22 bias units, 110 uA sets gm_buf near 1.5 mS

* follower, n-well on its source
xfollow gnd in out out sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; weak inversion keeps Vsg near 0.85 V at ss_cold so ea stays above 0.35 V

.ends snel_buffer
