* SNEL feedback divider

.subckt snel_divider vsense fb gnd

* upper half, vsense to fb
xtop1 vsense top1 gnd rppd w=2u l=77.1u ; 10 kOhm unit, 2 um wide for 0.12 % ratio spread
xtop2 top1 top2 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xtop3 top2 top3 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xtop4 top3 top4 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xtop5 top4 top5 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xtop6 top5 fb gnd rppd w=2u l=77.1u ; 10 kOhm unit

* lower half, fb to gnd
xbot1 fb bot1 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xbot2 bot1 bot2 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xbot3 bot2 bot3 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xbot4 bot3 bot4 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xbot5 bot4 bot5 gnd rppd w=2u l=77.1u ; 10 kOhm unit
xbot6 bot5 gnd gnd rppd w=2u l=77.1u ; 10 kOhm unit

* end dummies
xdummy1 gnd gnd gnd rppd w=2u l=77.1u ; matches the array's ends
xdummy2 gnd gnd gnd rppd w=2u l=77.1u ; matches the array's ends

* feed-forward zero
xcff fb vsense cap_cmim w=18.2u l=18.2u ; 0.5 pF, zero near 5 MHz against 60 kOhm, bottom plate on vsense
.ends snel_divider
