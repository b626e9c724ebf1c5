* snel_pass, extracted by Magic
.subckt snel_pass vin gate vout
* 250 single fingers merged into 1 by snel.fingers
Xm0 vout gate vin vin sg13_hv_pmos w=2500u l=0.5u ng=250 ad=475p as=490p pd=2595u ps=2698u pre_layout=1
Cw0 gate vin 3.1296e-13
Cw1 gate vout 9.92041e-14
Cw2 vin vout 5.161e-13
.ends snel_pass
