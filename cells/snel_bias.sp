* SNEL bias reference

.subckt snel_bias vin vbp gnd

* Mirror the branch current
xmp_diode vbp vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8/2 diode carries the branch current, the vbp unit
xmp_mirror vbn vbp vin vin sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 1:1 copy of the diode into the narrow side

* Compare the 1:4 pair in weak inversion
xmn_unit vbn vbn gnd gnd sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; 0.25 uA per square, gm/Id 17, L 4 um for line
xmn_wide1 vbp vbn vres gnd sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; wide side unit 1 of 4, common centroid with xmn_unit
xmn_wide2 vbp vbn vres gnd sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; wide side unit 2 of 4
xmn_wide3 vbp vbn vres gnd sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; wide side unit 3 of 4
xmn_wide4 vbp vbn vres gnd sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; wide side unit 4 of 4

* Set the branch current
xr1 vres tap1 gnd rppd w=2u l=20.5u ; R_drawn 4 x (260 x 20.5/2.012 + 35) = 10736 Ohm, 5 uA at tt
xr2 tap1 tap2 gnd rppd w=2u l=20.5u ; 2684 Ohm unit
xr3 tap2 tap3 gnd rppd w=2u l=20.5u ; 2684 Ohm unit
xr4 tap3 gnd gnd rppd w=2u l=20.5u ; 2684 Ohm unit

* Pull the start-up gate high
xmp_pull1 startup gnd pull1 vin sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; W/L 1/400 holds the leftover under 0.4 uA
xmp_pull2 pull1 gnd pull2 vin sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull3 pull2 gnd pull3 vin sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull4 pull3 gnd pull4 vin sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull5 pull4 gnd pull5 vin sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xmp_pull6 pull5 gnd vin vin sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment

* Kick the loop and release once it runs
xmn_sense startup vbn gnd gnd sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; quarter unit sinks 0.9 to 1.8 uA, over twice the pull
xmn_start vbp startup gnd gnd sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls vbp down at zero current, L 2 um for low leakage

.ends snel_bias
