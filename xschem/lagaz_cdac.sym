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
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 97.5 -2.5 102.5 2.5 {name=top dir=inout}
L 7 80 0 100 0 {}
T {top} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=dn[8:0] dir=in}
L 7 -100 0 -80 0 {}
T {dn[8:0]} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=up[8:0] dir=in}
L 7 -100 20 -80 20 {}
T {up[8:0]} -75 14 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vref dir=inout}
L 7 80 20 100 20 {}
T {vref} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 7 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 7 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
T {split-MSB capacitor array, one side} -60 125 0 0 0.15 0.15 {}
