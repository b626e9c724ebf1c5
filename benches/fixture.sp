* SNEL bench fixture

.include ../cells/snel_core.sp
.include ../cells/snel.sp
.include ../cells/snel_pass.sp

* supply feed and reference
rsupply supply vin 0.5
vreference refsrc 0 0.6
rreference refsrc vref 10k

* regulator, sensed at the load
xdut vin vref vout vsense 0 snel
xwire_sense vout sense_tap Rparasitic r=1
xwire_sense_c sense_tap 0 cparasitic c=50f

* load sink, mirrored from the bench current at sinkgate
xsinkref sinkgate sinkgate 0 0 sg13_hv_nmos w=800u l=2u ng=16 as=167p ad=152p ps=906.7u pd=806.1u
xsink vout sinkgate 0 0 sg13_hv_nmos w=800u l=2u ng=16 as=167p ad=152p ps=906.7u pd=806.1u
