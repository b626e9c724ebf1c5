* SNEL error amplifier
.subckt snel_ota vin inp inn out vbp ready gnd

* tail
xtail1 tail vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of the 8/2 bias unit, 5 uA
xtail2 tail vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of the 8/2 bias unit, 5 uA

* input pair
* Tie the pair's n-well to its common source, not to vin. Without body effect
* the tail keeps about 0.8 V at 2.2 V and -40 C.
xpair_p sink_gate inp tail tail sg13_hv_pmos w=64u l=0.8u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 5 uA at gm/Id 18, 51 um2 for offset
xpair_n feed_gate inn tail tail sg13_hv_pmos w=64u l=0.8u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u ; 5 uA at gm/Id 18, 51 um2 for offset

* sink mirror
xsink_diode sink_gate sink_gate gnd gnd sg13_hv_nmos w=15u l=5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; gm/Id 9, 75 um2 for offset, pole 15.8 MHz at ff_hot
xsink out sink_gate gnd gnd sg13_hv_nmos w=15u l=5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; long L for gain, matches its diode

* feed mirror
xfeed_diode feed_gate feed_gate gnd gnd sg13_hv_nmos w=15u l=5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; same as the sink diode, pole 15.3 MHz at ff_hot
xfeed pmos_gate feed_gate gnd gnd sg13_hv_nmos w=15u l=5u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u ; long L like the sink to cancel its gds

* source mirror
* Keep the output device 1 % narrower than its diode. That centres the
* systematic offset at vin - out = 1.4 V, where the output sees a larger
* Vsd than the diode.
xsource_diode pmos_gate pmos_gate vin vin sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; gm/Id 7.5, 24 um2 for offset, pole 36 MHz at ff_hot
xsource out pmos_gate vin vin sg13_hv_pmos w=11.9u l=2u ng=2 as=4.046p ad=2.261p ps=25.16u pd=12.66u ; 1 % skew, low Vsdsat for the window near vin

* start-up hold
xhold out ready vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds ea at vin until ready rises

.ends snel_ota
