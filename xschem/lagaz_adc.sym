v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -140 160 -140 {}
L 4 160 -140 160 140 {}
L 4 160 140 -160 140 {}
L 4 -160 140 -160 -140 {}
L 4 -180 -100 -160 -100 {}
L 4 -180 -60 -160 -60 {}
L 4 -180 0 -160 0 {}
L 4 -180 40 -160 40 {}
L 4 -180 100 -160 100 {}
L 4 160 -100 180 -100 {}
L 4 160 -60 180 -60 {}
L 4 160 -20 180 -20 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -182.5 -102.5 -177.5 -97.5 {name=vinp dir=in}
B 5 -182.5 -62.5 -177.5 -57.5 {name=vinn dir=in}
B 5 -182.5 -2.5 -177.5 2.5 {name=clk dir=in}
B 5 -182.5 37.5 -177.5 42.5 {name=rst_n dir=in}
B 5 177.5 -102.5 182.5 -97.5 {name=dout[9:0] dir=out}
B 5 177.5 -62.5 182.5 -57.5 {name=dvalid dir=out}
B 5 177.5 -22.5 182.5 -17.5 {name=cal_done dir=out}
B 5 -182.5 97.5 -177.5 102.5 {name=vref dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vinp} -155 -107 0 0 0.2 0.2 {}
T {vinn} -155 -67 0 0 0.2 0.2 {}
T {clk} -155 -7 0 0 0.2 0.2 {}
T {rst_n} -155 33 0 0 0.2 0.2 {}
T {vref} -155 93 0 0 0.2 0.2 {}
T {dout[9:0]} 155 -107 0 1 0.2 0.2 {}
T {dvalid} 155 -67 0 1 0.2 0.2 {}
T {cal_done} 155 -27 0 1 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 120 0 0 0.2 0.2 {}
T {Lagaz 10-bit SAR ADC} -80 -20 0 0 0.3 0.3 {}
T {@name} 100 145 0 0 0.2 0.2 {}
