v {xschem version=3.4.7 file_version=1.2
* SNEL regulator
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vin dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vref dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vout dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vsense dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vsel0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vsel1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vsel2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=gnd dir=inout}
T {vin} -7.5 -55 0 0 0.2 0.2 {}
T {vref} -75 -47.5 0 0 0.2 0.2 {}
T {vout} 75 -27.5 0 1 0.2 0.2 {}
T {vsense} 75 12.5 0 1 0.2 0.2 {}
T {vsel0} -75 -7.5 0 0 0.2 0.2 {}
T {vsel1} -75 12.5 0 0 0.2 0.2 {}
T {vsel2} -75 32.5 0 0 0.2 0.2 {}
T {gnd} -7.5 42.5 0 0 0.2 0.2 {}
T {@symname} -20 -25 0 0 0.3 0.3 {}
T {@name} -20 5 0 0 0.2 0.2 {}
