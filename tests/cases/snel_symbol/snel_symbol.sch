v {xschem version=3.4.7 file_version=1.2
* SNEL symbol placement
}
G {}
K {}
V {}
S {}
E {}
C {snel.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=top_vin}
C {iopin.sym} -100 -40 2 0 {name=p2 lab=top_vref}
C {iopin.sym} 100 -20 0 0 {name=p3 lab=top_vout}
C {iopin.sym} 100 20 0 0 {name=p4 lab=top_vsense}
C {iopin.sym} -100 0 2 0 {name=p5 lab=top_vsel0}
C {iopin.sym} -100 20 2 0 {name=p6 lab=top_vsel1}
C {iopin.sym} -100 40 2 0 {name=p7 lab=top_vsel2}
C {iopin.sym} 0 80 1 0 {name=p8 lab=top_gnd}
