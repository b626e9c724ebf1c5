* SNEL pass device

.subckt snel_pass vin gate vout replica

* junctions as drawn: five rows of 50 fingers, sources on the outer strips, the middle row
* broken after the replica, whose source strip is shared
xpass vout gate vin vin sg13_hv_pmos w=2500u l=0.5u ng=250 as=491.5p ad=475p ps=2708.3u pd=2595u ; Vsg under 1.0 V at 5 mA, ss_cold, 2.2 V

* current limit replica, one finger of the array
xreplica replica gate vin vin sg13_hv_pmos w=10u l=0.5u ng=1 as=1.9p ad=3.4p ps=10.38u pd=20.68u ; 1:250, 40 uA at the limit

.ends snel_pass
