v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -180 140 -180 {}
L 4 140 -180 140 180 {}
L 4 140 180 -140 180 {}
L 4 -140 180 -140 -180 {}
L 4 -160 -140 -140 -140 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 0 -140 0 {}
L 4 -160 40 -140 40 {}
L 4 -160 100 -140 100 {}
L 4 140 -140 160 -140 {}
L 4 140 -100 160 -100 {}
L 4 -160 140 -140 140 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=inp dir=in}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inn dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=clk dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=en dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=az dir=in}
B 5 -162.5 97.5 -157.5 102.5 {name=t[6:0] dir=in}
B 5 157.5 -142.5 162.5 -137.5 {name=outp dir=out}
B 5 157.5 -102.5 162.5 -97.5 {name=outn dir=out}
B 5 -162.5 137.5 -157.5 142.5 {name=vref dir=inout}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {inp} -135 -147 0 0 0.2 0.2 {}
T {inn} -135 -107 0 0 0.2 0.2 {}
T {clk} -135 -47 0 0 0.2 0.2 {}
T {en} -135 -7 0 0 0.2 0.2 {}
T {az} -135 33 0 0 0.2 0.2 {}
T {t[6:0]} -135 93 0 0 0.2 0.2 {}
T {vref} -135 133 0 0 0.2 0.2 {}
T {outp} 135 -147 0 1 0.2 0.2 {}
T {outn} 135 -107 0 1 0.2 0.2 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
T {lagaz_comp} -50 -20 0 0 0.3 0.3 {}
T {@name} 80 185 0 0 0.2 0.2 {}
