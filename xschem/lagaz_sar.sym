v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist lagaz_sar"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -160 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=clk dir=in}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=rst_n dir=in}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=cmp dir=in}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=smp dir=out}
L 4 80 -120 100 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=az dir=out}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=en dir=out}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=hi[8:0] dir=out}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=lo[8:0] dir=out}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=t[6:0] dir=out}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=cal_done dir=out}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=dout[9:0] dir=out}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=dvalid dir=out}
L 4 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {clk} -75 -146 0 0 0.2 0.2 {}
T {rst_n} -75 -126 0 0 0.2 0.2 {}
T {cmp} -75 -106 0 0 0.2 0.2 {}
T {smp} 75 -146 0 1 0.2 0.2 {}
T {az} 75 -126 0 1 0.2 0.2 {}
T {en} 75 -106 0 1 0.2 0.2 {}
T {hi[8:0]} 75 -86 0 1 0.2 0.2 {}
T {lo[8:0]} 75 -66 0 1 0.2 0.2 {}
T {t[6:0]} 75 -46 0 1 0.2 0.2 {}
T {cal_done} 75 -26 0 1 0.2 0.2 {}
T {dout[9:0]} 75 -6 0 1 0.2 0.2 {}
T {dvalid} 75 14 0 1 0.2 0.2 {}
T {vdd} 5 -156 0 0 0.2 0.2 {}
T {vss} 5 24 0 0 0.2 0.2 {}
T {@name} 85 -180 0 0 0.2 0.2 {}
T {lagaz_sar (d_cosim, rtl/lagaz_sar.spice)} -80 45 0 0 0.2 0.2 {}
