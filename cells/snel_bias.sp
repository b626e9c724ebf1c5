* SNEL bias reference

.subckt snel_bias vin vbp ready vres gnd

* Mirror the branch current
xmp_diode vbp vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8/2 diode carries the branch current, the vbp unit
xmp_mirror vbn vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1:1 copy of the diode into the narrow side

* Compare the 1:4 pair in weak inversion
xmn_unit vbn vbn gnd gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; 0.25 uA per square in weak inversion, two 20 um fingers
xmn_wide1 vbp vbn vres gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; wide side unit 1 of 4, one row W W U W W; eight wide fingers in all, since 12 or more extracted fingers lost the -40 C operating point
xmn_wide2 vbp vbn vres gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; wide side unit 2 of 4
xmn_wide3 vbp vbn vres gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; wide side unit 3 of 4
xmn_wide4 vbp vbn vres gnd sg13_hv_nmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; wide side unit 4 of 4

* Set the branch current
xr1 vres tap1 gnd rppd w=2u l=20.5u ; R_drawn 4 x (260 x 20.5/2.012 + 35) = 10736 Ohm, 5 uA at tt
xr2 tap1 tap2 gnd rppd w=2u l=20.5u ; 2684 Ohm unit
xr3 tap2 tap3 gnd rppd w=2u l=20.5u ; 2684 Ohm unit
xr4 tap3 gnd gnd rppd w=2u l=20.5u ; 2684 Ohm unit

* Pull the start-up gate high
* Twelve 0.3/10 um segments in series, since the PCell stops at L = 10 um
xmp_pull1 startup gnd pull1 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; W/L 1/400 in all holds the leftover under 0.4 uA
xmp_pull2 pull1 gnd pull2 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull3 pull2 gnd pull3 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull4 pull3 gnd pull4 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull5 pull4 gnd pull5 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull6 pull5 gnd pull6 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull7 pull6 gnd pull7 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull8 pull7 gnd pull8 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull9 pull8 gnd pull9 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull10 pull9 gnd pull10 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull11 pull10 gnd pull11 vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull12 pull11 gnd vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment

* Kick the loop and release once it runs
xmn_sense startup vbn gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; quarter unit sinks 0.9 to 1.8 uA, over twice the pull
xmn_start vbp startup gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls vbp down at zero current, L 2 um for low leakage

* Release the holds once the bias runs
* ready is low by default from vin near 1 V and follows vin once the vbp copy
* carries current. The start-up node lags a fast ramp, so it cannot serve here.
xmp_ready ready vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one vbp unit, beats the pull-down 2.7 to 1 at ff, -40 C, 3.6 V
xmn_hold1 ready vin hold1 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak pull-down, 12 in series: 0.9 uA at tt, 3.3 V
xmn_hold2 hold1 vin hold2 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold3 hold2 vin hold3 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold4 hold3 vin hold4 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold5 hold4 vin hold5 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold6 hold5 vin hold6 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold7 hold6 vin hold7 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold8 hold7 vin hold8 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold9 hold8 vin hold9 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold10 hold9 vin hold10 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold11 hold10 vin hold11 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmn_hold12 hold11 vin gnd gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment

.ends snel_bias
