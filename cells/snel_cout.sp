* SNEL output capacitor

.subckt snel_cout vout gnd

* eight plates, top plate on vout and Metal5 plate on gnd
xcout1 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF, an eighth of the 50 pF output capacitor
xcout2 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF, the bcs corner leaves 45.0 pF of the eight, so none may shrink
xcout3 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate of the 50 pF
xcout4 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate of the 50 pF
xcout5 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate of the 50 pF
xcout6 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate of the 50 pF
xcout7 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate of the 50 pF
xcout8 vout gnd cap_cmim w=64.5u l=64.5u ; 6.25 pF plate of the 50 pF

.ends snel_cout
