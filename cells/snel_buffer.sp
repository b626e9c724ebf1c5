* SNEL gate buffer

.subckt snel_buffer vin in out vbp ready gnd

* pull-up source
xpullup out vbp vin vin sg13_hv_pmos w=176u l=2u ng=8 as=40.04p ad=33.44p ps=223.6u pd=179u ; 22 bias units, 110 uA sets gm_buf near 1.5 mS

* follower, n-well on its source
xfollow gnd in out out sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; weak inversion keeps Vsg near 0.85 V at ss_cold so ea stays above 0.35 V

* start-up hold
xhold out ready vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pass gate at vin until ready rises

.ends snel_buffer
