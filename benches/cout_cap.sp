SNEL output capacitor value

* drawn capacitor alone, driven across its plates
vdrive vout 0 dc 0 ac 1
xcout vout 0 snel_cout

.control
ac dec 10 100k 10meg
let cap_pf = -1e12 * imag(i(vdrive)) / (2 * pi * frequency)
meas ac cout_pf find cap_pf at=1meg
.endc

.end
