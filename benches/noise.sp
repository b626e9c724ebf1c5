SNEL output noise

.options sparse
.include fixture.sp
vsupply supply 0 {vdd} ac 1
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
noise v(vout) vsupply dec 20 10 100k
setplot noise2
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
