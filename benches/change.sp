SNEL output code change

* Step from the code to its partner at 20 us and back at 60 us: 011 and 100
* (1.5 and 0.9 V), 010 and 001 (1.385 and 1.286 V, both bits change).
.include fixture.sp
.param code_next={code==3 ? 4 : code==4 ? 3 : code==2 ? 1 : code==1 ? 2 : code}
.param t_change=20u
.param t_back=60u
vsupply supply 0 {vdd}
vbreak vsense sense_tap 0
ibench 0 sinkgate {iload}

.control
tran 5n 100u 0 20n
set wr_singlescale
set wr_vecnames
wrdata change.txt v(vout) v(level)
.endc
.end
