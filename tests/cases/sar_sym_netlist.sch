v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Netlisting test of xschem/lagaz_sar.sym (tests/test_sar_cosim.py): x1 must netlist as one line that instantiates lagaz_sar with the pins in the subcircuit's order.} -300 -260 0 0 0.3 0.3 {}
C {lagaz_sar.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -100 -140 0 0 {name=p1 lab=clk}
C {ipin.sym} -100 -120 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -100 -100 0 0 {name=p3 lab=cmp}
C {opin.sym} 100 -140 0 0 {name=p4 lab=smp}
C {opin.sym} 100 -120 0 0 {name=p5 lab=az}
C {opin.sym} 100 -100 0 0 {name=p6 lab=en}
C {opin.sym} 100 -80 0 0 {name=p7 lab=hi[8:0]}
C {opin.sym} 100 -60 0 0 {name=p8 lab=lo[8:0]}
C {opin.sym} 100 -40 0 0 {name=p9 lab=t[6:0]}
C {opin.sym} 100 -20 0 0 {name=p10 lab=cal_done}
C {opin.sym} 100 0 0 0 {name=p11 lab=dout[9:0]}
C {opin.sym} 100 20 0 0 {name=p12 lab=dvalid}
C {iopin.sym} 0 -180 3 0 {name=p13 lab=vdd}
C {iopin.sym} 0 60 1 0 {name=p14 lab=vss}
