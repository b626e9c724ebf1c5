* SNEL pass device

.subckt snel_pass vin gate vout

xpass vout gate vin vin sg13_hv_pmos w=2500u l=0.5u ng=250 as=478p ad=475p ps=2616u pd=2595u ; Vsg under 1.0 V at 5 mA, ss_cold, 2.2 V

.ends snel_pass
