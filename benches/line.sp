SNEL supply step

* Step the input by 0.3 V inside the input range, then from 2.2 to 3.6 V,
* each up and down with 1 us edges. The slow move at 100 us is not judged.
.param vlow={min(vdd, 3.3)}
.param vhigh={vlow + 0.3}
.include fixture.sp
vsupply supply 0 pwl(0 {vlow} 20u {vlow} 21u {vhigh} 60u {vhigh} 61u {vlow} 100u {vlow} 110u 2.2 140u 2.2 141u 3.6 180u 3.6 181u 2.2 220u 2.2)
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
tran 5n 220u 0 20n
let follower_vsg = v(xdut.gate) - v(xdut.xcore.ea)
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vout)
wrdata line_follower.txt follower_vsg
.endc
.end
