* SNEL pass device

.subckt snel_pass vin gate vout

* junctions as drawn: five rows of 50 fingers, sources on the outer strips
xpass vout gate vin vin sg13_hv_pmos w=2500u l=0.5u ng=250 as=490p ad=475p ps=2698u pd=2595u ; Vsg under 1.0 V at 5 mA, ss_cold, 2.2 V

.ends snel_pass
