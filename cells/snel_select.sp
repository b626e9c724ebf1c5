* SNEL output select

.subckt snel_select vin vsel0 vsel1 vsel2 vbp tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 fb gnd

* open pins read low
xopen0 vsel0 vin open0 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series, 4 uA from a 1.2 V pin at tt
xopen0s open0 vin gnd gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xopen1 vsel1 vin open1 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
xopen1s open1 vin gnd gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment
xopen2 vsel2 vin open2 gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as bit 0
xopen2s open2 vin gnd gnd sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack segment

* level detectors
* The threshold is the pin level at which the detector sinks its 1 uA load,
* 0.47 to 0.69 V over the corners.
xload0 sense0 vbp vin vin sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=4.28u pd=4.28u ; a fifth of the 8/2 vbp unit, 1 uA
xdetect0 sense0 vsel0 gnd gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; weak inversion at 1 uA puts the threshold mid-window
xload1 sense1 vbp vin vin sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=4.28u pd=4.28u ; as bit 0
xdetect1 sense1 vsel1 gnd gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as bit 0
xload2 sense2 vbp vin vin sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=4.28u pd=4.28u ; as bit 0
xdetect2 sense2 vsel2 gnd gnd sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as bit 0

* gate line of the decoder's current limits
* The limits take their gate from a diode of their own, fed from one copy of
* vbp. With the detector loads and the limits on one line, the decoder's
* switching nodes coupled back to the detectors through it, and ngspice
* stopped at slow crossings of a threshold.
xlimit_copy limit_sink vbp vin vin sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=4.28u pd=4.28u ; 1 uA, as a detector load
xlimit_sink limit_sink limit_sink gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 mirror
xlimit_mirror limit_bias limit_sink gnd gnd sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 mirror
xlimit_diode limit_bias limit_bias vin vin sg13_hv_pmos w=1.6u l=2u ng=1 as=0.544p ad=0.544p ps=4.28u pd=4.28u ; the copy's size, so limit_bias sits at vbp

* true and complement of each bit, rail to rail on vin
xbit0p bit0 sense0 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small inverter, the detector node rises on 1 uA
xbit0n bit0 sense0 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small inverter
xbit0bp bit0_b bit0 vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives four decoder inputs
xbit0bn bit0_b bit0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives four decoder inputs
xbit1p bit1 sense1 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as bit 0
xbit1n bit1 sense1 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xbit1bp bit1_b bit1 vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as bit 0
xbit1bn bit1_b bit1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as bit 0
xbit2p bit2 sense2 vin vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as bit 0
xbit2n bit2 sense2 gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as bit 0
xbit2bp bit2_b bit2 vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as bit 0
xbit2bn bit2_b bit2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as bit 0

* one decoder slice per tap
* A NOR of the three literals drives each switch gate. Its pull-up is
* starved to about 50 nA and loaded with a MOS capacitor, so a switch turns on
* over a few microseconds, while the NOR's pull-downs turn it off at once.
* The break comes before the make, a code passes through no other code's
* tap, and fb walks to the new tap slowly enough that a step down at light
* load does not cut the pass device off and wind ea up.

* tap 15, code 000
xlimit15 up15 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 48 nA make current at tt
xpull15a mid15a bit0 up15 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-up, the starved current sets its speed
xpull15b mid15b bit1 mid15a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-up
xpull15c gate15 bit2 mid15b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-up
xdrop15a gate15 bit0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; breaks in nanoseconds
xdrop15b gate15 bit1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-down
xdrop15c gate15 bit2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR pull-down
xslow15 gnd gate15 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 0.22 pF once inverted, a make ramp of 0.2 V/us at tt
xswitch15 tap15 gate15 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries no DC current, so kept small for little charge into fb at the break

* tap 14, code 001
xlimit14 up14 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull14a mid14a bit0_b up14 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull14b mid14b bit1 mid14a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull14c gate14 bit2 mid14b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop14a gate14 bit0_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop14b gate14 bit1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop14c gate14 bit2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow14 gnd gate14 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch14 tap14 gate14 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

* tap 13, code 010
xlimit13 up13 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull13a mid13a bit0 up13 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull13b mid13b bit1_b mid13a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull13c gate13 bit2 mid13b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop13a gate13 bit0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop13b gate13 bit1_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop13c gate13 bit2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow13 gnd gate13 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch13 tap13 gate13 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

* tap 12, code 011
xlimit12 up12 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull12a mid12a bit0_b up12 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull12b mid12b bit1_b mid12a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull12c gate12 bit2 mid12b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop12a gate12 bit0_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop12b gate12 bit1_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop12c gate12 bit2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow12 gnd gate12 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch12 tap12 gate12 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

* tap 20, code 100
xlimit20 up20 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull20a mid20a bit0 up20 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull20b mid20b bit1 mid20a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull20c gate20 bit2_b mid20b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop20a gate20 bit0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop20b gate20 bit1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop20c gate20 bit2_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow20 gnd gate20 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch20 tap20 gate20 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

* tap 18, code 101
xlimit18 up18 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull18a mid18a bit0_b up18 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull18b mid18b bit1 mid18a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull18c gate18 bit2_b mid18b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop18a gate18 bit0_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop18b gate18 bit1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop18c gate18 bit2_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow18 gnd gate18 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch18 tap18 gate18 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

* tap 17, code 110
xlimit17 up17 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull17a mid17a bit0 up17 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull17b mid17b bit1_b mid17a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull17c gate17 bit2_b mid17b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop17a gate17 bit0 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop17b gate17 bit1_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop17c gate17 bit2_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow17 gnd gate17 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch17 tap17 gate17 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

* tap 16, code 111
xlimit16 up16 limit_bias vin vin sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as tap 15
xpull16a mid16a bit0_b up16 vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull16b mid16b bit1_b mid16a vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xpull16c gate16 bit2_b mid16b vin sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop16a gate16 bit0_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop16b gate16 bit1_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xdrop16c gate16 bit2_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as tap 15
xslow16 gnd gate16 gnd gnd sg13_hv_nmos w=10u l=5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as tap 15
xswitch16 tap16 gate16 fb gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as tap 15

.ends snel_select
