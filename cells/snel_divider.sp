* SNEL feedback divider

.subckt snel_divider vsense fb tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap20 gnd

* string of 30 units, vsense to gnd
* A tap n units above gnd sets vout = 0.6 V x 30 / n, an exact unit ratio.
xunit30 vsense unit29 gnd rppd w=2u l=30.7u ; 4002 Ohm, 120 kOhm in all for 10 uA at 1.2 V
xunit29 unit29 unit28 gnd rppd w=2u l=30.7u ; 2 um wide, 61 um2 per unit keeps the 0.12 % ratio spread
xunit28 unit28 unit27 gnd rppd w=2u l=30.7u ; unit
xunit27 unit27 unit26 gnd rppd w=2u l=30.7u ; unit
xunit26 unit26 unit25 gnd rppd w=2u l=30.7u ; unit
xunit25 unit25 unit24 gnd rppd w=2u l=30.7u ; unit
xunit24 unit24 unit23 gnd rppd w=2u l=30.7u ; unit
xunit23 unit23 unit22 gnd rppd w=2u l=30.7u ; unit
xunit22 unit22 unit21 gnd rppd w=2u l=30.7u ; unit
xunit21 unit21 tap20 gnd rppd w=2u l=30.7u ; unit
xunit20 tap20 unit19 gnd rppd w=2u l=30.7u ; unit
xunit19 unit19 tap18 gnd rppd w=2u l=30.7u ; unit
xunit18 tap18 tap17 gnd rppd w=2u l=30.7u ; unit
xunit17 tap17 tap16 gnd rppd w=2u l=30.7u ; unit
xunit16 tap16 tap15 gnd rppd w=2u l=30.7u ; unit
xunit15 tap15 tap14 gnd rppd w=2u l=30.7u ; unit
xunit14 tap14 tap13 gnd rppd w=2u l=30.7u ; unit
xunit13 tap13 tap12 gnd rppd w=2u l=30.7u ; unit
xunit12 tap12 unit11 gnd rppd w=2u l=30.7u ; unit
xunit11 unit11 unit10 gnd rppd w=2u l=30.7u ; unit
xunit10 unit10 unit9 gnd rppd w=2u l=30.7u ; unit
xunit9 unit9 unit8 gnd rppd w=2u l=30.7u ; unit
xunit8 unit8 unit7 gnd rppd w=2u l=30.7u ; unit
xunit7 unit7 unit6 gnd rppd w=2u l=30.7u ; unit
xunit6 unit6 unit5 gnd rppd w=2u l=30.7u ; unit
xunit5 unit5 unit4 gnd rppd w=2u l=30.7u ; unit
xunit4 unit4 unit3 gnd rppd w=2u l=30.7u ; unit
xunit3 unit3 unit2 gnd rppd w=2u l=30.7u ; unit
xunit2 unit2 unit1 gnd rppd w=2u l=30.7u ; unit
xunit1 unit1 gnd gnd rppd w=2u l=30.7u ; unit

* end dummies
xdummy1 gnd gnd gnd rppd w=2u l=30.7u ; matches the array's ends
xdummy2 gnd gnd gnd rppd w=2u l=30.7u ; matches the array's ends
xdummy3 gnd gnd gnd rppd w=2u l=30.7u ; matches the array's ends
xdummy4 gnd gnd gnd rppd w=2u l=30.7u ; matches the array's ends
xdummy5 gnd gnd gnd rppd w=2u l=30.7u ; fills row A's middle slot, under units 15 and 16

* feed-forward zero, across the upper string to the selected tap
xcff fb vsense cap_cmim w=25.7u l=25.7u ; 1.0 pF, zero near 4 MHz against the 40 kOhm above tap 20 at the 0.9 V code, bottom plate on vsense

.ends snel_divider
