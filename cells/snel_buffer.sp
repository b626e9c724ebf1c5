* SNEL gate buffer

.subckt snel_buffer vin in out vbp ready gnd

* follower, n-well on its source
xfollow gnd in out out sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; weak inversion keeps Vsg near 0.85 V at ss_cold so ea stays above 0.35 V

* twin pull-up, n-well on vin
* The twin has the follower's geometry and carries its current, so
* gm_pu = gm_f at every corner. Above the filter corner its gate stands still
* against gnd, it injects gm_pu x v(vin) into out, and out follows vin.
xtwin out filter vin vin sg13_hv_pmos w=200u l=0.5u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; twin of xfollow, 100 uA at tt

* twin bias
xdiode diode diode vin vin sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; half a twin finger, sets the twin at twenty times its current
xfeed_source feed vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; vbp unit, 5 uA
xfeed_diode feed feed gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA, long L for the keeper sinks' ratios
xfeed_sink diode feed gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pulls 5 uA through the diode

* gate filter, 1.1 MOhm and 4 pF
xfilter_r1 diode filter1 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment at tt, eight make a 35 kHz corner with the capacitor
xfilter_r2 filter1 filter2 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_r3 filter2 filter3 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_r4 filter3 filter4 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_r5 filter4 filter5 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_r6 filter5 filter6 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_r7 filter6 filter7 gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_r8 filter7 filter gnd rhigh w=0.5u l=42.3u ; 137 kOhm segment
xfilter_c filter gnd cap_cmim w=51.6u l=51.6u ; 4.0 pF, ten times the twin's Cgs so vin couples little into the filter

* starvation keeper
* A fast fall of vin leaves the filter high, which would turn the twin and
* the follower off and drop the gate pole under the crossover. Once a 1:50
* sense copy of the twin falls under a third of its current, starve falls
* and the switch sinks 40 uA from the filter until the twin recovers. The
* diode cannot serve as the sink, since its own 5 uA slews the filter more
* slowly than a 1.4 V fall in 1 us.
xstarve_sense starve filter vin vin sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:50 copy of the twin, 2 uA at tt
xstarve_sink starve feed gnd gnd sg13_hv_nmos w=0.5u l=3.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.67 uA, trips at a third of the twin current
xstarve_switch pull starve filter vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off while starve sits at vin
xstarve_pull pull feed gnd gnd sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; eight feed units, 40 uA slews 4 pF at 10 V/us

* surplus keeper
* A fast rise of vin, and the input ramp, leave the filter low and the twin
* far above its current. Once the sense copy exceeds four times its
* current, surplus rises and the switch pulls the filter up to the diode.
* Its sink is off until the bias runs, which precharges the filter.
xsurplus_sense surplus filter vin vin sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:50 copy of the twin, 2 uA at tt
xsurplus_sink surplus feed gnd gnd sg13_hv_nmos w=6.4u l=4u ng=1 as=2.176p ad=2.176p ps=13.48u pd=13.48u ; 8 uA, trips at four times the twin current
xsurplus_switch diode surplus filter gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off while surplus sits at gnd

* start-up hold
xhold out ready vin vin sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the pass gate at vin until ready rises

.ends snel_buffer
