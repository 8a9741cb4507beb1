v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lagaz_boot: bootstrapped NMOS top-plate switch (Abo-Gray style), on while smp = 1} -400 -960 0 0 0.5 0.5 {}
T {Off (smp = 0): MNB grounds cb, MPC charges ct to VDD, g = 0 through MND1/MND2, MPQ holds p = ct so MPG is off.} -400 -920 0 0 0.3 0.3 {}
T {On (smp = 1): MNK kicks p low, MPG joins ct to g, MNI lifts cb to vin, so g = vin + about 0.8 VDD (Cb against the parasitics of g and ct).} -400 -890 0 0 0.3 0.3 {}
T {MNP (gate g) then holds p = cb = vin, so MPG sees no more than the boost; MPX holds x at VDD, so MND1 sees g - VDD (below VDD) while on.} -400 -860 0 0 0.3 0.3 {}
T {Off edge: smpb opens MND2 first (MND1 is wide, so x stays near VDD - Vt while g falls); MNB follows two inverters later, after MSW and MNI are off,} -400 -830 0 0 0.3 0.3 {}
T {so the input is not pulled while the switch still conducts. Every NMOS body is vss; every PMOS well on ct is the highest node of that device.} -400 -800 0 0 0.3 0.3 {}
C {ipin.sym} -350 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} -350 -460 0 0 {name=p2 lab=top}
C {ipin.sym} -350 -420 0 0 {name=p3 lab=smp}
C {iopin.sym} -350 -380 0 0 {name=p4 lab=vdd}
C {iopin.sym} -350 -340 0 0 {name=p5 lab=vss}
T {the switch and its input side} -40 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MSW l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=1.44p ad=1.44p ps=9.44u pd=9.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -330 20 -350 {lab=vin}
C {lab_pin.sym} 20 -350 3 0 {name=l1 sig_type=std_logic lab=vin}
N 20 -270 20 -250 {lab=top}
C {lab_pin.sym} 20 -250 1 0 {name=l2 sig_type=std_logic lab=top}
N -20 -300 -40 -300 {lab=g}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=g}
N 20 -300 40 -300 {lab=vss}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=vss}
T {main switch: W 6u in 3 fingers; tau = (Ron + 100
ohm) x 2.2 pF = 0.5-1.2 ns over 0.15-1.05 V and
corners} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -330 620 -350 {lab=vin}
C {lab_pin.sym} 620 -350 3 0 {name=l5 sig_type=std_logic lab=vin}
N 620 -270 620 -250 {lab=cb}
C {lab_pin.sym} 620 -250 1 0 {name=l6 sig_type=std_logic lab=cb}
N 580 -300 560 -300 {lab=g}
C {lab_pin.sym} 560 -300 0 0 {name=l7 sig_type=std_logic lab=g}
N 620 -300 640 -300 {lab=vss}
C {lab_pin.sym} 640 -300 2 0 {name=l8 sig_type=std_logic lab=vss}
T {lifts cb to vin while on: 1u charges the bottom
of Cb in about 0.1 ns} 650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -330 1220 -350 {lab=cb}
C {lab_pin.sym} 1220 -350 3 0 {name=l9 sig_type=std_logic lab=cb}
N 1220 -270 1220 -250 {lab=vss}
C {lab_pin.sym} 1220 -250 1 0 {name=l10 sig_type=std_logic lab=vss}
N 1180 -300 1160 -300 {lab=smpbd}
C {lab_pin.sym} 1160 -300 0 0 {name=l11 sig_type=std_logic lab=smpbd}
N 1220 -300 1240 -300 {lab=vss}
C {lab_pin.sym} 1240 -300 2 0 {name=l12 sig_type=std_logic lab=vss}
T {grounds cb in the off phase; gate delayed by
MNI2/MNI3 so it acts after MSW is off} 1250 -320 0 0 0.2 0.2 {}
T {the boost capacitor and the PMOS on ct} -40 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
N 0 -30 0 -50 {lab=ct}
C {lab_pin.sym} 0 -50 3 0 {name=l13 sig_type=std_logic lab=ct}
N 0 30 0 50 {lab=cb}
C {lab_pin.sym} 0 50 1 0 {name=l14 sig_type=std_logic lab=cb}
T {Cb 10.6u square cmim, 170 fF: boost
about 0.79 VDD at ff, so g - top stays
below 1.65 V when top is at vcm and vin
at 1.05 V} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -30 620 -50 {lab=vdd}
C {lab_pin.sym} 620 -50 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 620 30 620 50 {lab=ct}
C {lab_pin.sym} 620 50 1 0 {name=l16 sig_type=std_logic lab=ct}
N 580 0 560 0 {lab=g}
C {lab_pin.sym} 560 0 0 0 {name=l17 sig_type=std_logic lab=g}
N 620 0 640 0 {lab=ct}
C {lab_pin.sym} 640 0 2 0 {name=l18 sig_type=std_logic lab=ct}
T {charges ct to VDD while g = 0; off while g = ct;
well on ct} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 -30 1220 -50 {lab=ct}
C {lab_pin.sym} 1220 -50 3 0 {name=l19 sig_type=std_logic lab=ct}
N 1220 30 1220 50 {lab=g}
C {lab_pin.sym} 1220 50 1 0 {name=l20 sig_type=std_logic lab=g}
N 1180 0 1160 0 {lab=p}
C {lab_pin.sym} 1160 0 0 0 {name=l21 sig_type=std_logic lab=p}
N 1220 0 1240 0 {lab=ct}
C {lab_pin.sym} 1240 0 2 0 {name=l22 sig_type=std_logic lab=ct}
T {joins ct to g while p is low; 1u lifts g (about
25 fF) in 0.2 ns} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1820 -30 1820 -50 {lab=ct}
C {lab_pin.sym} 1820 -50 3 0 {name=l23 sig_type=std_logic lab=ct}
N 1820 30 1820 50 {lab=p}
C {lab_pin.sym} 1820 50 1 0 {name=l24 sig_type=std_logic lab=p}
N 1780 0 1760 0 {lab=g}
C {lab_pin.sym} 1760 0 0 0 {name=l25 sig_type=std_logic lab=g}
N 1820 0 1840 0 {lab=ct}
C {lab_pin.sym} 1840 0 2 0 {name=l26 sig_type=std_logic lab=ct}
T {holds p = ct while g is low, so MPG is off in
the off phase; small, MNK overpowers it at the
on edge} 1850 -20 0 0 0.2 0.2 {}
T {the gate of MPG} -40 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 270 20 250 {lab=vdd}
C {lab_pin.sym} 20 250 3 0 {name=l27 sig_type=std_logic lab=vdd}
N 20 330 20 350 {lab=p}
C {lab_pin.sym} 20 350 1 0 {name=l28 sig_type=std_logic lab=p}
N -20 300 -40 300 {lab=smp}
C {lab_pin.sym} -40 300 0 0 {name=l29 sig_type=std_logic lab=smp}
N 20 300 40 300 {lab=vdd}
C {lab_pin.sym} 40 300 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {pulls p to VDD at the off edge, so MPG weakens
before MPQ takes over} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 270 620 250 {lab=p}
C {lab_pin.sym} 620 250 3 0 {name=l31 sig_type=std_logic lab=p}
N 620 330 620 350 {lab=cb}
C {lab_pin.sym} 620 350 1 0 {name=l32 sig_type=std_logic lab=cb}
N 580 300 560 300 {lab=smp}
C {lab_pin.sym} 560 300 0 0 {name=l33 sig_type=std_logic lab=smp}
N 620 300 640 300 {lab=vss}
C {lab_pin.sym} 640 300 2 0 {name=l34 sig_type=std_logic lab=vss}
T {on-edge kick: p to cb (still 0), turns MPG on;
wider than MPQ} 650 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 270 1220 250 {lab=p}
C {lab_pin.sym} 1220 250 3 0 {name=l35 sig_type=std_logic lab=p}
N 1220 330 1220 350 {lab=cb}
C {lab_pin.sym} 1220 350 1 0 {name=l36 sig_type=std_logic lab=cb}
N 1180 300 1160 300 {lab=g}
C {lab_pin.sym} 1160 300 0 0 {name=l37 sig_type=std_logic lab=g}
N 1220 300 1240 300 {lab=vss}
C {lab_pin.sym} 1240 300 2 0 {name=l38 sig_type=std_logic lab=vss}
T {gate g: holds p = cb = vin in the on phase (MNK
alone would stop at VDD - Vt)} 1250 280 0 0 0.2 0.2 {}
T {the discharge path of g} -40 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MND1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 20 550 {lab=g}
C {lab_pin.sym} 20 550 3 0 {name=l39 sig_type=std_logic lab=g}
N 20 630 20 650 {lab=x}
C {lab_pin.sym} 20 650 1 0 {name=l40 sig_type=std_logic lab=x}
N -20 600 -40 600 {lab=vdd}
C {lab_pin.sym} -40 600 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 20 600 40 600 {lab=vss}
C {lab_pin.sym} 40 600 2 0 {name=l42 sig_type=std_logic lab=vss}
T {cascode of the discharge path, gate VDD: 10 x
MND2, so x stays near VDD - Vt while g falls
from vin + boost (Vds 1.49 V at ss_cold; with
2u/0.5u it was 1.55 V)} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 570 620 550 {lab=x}
C {lab_pin.sym} 620 550 3 0 {name=l43 sig_type=std_logic lab=x}
N 620 630 620 650 {lab=vss}
C {lab_pin.sym} 620 650 1 0 {name=l44 sig_type=std_logic lab=vss}
N 580 600 560 600 {lab=smpb}
C {lab_pin.sym} 560 600 0 0 {name=l45 sig_type=std_logic lab=smpb}
N 620 600 640 600 {lab=vss}
C {lab_pin.sym} 640 600 2 0 {name=l46 sig_type=std_logic lab=vss}
T {discharge switch; narrow, it sets the discharge
current: MSW opens 0.4-0.5 ns after smp falls} 650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 570 1220 550 {lab=vdd}
C {lab_pin.sym} 1220 550 3 0 {name=l47 sig_type=std_logic lab=vdd}
N 1220 630 1220 650 {lab=x}
C {lab_pin.sym} 1220 650 1 0 {name=l48 sig_type=std_logic lab=x}
N 1180 600 1160 600 {lab=smpb}
C {lab_pin.sym} 1160 600 0 0 {name=l49 sig_type=std_logic lab=smpb}
N 1220 600 1240 600 {lab=vdd}
C {lab_pin.sym} 1240 600 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {holds x at VDD in the on phase, so MND1 sees g -
VDD, not g - (VDD - Vt)} 1250 580 0 0 0.2 0.2 {}
T {the local inverters: smpb = not smp, then two more for smpbd, the delayed gate of MNB} -40 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 820 20 800 {lab=vdd}
C {lab_pin.sym} 20 800 3 0 {name=l51 sig_type=std_logic lab=vdd}
N 20 850 40 850 {lab=vdd}
C {lab_pin.sym} 40 850 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 970 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1000 20 1020 {lab=vss}
C {lab_pin.sym} 20 1020 1 0 {name=l53 sig_type=std_logic lab=vss}
N 20 970 40 970 {lab=vss}
C {lab_pin.sym} 40 970 2 0 {name=l54 sig_type=std_logic lab=vss}
N 20 880 20 910 {lab=smpb}
N 20 910 20 940 {lab=smpb}
N 20 910 100 910 {lab=smpb}
C {lab_pin.sym} 100 910 2 0 {name=l55 sig_type=std_logic lab=smpb}
N -20 850 -40 850 {lab=smp}
N -40 850 -40 910 {lab=smp}
N -40 910 -40 970 {lab=smp}
N -40 970 -20 970 {lab=smp}
N -40 910 -80 910 {lab=smp}
C {lab_pin.sym} -80 910 0 0 {name=l56 sig_type=std_logic lab=smp}
T {smpb = not smp} 150 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 850 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 820 620 800 {lab=vdd}
C {lab_pin.sym} 620 800 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 620 850 640 850 {lab=vdd}
C {lab_pin.sym} 640 850 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 970 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 1000 620 1020 {lab=vss}
C {lab_pin.sym} 620 1020 1 0 {name=l59 sig_type=std_logic lab=vss}
N 620 970 640 970 {lab=vss}
C {lab_pin.sym} 640 970 2 0 {name=l60 sig_type=std_logic lab=vss}
N 620 880 620 910 {lab=s2}
N 620 910 620 940 {lab=s2}
N 620 910 700 910 {lab=s2}
C {lab_pin.sym} 700 910 2 0 {name=l61 sig_type=std_logic lab=s2}
N 580 850 560 850 {lab=smpb}
N 560 850 560 910 {lab=smpb}
N 560 910 560 970 {lab=smpb}
N 560 970 580 970 {lab=smpb}
N 560 910 520 910 {lab=smpb}
C {lab_pin.sym} 520 910 0 0 {name=l62 sig_type=std_logic lab=smpb}
T {two inverters: delay for MNB} 750 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 850 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 820 1220 800 {lab=vdd}
C {lab_pin.sym} 1220 800 3 0 {name=l63 sig_type=std_logic lab=vdd}
N 1220 850 1240 850 {lab=vdd}
C {lab_pin.sym} 1240 850 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 970 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1220 1000 1220 1020 {lab=vss}
C {lab_pin.sym} 1220 1020 1 0 {name=l65 sig_type=std_logic lab=vss}
N 1220 970 1240 970 {lab=vss}
C {lab_pin.sym} 1240 970 2 0 {name=l66 sig_type=std_logic lab=vss}
N 1220 880 1220 910 {lab=smpbd}
N 1220 910 1220 940 {lab=smpbd}
N 1220 910 1300 910 {lab=smpbd}
C {lab_pin.sym} 1300 910 2 0 {name=l67 sig_type=std_logic lab=smpbd}
N 1180 850 1160 850 {lab=s2}
N 1160 850 1160 910 {lab=s2}
N 1160 910 1160 970 {lab=s2}
N 1160 970 1180 970 {lab=s2}
N 1160 910 1120 910 {lab=s2}
C {lab_pin.sym} 1120 910 0 0 {name=l68 sig_type=std_logic lab=s2}
T {smpbd to MNB} 1350 920 0 0 0.2 0.2 {}
T {estimated wire and well loads} -40 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CPG model=cparasitic C=5f spiceprefix=X}
N 0 1220 0 1200 {lab=g}
C {lab_pin.sym} 0 1200 3 0 {name=l75 sig_type=std_logic lab=g}
N 0 1280 0 1300 {lab=vss}
C {lab_pin.sym} 0 1300 1 0 {name=l76 sig_type=std_logic lab=vss}
T {est. wire load of g (5 fF)} 30 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1250 0 0 {name=CPCT model=cparasitic C=5f spiceprefix=X}
N 600 1220 600 1200 {lab=ct}
C {lab_pin.sym} 600 1200 3 0 {name=l77 sig_type=std_logic lab=ct}
N 600 1280 600 1300 {lab=vss}
C {lab_pin.sym} 600 1300 1 0 {name=l78 sig_type=std_logic lab=vss}
T {est. wire and n-well load of ct (5 fF):
three wells on ct} 630 1230 0 0 0.2 0.2 {}
