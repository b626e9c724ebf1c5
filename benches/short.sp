SNEL output short

* Close an hv NMOS switch from vout to gnd at 2 us with a 1 us edge and hold it.
.include fixture.sp
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}
vdrive drive 0 pwl(0 0 2u 0 3u 3.3)
rdrive drive short_gate 1k
xshort vout short_gate short_source 0 sg13_hv_nmos w=400u l=0.45u ng=40 as=72p ad=68p ps=447.2u pd=426.8u
vmeter short_source 0 0

.control
tran 20n 14u 0 20n
let short_ma = 1e3*i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata short.txt short_ma
.endc
.end
