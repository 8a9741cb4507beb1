v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vin dir=in}
L 7 -100 0 -80 0 {}
T {vin} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=top dir=inout}
L 7 80 0 100 0 {}
T {top} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=smp dir=in}
L 7 -100 20 -80 20 {}
T {smp} -75 14 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 7 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 7 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
T {bootstrapped top-plate switch} -60 105 0 0 0.15 0.15 {}
