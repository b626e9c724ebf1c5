* three fingers of a pass device and one switch, written in Magic's form
.subckt block vin gate vout en gnd
X0 vout gate vin vin sg13_hv_pmos ad=1.9p pd=10.38u as=1.5p ps=10.3u w=10u l=0.5u pre_layout=0
X1 vin gate vout vin sg13_hv_pmos ad=1.5p pd=10.3u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X2 vout gate vin vin sg13_hv_pmos ad=1.9p pd=10.38u as=1.5p ps=10.3u w=10u l=0.5u pre_layout=0
X3 vout en gnd gnd sg13_hv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
C0 gate vin 12.5f
C1 vout gnd 3e-13
.ends block
