* SNEL current limit and gate pull-up

.subckt snel_limit vin replica ea gate vbp gnd

* threshold reference, Vgs over R
* The rppd's corner moves with the NMOS corner, so Vgs over R spreads 1.21 to
* 1 over process and temperature, where a copy of vbp spreads 2.07 to 1.
xref_kick gate_ref vbp vin vin sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a quarter of a vbp unit, starts the loop once the bias runs
xref_diode mirror mirror vin vin sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the resistor current, 2.9 uA at tt
xref_copy gate_ref mirror vin vin sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the resistor current into the sensing device
xref_vgs gate_ref vgs gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; dense enough that Vgs falls with temperature as the bias copy rises
xref_follow mirror gate_ref vgs gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; puts Vgs across the resistor
xref_r1 vgs chain1 gnd rppd w=0.5u l=100u ; 6 segments of 100 um, 312 kOhm in all
xref_r2 chain1 chain2 gnd rppd w=0.5u l=100u
xref_r3 chain2 chain3 gnd rppd w=0.5u l=100u
xref_r4 chain3 chain4 gnd rppd w=0.5u l=100u
xref_r5 chain4 chain5 gnd rppd w=0.5u l=100u
xref_r6 chain5 gnd gnd rppd w=0.5u l=100u

* threshold, 10 uA at tt
xthreshold_vgs compare mirror vin vin sg13_hv_pmos w=12u l=4u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; three resistor currents
xthreshold_bias compare vbp vin vin sg13_hv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; 0.3 vbp unit cancels the fall with temperature

* replica current, a quarter
xsense_diode replica replica gnd gnd sg13_hv_nmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 40 uA at the limit
xsense_copy compare replica gnd gnd sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; one finger of the diode

* excess into ea
* The excess holds ea up against the OTA's whole tail, 10 to 15 uA, so the
* pass current climbs about 2.5 mA past the start of the limit.
xexcess_diode compare compare vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off while the threshold devices hold compare at vin
xinject ea compare vin vin sg13_hv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; four times the excess

* gate pull-up
* When a short opens fast, vout rises, Cc lifts ea and the buffer's follower
* cuts off, which leaves the gate to the twin alone. Once a copy of the
* follower falls under a quarter of its current, trip rises, lift falls and
* the pull-up lifts the gate with about 2 mA. A fall of vin also cuts the
* follower off, as the pass device's Cgs drags the gate down, and a pull-up
* armed by trip alone then dipped vout by 250 mV at ss_cold. So lift is held
* at vin unless the limit holds the output current, which raises limited. At
* rest the pull-up is off, so the feed-forward is kept. The copy is small and
* its sink stays out of the follower's drain, which lost 2.7 and 4 dB of the
* rejection at 1 MHz at ss_cold.
xcut_sense cut ea gate gate sg13_hv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1:80 copy of the follower, 1.25 uA at tt from the twin's share
xcut_diode cut cut gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; the copy's sink
xcut_mirror trip cut gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls trip low while the follower runs
xtrip_source trip vbp vin vin sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a sixteenth of a vbp unit, trips at a quarter of the follower current
xtrip_invert lift trip gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off while trip sits near gnd
xlift_load lift vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; vbp unit, turns the pull-up off within about 10 ns
xlift_up gate lift vin vin sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 2 mA with its gate at gnd
xlimited_sense limited compare vin vin sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice the excess, off while compare sits at vin
xlimited_sink limited vgs gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copy of the Vgs device, 2 uA, so limited rises above 1 uA of excess
xlift_hold lift limited vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds lift at vin, and the pull-up off, while limited is low

.ends snel_limit
