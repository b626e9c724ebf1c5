* SNEL bench fixture

.include ../cells/snel_core.sp
.include ../cells/snel.sp
.include ../cells/snel_pass.sp
.include ../cells/snel_cout.sp

* supply feed and reference
rsupply supply vin 0.5
vreference refsrc 0 0.6
rreference refsrc vref 10k

* output code from 1.2 V logic, 10 ns edges
* The pins follow code, then code_next from t_change and code again from t_back.
.param code=0
.param code_next={code}
.param t_change=1
.param t_back=2
.param t_edge=10n
.param vlogic=1.2
.param level0={vlogic*(code - 2*floor(code/2))}
.param level1={vlogic*(floor(code/2) - 2*floor(code/4))}
.param level2={vlogic*floor(code/4)}
.param next0={vlogic*(code_next - 2*floor(code_next/2))}
.param next1={vlogic*(floor(code_next/2) - 2*floor(code_next/4))}
.param next2={vlogic*floor(code_next/4)}
vlogic0 logic0 0 pwl(0 {level0} {t_change} {level0} {t_change+t_edge} {next0} {t_back} {next0} {t_back+t_edge} {level0})
vlogic1 logic1 0 pwl(0 {level1} {t_change} {level1} {t_change+t_edge} {next1} {t_back} {next1} {t_back+t_edge} {level1})
vlogic2 logic2 0 pwl(0 {level2} {t_change} {level2} {t_change+t_edge} {next2} {t_back} {next2} {t_back+t_edge} {level2})
rlogic0 logic0 vsel0 1k
rlogic1 logic1 vsel1 1k
rlogic2 logic2 vsel2 1k

* exact output level of each code, 0.6 V x 30 / tap, for the benches to judge against
.param tap={code==4 ? 20 : code>4 ? 23-code : 15-code}
.param tap_next={code_next==4 ? 20 : code_next>4 ? 23-code_next : 15-code_next}
.param vcode={18/tap}
.param vcode_next={18/tap_next}
vlevel level 0 pwl(0 {vcode} {t_change} {vcode} {t_change+t_edge} {vcode_next} {t_back} {vcode_next} {t_back+t_edge} {vcode})

* regulator, sensed at the load
xdut vin vref vout vsense vsel0 vsel1 vsel2 0 snel
xwire_sense vout sense_tap Rparasitic r=1
xwire_sense_c sense_tap 0 cparasitic c=50f

* load sink, mirrored from the bench current at sinkgate, with a meter
xsinkref sinkgate sinkgate 0 0 sg13_hv_nmos w=800u l=2u ng=16 as=167p ad=152p ps=906.7u pd=806.1u
vload vout sink_drain 0
xsink sink_drain sinkgate 0 0 sg13_hv_nmos w=800u l=2u ng=16 as=167p ad=152p ps=906.7u pd=806.1u
