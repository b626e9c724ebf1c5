SNEL release of an output short

* Close an hv NMOS switch from vout to gnd at 1 us with a 1 us edge, open it at
* 8 us with a 1 us edge, then close it again at 60 us and open it at 68 us in 1 ns.
.include fixture.sp
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}
vdrive drive 0 pwl(0 0 1u 0 2u 3.3 8u 3.3 9u 0 60u 0 61u 3.3 68u 3.3 68.001u 0)
rdrive drive short_gate 10
xshort vout short_gate short_source 0 sg13_hv_nmos w=400u l=0.45u ng=40 as=72p ad=68p ps=447.2u pd=426.8u
vmeter short_source 0 0

.control
tran 5n 80u 0 20n
let short_ma = 1e3*i(vmeter)
set wr_singlescale
set wr_vecnames
wrdata release.txt v(vout) v(level)
wrdata release_short.txt short_ma
.endc
.end
