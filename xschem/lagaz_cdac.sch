v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lagaz_cdac: one side of the split-MSB array, 2 x (256,128,...,1) + 2 dummies = 1024 cap_cmim units of 1.15 um square (2.17 fF)} -600 -1000 0 0 0.5 0.5 {}
T {A half (CAk): bottom plates start at VREF; dn[k] = 1 takes them to GND through one inverter whose output stage is between GND and VREF.} -600 -960 0 0 0.3 0.3 {}
T {B half (CBk): bottom plates start at GND; up[k] = 1 takes them to VREF through two stages, the last between GND and VREF (non-inverting).} -600 -930 0 0 0.3 0.3 {}
T {Top-plate step of weight k: +-VREF x 2^k / (1024 + Cp/Cu) units. Output PMOS wells on vref; with dn or up at VDD (1.32 V) the PMOS gate is above its source (0.9 V): off.} -600 -900 0 0 0.3 0.3 {}
T {Driver widths scale with the weight down to the kit minimum (0.15 um): MSB NMOS 1 um, PMOS 2 um; tau of the MSB bottom net (555 fF in series with the rest, plus wire) about 1 ns.} -600 -870 0 0 0.3 0.3 {}
T {Estimated wire loads (cparasitic): top plate 15 fF (about 0.7 % of C_side; the boot switch and the comparator input add theirs), each bottom net 5 fF + 0.35 fF per unit.} -600 -840 0 0 0.3 0.3 {}
C {iopin.sym} -550 -760 0 0 {name=p1 lab=top}
C {ipin.sym} -550 -720 0 0 {name=p2 lab=dn[8:0]}
C {ipin.sym} -550 -680 0 0 {name=p3 lab=up[8:0]}
C {iopin.sym} -550 -640 0 0 {name=p4 lab=vref}
C {iopin.sym} -550 -600 0 0 {name=p5 lab=vdd}
C {iopin.sym} -550 -560 0 0 {name=p6 lab=vss}
T {A half: units of weight k
between top and ba k, and
the wire load of ba k
(5 fF + 0.35 fF a unit)} -560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=CA8[255:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 0 -480 0 -500 {lab=top}
C {lab_pin.sym} 0 -500 3 0 {name=l1 sig_type=std_logic lab=top}
N 0 -420 0 -400 {lab=ba8}
C {lab_pin.sym} 0 -400 1 0 {name=l2 sig_type=std_logic lab=ba8}
T {256 units} 30 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 -450 0 0 {name=CPA8 model=cparasitic C=94.6f spiceprefix=X}
N 120 -480 120 -500 {lab=ba8}
C {lab_pin.sym} 120 -500 3 0 {name=l3 sig_type=std_logic lab=ba8}
N 120 -420 120 -400 {lab=vss}
C {lab_pin.sym} 120 -400 1 0 {name=l4 sig_type=std_logic lab=vss}
T {A driver PMOS, source and
well on VREF: w = 2u x 2^(k-8),
at least 0.15u} -560 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MPA8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -280 20 -300 {lab=vref}
C {lab_pin.sym} 20 -300 3 0 {name=l5 sig_type=std_logic lab=vref}
N 20 -220 20 -200 {lab=ba8}
C {lab_pin.sym} 20 -200 1 0 {name=l6 sig_type=std_logic lab=ba8}
N -20 -250 -40 -250 {lab=dn[8]}
C {lab_pin.sym} -40 -250 0 0 {name=l7 sig_type=std_logic lab=dn[8]}
N 20 -250 40 -250 {lab=vref}
C {lab_pin.sym} 40 -250 2 0 {name=l8 sig_type=std_logic lab=vref}
T {A driver} 50 -270 0 0 0.2 0.2 {}
T {A driver NMOS:
w = 1u x 2^(k-8),
at least 0.15u} -560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -80 20 -100 {lab=ba8}
C {lab_pin.sym} 20 -100 3 0 {name=l9 sig_type=std_logic lab=ba8}
N 20 -20 20 0 {lab=vss}
C {lab_pin.sym} 20 0 1 0 {name=l10 sig_type=std_logic lab=vss}
N -20 -50 -40 -50 {lab=dn[8]}
C {lab_pin.sym} -40 -50 0 0 {name=l11 sig_type=std_logic lab=dn[8]}
N 20 -50 40 -50 {lab=vss}
C {lab_pin.sym} 40 -50 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 330 -450 0 0 {name=CA7[127:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 330 -480 330 -500 {lab=top}
C {lab_pin.sym} 330 -500 3 0 {name=l13 sig_type=std_logic lab=top}
N 330 -420 330 -400 {lab=ba7}
C {lab_pin.sym} 330 -400 1 0 {name=l14 sig_type=std_logic lab=ba7}
T {128 units} 360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 -450 0 0 {name=CPA7 model=cparasitic C=49.8f spiceprefix=X}
N 450 -480 450 -500 {lab=ba7}
C {lab_pin.sym} 450 -500 3 0 {name=l15 sig_type=std_logic lab=ba7}
N 450 -420 450 -400 {lab=vss}
C {lab_pin.sym} 450 -400 1 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -250 0 0 {name=MPA7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 -280 350 -300 {lab=vref}
C {lab_pin.sym} 350 -300 3 0 {name=l17 sig_type=std_logic lab=vref}
N 350 -220 350 -200 {lab=ba7}
C {lab_pin.sym} 350 -200 1 0 {name=l18 sig_type=std_logic lab=ba7}
N 310 -250 290 -250 {lab=dn[7]}
C {lab_pin.sym} 290 -250 0 0 {name=l19 sig_type=std_logic lab=dn[7]}
N 350 -250 370 -250 {lab=vref}
C {lab_pin.sym} 370 -250 2 0 {name=l20 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -50 0 0 {name=MNA7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 -80 350 -100 {lab=ba7}
C {lab_pin.sym} 350 -100 3 0 {name=l21 sig_type=std_logic lab=ba7}
N 350 -20 350 0 {lab=vss}
C {lab_pin.sym} 350 0 1 0 {name=l22 sig_type=std_logic lab=vss}
N 310 -50 290 -50 {lab=dn[7]}
C {lab_pin.sym} 290 -50 0 0 {name=l23 sig_type=std_logic lab=dn[7]}
N 350 -50 370 -50 {lab=vss}
C {lab_pin.sym} 370 -50 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 -450 0 0 {name=CA6[63:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 660 -480 660 -500 {lab=top}
C {lab_pin.sym} 660 -500 3 0 {name=l25 sig_type=std_logic lab=top}
N 660 -420 660 -400 {lab=ba6}
C {lab_pin.sym} 660 -400 1 0 {name=l26 sig_type=std_logic lab=ba6}
T {64 units} 690 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 -450 0 0 {name=CPA6 model=cparasitic C=27.4f spiceprefix=X}
N 780 -480 780 -500 {lab=ba6}
C {lab_pin.sym} 780 -500 3 0 {name=l27 sig_type=std_logic lab=ba6}
N 780 -420 780 -400 {lab=vss}
C {lab_pin.sym} 780 -400 1 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -250 0 0 {name=MPA6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -280 680 -300 {lab=vref}
C {lab_pin.sym} 680 -300 3 0 {name=l29 sig_type=std_logic lab=vref}
N 680 -220 680 -200 {lab=ba6}
C {lab_pin.sym} 680 -200 1 0 {name=l30 sig_type=std_logic lab=ba6}
N 640 -250 620 -250 {lab=dn[6]}
C {lab_pin.sym} 620 -250 0 0 {name=l31 sig_type=std_logic lab=dn[6]}
N 680 -250 700 -250 {lab=vref}
C {lab_pin.sym} 700 -250 2 0 {name=l32 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -50 0 0 {name=MNA6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 -80 680 -100 {lab=ba6}
C {lab_pin.sym} 680 -100 3 0 {name=l33 sig_type=std_logic lab=ba6}
N 680 -20 680 0 {lab=vss}
C {lab_pin.sym} 680 0 1 0 {name=l34 sig_type=std_logic lab=vss}
N 640 -50 620 -50 {lab=dn[6]}
C {lab_pin.sym} 620 -50 0 0 {name=l35 sig_type=std_logic lab=dn[6]}
N 680 -50 700 -50 {lab=vss}
C {lab_pin.sym} 700 -50 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 990 -450 0 0 {name=CA5[31:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 990 -480 990 -500 {lab=top}
C {lab_pin.sym} 990 -500 3 0 {name=l37 sig_type=std_logic lab=top}
N 990 -420 990 -400 {lab=ba5}
C {lab_pin.sym} 990 -400 1 0 {name=l38 sig_type=std_logic lab=ba5}
T {32 units} 1020 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1110 -450 0 0 {name=CPA5 model=cparasitic C=16.2f spiceprefix=X}
N 1110 -480 1110 -500 {lab=ba5}
C {lab_pin.sym} 1110 -500 3 0 {name=l39 sig_type=std_logic lab=ba5}
N 1110 -420 1110 -400 {lab=vss}
C {lab_pin.sym} 1110 -400 1 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -250 0 0 {name=MPA5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1010 -280 1010 -300 {lab=vref}
C {lab_pin.sym} 1010 -300 3 0 {name=l41 sig_type=std_logic lab=vref}
N 1010 -220 1010 -200 {lab=ba5}
C {lab_pin.sym} 1010 -200 1 0 {name=l42 sig_type=std_logic lab=ba5}
N 970 -250 950 -250 {lab=dn[5]}
C {lab_pin.sym} 950 -250 0 0 {name=l43 sig_type=std_logic lab=dn[5]}
N 1010 -250 1030 -250 {lab=vref}
C {lab_pin.sym} 1030 -250 2 0 {name=l44 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 -50 0 0 {name=MNA5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1010 -80 1010 -100 {lab=ba5}
C {lab_pin.sym} 1010 -100 3 0 {name=l45 sig_type=std_logic lab=ba5}
N 1010 -20 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 1 0 {name=l46 sig_type=std_logic lab=vss}
N 970 -50 950 -50 {lab=dn[5]}
C {lab_pin.sym} 950 -50 0 0 {name=l47 sig_type=std_logic lab=dn[5]}
N 1010 -50 1030 -50 {lab=vss}
C {lab_pin.sym} 1030 -50 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 -450 0 0 {name=CA4[15:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 1320 -480 1320 -500 {lab=top}
C {lab_pin.sym} 1320 -500 3 0 {name=l49 sig_type=std_logic lab=top}
N 1320 -420 1320 -400 {lab=ba4}
C {lab_pin.sym} 1320 -400 1 0 {name=l50 sig_type=std_logic lab=ba4}
T {16 units} 1350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -450 0 0 {name=CPA4 model=cparasitic C=10.6f spiceprefix=X}
N 1440 -480 1440 -500 {lab=ba4}
C {lab_pin.sym} 1440 -500 3 0 {name=l51 sig_type=std_logic lab=ba4}
N 1440 -420 1440 -400 {lab=vss}
C {lab_pin.sym} 1440 -400 1 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -250 0 0 {name=MPA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 -280 1340 -300 {lab=vref}
C {lab_pin.sym} 1340 -300 3 0 {name=l53 sig_type=std_logic lab=vref}
N 1340 -220 1340 -200 {lab=ba4}
C {lab_pin.sym} 1340 -200 1 0 {name=l54 sig_type=std_logic lab=ba4}
N 1300 -250 1280 -250 {lab=dn[4]}
C {lab_pin.sym} 1280 -250 0 0 {name=l55 sig_type=std_logic lab=dn[4]}
N 1340 -250 1360 -250 {lab=vref}
C {lab_pin.sym} 1360 -250 2 0 {name=l56 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -50 0 0 {name=MNA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 -80 1340 -100 {lab=ba4}
C {lab_pin.sym} 1340 -100 3 0 {name=l57 sig_type=std_logic lab=ba4}
N 1340 -20 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 1 0 {name=l58 sig_type=std_logic lab=vss}
N 1300 -50 1280 -50 {lab=dn[4]}
C {lab_pin.sym} 1280 -50 0 0 {name=l59 sig_type=std_logic lab=dn[4]}
N 1340 -50 1360 -50 {lab=vss}
C {lab_pin.sym} 1360 -50 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 -450 0 0 {name=CA3[7:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 1650 -480 1650 -500 {lab=top}
C {lab_pin.sym} 1650 -500 3 0 {name=l61 sig_type=std_logic lab=top}
N 1650 -420 1650 -400 {lab=ba3}
C {lab_pin.sym} 1650 -400 1 0 {name=l62 sig_type=std_logic lab=ba3}
T {8 units} 1680 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1770 -450 0 0 {name=CPA3 model=cparasitic C=7.8f spiceprefix=X}
N 1770 -480 1770 -500 {lab=ba3}
C {lab_pin.sym} 1770 -500 3 0 {name=l63 sig_type=std_logic lab=ba3}
N 1770 -420 1770 -400 {lab=vss}
C {lab_pin.sym} 1770 -400 1 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -250 0 0 {name=MPA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 -280 1670 -300 {lab=vref}
C {lab_pin.sym} 1670 -300 3 0 {name=l65 sig_type=std_logic lab=vref}
N 1670 -220 1670 -200 {lab=ba3}
C {lab_pin.sym} 1670 -200 1 0 {name=l66 sig_type=std_logic lab=ba3}
N 1630 -250 1610 -250 {lab=dn[3]}
C {lab_pin.sym} 1610 -250 0 0 {name=l67 sig_type=std_logic lab=dn[3]}
N 1670 -250 1690 -250 {lab=vref}
C {lab_pin.sym} 1690 -250 2 0 {name=l68 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -50 0 0 {name=MNA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 -80 1670 -100 {lab=ba3}
C {lab_pin.sym} 1670 -100 3 0 {name=l69 sig_type=std_logic lab=ba3}
N 1670 -20 1670 0 {lab=vss}
C {lab_pin.sym} 1670 0 1 0 {name=l70 sig_type=std_logic lab=vss}
N 1630 -50 1610 -50 {lab=dn[3]}
C {lab_pin.sym} 1610 -50 0 0 {name=l71 sig_type=std_logic lab=dn[3]}
N 1670 -50 1690 -50 {lab=vss}
C {lab_pin.sym} 1690 -50 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1980 -450 0 0 {name=CA2[3:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 1980 -480 1980 -500 {lab=top}
C {lab_pin.sym} 1980 -500 3 0 {name=l73 sig_type=std_logic lab=top}
N 1980 -420 1980 -400 {lab=ba2}
C {lab_pin.sym} 1980 -400 1 0 {name=l74 sig_type=std_logic lab=ba2}
T {4 units} 2010 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -450 0 0 {name=CPA2 model=cparasitic C=6.4f spiceprefix=X}
N 2100 -480 2100 -500 {lab=ba2}
C {lab_pin.sym} 2100 -500 3 0 {name=l75 sig_type=std_logic lab=ba2}
N 2100 -420 2100 -400 {lab=vss}
C {lab_pin.sym} 2100 -400 1 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -250 0 0 {name=MPA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 -280 2000 -300 {lab=vref}
C {lab_pin.sym} 2000 -300 3 0 {name=l77 sig_type=std_logic lab=vref}
N 2000 -220 2000 -200 {lab=ba2}
C {lab_pin.sym} 2000 -200 1 0 {name=l78 sig_type=std_logic lab=ba2}
N 1960 -250 1940 -250 {lab=dn[2]}
C {lab_pin.sym} 1940 -250 0 0 {name=l79 sig_type=std_logic lab=dn[2]}
N 2000 -250 2020 -250 {lab=vref}
C {lab_pin.sym} 2020 -250 2 0 {name=l80 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -50 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 -80 2000 -100 {lab=ba2}
C {lab_pin.sym} 2000 -100 3 0 {name=l81 sig_type=std_logic lab=ba2}
N 2000 -20 2000 0 {lab=vss}
C {lab_pin.sym} 2000 0 1 0 {name=l82 sig_type=std_logic lab=vss}
N 1960 -50 1940 -50 {lab=dn[2]}
C {lab_pin.sym} 1940 -50 0 0 {name=l83 sig_type=std_logic lab=dn[2]}
N 2000 -50 2020 -50 {lab=vss}
C {lab_pin.sym} 2020 -50 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2310 -450 0 0 {name=CA1[1:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 2310 -480 2310 -500 {lab=top}
C {lab_pin.sym} 2310 -500 3 0 {name=l85 sig_type=std_logic lab=top}
N 2310 -420 2310 -400 {lab=ba1}
C {lab_pin.sym} 2310 -400 1 0 {name=l86 sig_type=std_logic lab=ba1}
T {2 units} 2340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2430 -450 0 0 {name=CPA1 model=cparasitic C=5.7f spiceprefix=X}
N 2430 -480 2430 -500 {lab=ba1}
C {lab_pin.sym} 2430 -500 3 0 {name=l87 sig_type=std_logic lab=ba1}
N 2430 -420 2430 -400 {lab=vss}
C {lab_pin.sym} 2430 -400 1 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 -250 0 0 {name=MPA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2330 -280 2330 -300 {lab=vref}
C {lab_pin.sym} 2330 -300 3 0 {name=l89 sig_type=std_logic lab=vref}
N 2330 -220 2330 -200 {lab=ba1}
C {lab_pin.sym} 2330 -200 1 0 {name=l90 sig_type=std_logic lab=ba1}
N 2290 -250 2270 -250 {lab=dn[1]}
C {lab_pin.sym} 2270 -250 0 0 {name=l91 sig_type=std_logic lab=dn[1]}
N 2330 -250 2350 -250 {lab=vref}
C {lab_pin.sym} 2350 -250 2 0 {name=l92 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 -50 0 0 {name=MNA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2330 -80 2330 -100 {lab=ba1}
C {lab_pin.sym} 2330 -100 3 0 {name=l93 sig_type=std_logic lab=ba1}
N 2330 -20 2330 0 {lab=vss}
C {lab_pin.sym} 2330 0 1 0 {name=l94 sig_type=std_logic lab=vss}
N 2290 -50 2270 -50 {lab=dn[1]}
C {lab_pin.sym} 2270 -50 0 0 {name=l95 sig_type=std_logic lab=dn[1]}
N 2330 -50 2350 -50 {lab=vss}
C {lab_pin.sym} 2350 -50 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 -450 0 0 {name=CA0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 2640 -480 2640 -500 {lab=top}
C {lab_pin.sym} 2640 -500 3 0 {name=l97 sig_type=std_logic lab=top}
N 2640 -420 2640 -400 {lab=ba0}
C {lab_pin.sym} 2640 -400 1 0 {name=l98 sig_type=std_logic lab=ba0}
T {1 unit} 2670 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2760 -450 0 0 {name=CPA0 model=cparasitic C=5.35f spiceprefix=X}
N 2760 -480 2760 -500 {lab=ba0}
C {lab_pin.sym} 2760 -500 3 0 {name=l99 sig_type=std_logic lab=ba0}
N 2760 -420 2760 -400 {lab=vss}
C {lab_pin.sym} 2760 -400 1 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -250 0 0 {name=MPA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 -280 2660 -300 {lab=vref}
C {lab_pin.sym} 2660 -300 3 0 {name=l101 sig_type=std_logic lab=vref}
N 2660 -220 2660 -200 {lab=ba0}
C {lab_pin.sym} 2660 -200 1 0 {name=l102 sig_type=std_logic lab=ba0}
N 2620 -250 2600 -250 {lab=dn[0]}
C {lab_pin.sym} 2600 -250 0 0 {name=l103 sig_type=std_logic lab=dn[0]}
N 2660 -250 2680 -250 {lab=vref}
C {lab_pin.sym} 2680 -250 2 0 {name=l104 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -50 0 0 {name=MNA0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 -80 2660 -100 {lab=ba0}
C {lab_pin.sym} 2660 -100 3 0 {name=l105 sig_type=std_logic lab=ba0}
N 2660 -20 2660 0 {lab=vss}
C {lab_pin.sym} 2660 0 1 0 {name=l106 sig_type=std_logic lab=vss}
N 2620 -50 2600 -50 {lab=dn[0]}
C {lab_pin.sym} 2600 -50 0 0 {name=l107 sig_type=std_logic lab=dn[0]}
N 2660 -50 2680 -50 {lab=vss}
C {lab_pin.sym} 2680 -50 2 0 {name=l108 sig_type=std_logic lab=vss}
T {B half: units of weight k
between top and bb k, and
the wire load of bb k} -560 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB8[255:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 0 270 0 250 {lab=top}
C {lab_pin.sym} 0 250 3 0 {name=l109 sig_type=std_logic lab=top}
N 0 330 0 350 {lab=bb8}
C {lab_pin.sym} 0 350 1 0 {name=l110 sig_type=std_logic lab=bb8}
T {256 units} 30 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 120 300 0 0 {name=CPB8 model=cparasitic C=94.6f spiceprefix=X}
N 120 270 120 250 {lab=bb8}
C {lab_pin.sym} 120 250 3 0 {name=l111 sig_type=std_logic lab=bb8}
N 120 330 120 350 {lab=vss}
C {lab_pin.sym} 120 350 1 0 {name=l112 sig_type=std_logic lab=vss}
T {B output stage PMOS, source
and well on VREF: as the
A driver} -560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 470 20 450 {lab=vref}
C {lab_pin.sym} 20 450 3 0 {name=l113 sig_type=std_logic lab=vref}
N 20 530 20 550 {lab=bb8}
C {lab_pin.sym} 20 550 1 0 {name=l114 sig_type=std_logic lab=bb8}
N -20 500 -40 500 {lab=upb8}
C {lab_pin.sym} -40 500 0 0 {name=l115 sig_type=std_logic lab=upb8}
N 20 500 40 500 {lab=vref}
C {lab_pin.sym} 40 500 2 0 {name=l116 sig_type=std_logic lab=vref}
T {B output stage} 50 480 0 0 0.2 0.2 {}
T {B output stage NMOS:
as the A driver} -560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 670 20 650 {lab=bb8}
C {lab_pin.sym} 20 650 3 0 {name=l117 sig_type=std_logic lab=bb8}
N 20 730 20 750 {lab=vss}
C {lab_pin.sym} 20 750 1 0 {name=l118 sig_type=std_logic lab=vss}
N -20 700 -40 700 {lab=upb8}
C {lab_pin.sym} -40 700 0 0 {name=l119 sig_type=std_logic lab=upb8}
N 20 700 40 700 {lab=vss}
C {lab_pin.sym} 40 700 2 0 {name=l120 sig_type=std_logic lab=vss}
T {B first stage PMOS (VDD):
0.6u for k >= 7, else 0.3u} -560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MPU8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 920 20 900 {lab=vdd}
C {lab_pin.sym} 20 900 3 0 {name=l121 sig_type=std_logic lab=vdd}
N 20 980 20 1000 {lab=upb8}
C {lab_pin.sym} 20 1000 1 0 {name=l122 sig_type=std_logic lab=upb8}
N -20 950 -40 950 {lab=up[8]}
C {lab_pin.sym} -40 950 0 0 {name=l123 sig_type=std_logic lab=up[8]}
N 20 950 40 950 {lab=vdd}
C {lab_pin.sym} 40 950 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {B first stage (VDD)} 50 930 0 0 0.2 0.2 {}
T {B first stage NMOS:
0.3u for k >= 7, else 0.15u} -560 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MNU8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1120 20 1100 {lab=upb8}
C {lab_pin.sym} 20 1100 3 0 {name=l125 sig_type=std_logic lab=upb8}
N 20 1180 20 1200 {lab=vss}
C {lab_pin.sym} 20 1200 1 0 {name=l126 sig_type=std_logic lab=vss}
N -20 1150 -40 1150 {lab=up[8]}
C {lab_pin.sym} -40 1150 0 0 {name=l127 sig_type=std_logic lab=up[8]}
N 20 1150 40 1150 {lab=vss}
C {lab_pin.sym} 40 1150 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 330 300 0 0 {name=CB7[127:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 330 270 330 250 {lab=top}
C {lab_pin.sym} 330 250 3 0 {name=l129 sig_type=std_logic lab=top}
N 330 330 330 350 {lab=bb7}
C {lab_pin.sym} 330 350 1 0 {name=l130 sig_type=std_logic lab=bb7}
T {128 units} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 300 0 0 {name=CPB7 model=cparasitic C=49.8f spiceprefix=X}
N 450 270 450 250 {lab=bb7}
C {lab_pin.sym} 450 250 3 0 {name=l131 sig_type=std_logic lab=bb7}
N 450 330 450 350 {lab=vss}
C {lab_pin.sym} 450 350 1 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 500 0 0 {name=MPB7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 470 350 450 {lab=vref}
C {lab_pin.sym} 350 450 3 0 {name=l133 sig_type=std_logic lab=vref}
N 350 530 350 550 {lab=bb7}
C {lab_pin.sym} 350 550 1 0 {name=l134 sig_type=std_logic lab=bb7}
N 310 500 290 500 {lab=upb7}
C {lab_pin.sym} 290 500 0 0 {name=l135 sig_type=std_logic lab=upb7}
N 350 500 370 500 {lab=vref}
C {lab_pin.sym} 370 500 2 0 {name=l136 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 700 0 0 {name=MNB7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 670 350 650 {lab=bb7}
C {lab_pin.sym} 350 650 3 0 {name=l137 sig_type=std_logic lab=bb7}
N 350 730 350 750 {lab=vss}
C {lab_pin.sym} 350 750 1 0 {name=l138 sig_type=std_logic lab=vss}
N 310 700 290 700 {lab=upb7}
C {lab_pin.sym} 290 700 0 0 {name=l139 sig_type=std_logic lab=upb7}
N 350 700 370 700 {lab=vss}
C {lab_pin.sym} 370 700 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 950 0 0 {name=MPU7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 920 350 900 {lab=vdd}
C {lab_pin.sym} 350 900 3 0 {name=l141 sig_type=std_logic lab=vdd}
N 350 980 350 1000 {lab=upb7}
C {lab_pin.sym} 350 1000 1 0 {name=l142 sig_type=std_logic lab=upb7}
N 310 950 290 950 {lab=up[7]}
C {lab_pin.sym} 290 950 0 0 {name=l143 sig_type=std_logic lab=up[7]}
N 350 950 370 950 {lab=vdd}
C {lab_pin.sym} 370 950 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 1150 0 0 {name=MNU7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 350 1120 350 1100 {lab=upb7}
C {lab_pin.sym} 350 1100 3 0 {name=l145 sig_type=std_logic lab=upb7}
N 350 1180 350 1200 {lab=vss}
C {lab_pin.sym} 350 1200 1 0 {name=l146 sig_type=std_logic lab=vss}
N 310 1150 290 1150 {lab=up[7]}
C {lab_pin.sym} 290 1150 0 0 {name=l147 sig_type=std_logic lab=up[7]}
N 350 1150 370 1150 {lab=vss}
C {lab_pin.sym} 370 1150 2 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 300 0 0 {name=CB6[63:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 660 270 660 250 {lab=top}
C {lab_pin.sym} 660 250 3 0 {name=l149 sig_type=std_logic lab=top}
N 660 330 660 350 {lab=bb6}
C {lab_pin.sym} 660 350 1 0 {name=l150 sig_type=std_logic lab=bb6}
T {64 units} 690 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 300 0 0 {name=CPB6 model=cparasitic C=27.4f spiceprefix=X}
N 780 270 780 250 {lab=bb6}
C {lab_pin.sym} 780 250 3 0 {name=l151 sig_type=std_logic lab=bb6}
N 780 330 780 350 {lab=vss}
C {lab_pin.sym} 780 350 1 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 500 0 0 {name=MPB6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 470 680 450 {lab=vref}
C {lab_pin.sym} 680 450 3 0 {name=l153 sig_type=std_logic lab=vref}
N 680 530 680 550 {lab=bb6}
C {lab_pin.sym} 680 550 1 0 {name=l154 sig_type=std_logic lab=bb6}
N 640 500 620 500 {lab=upb6}
C {lab_pin.sym} 620 500 0 0 {name=l155 sig_type=std_logic lab=upb6}
N 680 500 700 500 {lab=vref}
C {lab_pin.sym} 700 500 2 0 {name=l156 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 700 0 0 {name=MNB6 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 670 680 650 {lab=bb6}
C {lab_pin.sym} 680 650 3 0 {name=l157 sig_type=std_logic lab=bb6}
N 680 730 680 750 {lab=vss}
C {lab_pin.sym} 680 750 1 0 {name=l158 sig_type=std_logic lab=vss}
N 640 700 620 700 {lab=upb6}
C {lab_pin.sym} 620 700 0 0 {name=l159 sig_type=std_logic lab=upb6}
N 680 700 700 700 {lab=vss}
C {lab_pin.sym} 700 700 2 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 950 0 0 {name=MPU6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 920 680 900 {lab=vdd}
C {lab_pin.sym} 680 900 3 0 {name=l161 sig_type=std_logic lab=vdd}
N 680 980 680 1000 {lab=upb6}
C {lab_pin.sym} 680 1000 1 0 {name=l162 sig_type=std_logic lab=upb6}
N 640 950 620 950 {lab=up[6]}
C {lab_pin.sym} 620 950 0 0 {name=l163 sig_type=std_logic lab=up[6]}
N 680 950 700 950 {lab=vdd}
C {lab_pin.sym} 700 950 2 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1150 0 0 {name=MNU6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 680 1120 680 1100 {lab=upb6}
C {lab_pin.sym} 680 1100 3 0 {name=l165 sig_type=std_logic lab=upb6}
N 680 1180 680 1200 {lab=vss}
C {lab_pin.sym} 680 1200 1 0 {name=l166 sig_type=std_logic lab=vss}
N 640 1150 620 1150 {lab=up[6]}
C {lab_pin.sym} 620 1150 0 0 {name=l167 sig_type=std_logic lab=up[6]}
N 680 1150 700 1150 {lab=vss}
C {lab_pin.sym} 700 1150 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 990 300 0 0 {name=CB5[31:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 990 270 990 250 {lab=top}
C {lab_pin.sym} 990 250 3 0 {name=l169 sig_type=std_logic lab=top}
N 990 330 990 350 {lab=bb5}
C {lab_pin.sym} 990 350 1 0 {name=l170 sig_type=std_logic lab=bb5}
T {32 units} 1020 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1110 300 0 0 {name=CPB5 model=cparasitic C=16.2f spiceprefix=X}
N 1110 270 1110 250 {lab=bb5}
C {lab_pin.sym} 1110 250 3 0 {name=l171 sig_type=std_logic lab=bb5}
N 1110 330 1110 350 {lab=vss}
C {lab_pin.sym} 1110 350 1 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 500 0 0 {name=MPB5 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1010 470 1010 450 {lab=vref}
C {lab_pin.sym} 1010 450 3 0 {name=l173 sig_type=std_logic lab=vref}
N 1010 530 1010 550 {lab=bb5}
C {lab_pin.sym} 1010 550 1 0 {name=l174 sig_type=std_logic lab=bb5}
N 970 500 950 500 {lab=upb5}
C {lab_pin.sym} 950 500 0 0 {name=l175 sig_type=std_logic lab=upb5}
N 1010 500 1030 500 {lab=vref}
C {lab_pin.sym} 1030 500 2 0 {name=l176 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 700 0 0 {name=MNB5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1010 670 1010 650 {lab=bb5}
C {lab_pin.sym} 1010 650 3 0 {name=l177 sig_type=std_logic lab=bb5}
N 1010 730 1010 750 {lab=vss}
C {lab_pin.sym} 1010 750 1 0 {name=l178 sig_type=std_logic lab=vss}
N 970 700 950 700 {lab=upb5}
C {lab_pin.sym} 950 700 0 0 {name=l179 sig_type=std_logic lab=upb5}
N 1010 700 1030 700 {lab=vss}
C {lab_pin.sym} 1030 700 2 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 950 0 0 {name=MPU5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1010 920 1010 900 {lab=vdd}
C {lab_pin.sym} 1010 900 3 0 {name=l181 sig_type=std_logic lab=vdd}
N 1010 980 1010 1000 {lab=upb5}
C {lab_pin.sym} 1010 1000 1 0 {name=l182 sig_type=std_logic lab=upb5}
N 970 950 950 950 {lab=up[5]}
C {lab_pin.sym} 950 950 0 0 {name=l183 sig_type=std_logic lab=up[5]}
N 1010 950 1030 950 {lab=vdd}
C {lab_pin.sym} 1030 950 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 1150 0 0 {name=MNU5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1010 1120 1010 1100 {lab=upb5}
C {lab_pin.sym} 1010 1100 3 0 {name=l185 sig_type=std_logic lab=upb5}
N 1010 1180 1010 1200 {lab=vss}
C {lab_pin.sym} 1010 1200 1 0 {name=l186 sig_type=std_logic lab=vss}
N 970 1150 950 1150 {lab=up[5]}
C {lab_pin.sym} 950 1150 0 0 {name=l187 sig_type=std_logic lab=up[5]}
N 1010 1150 1030 1150 {lab=vss}
C {lab_pin.sym} 1030 1150 2 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=CB4[15:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 1320 270 1320 250 {lab=top}
C {lab_pin.sym} 1320 250 3 0 {name=l189 sig_type=std_logic lab=top}
N 1320 330 1320 350 {lab=bb4}
C {lab_pin.sym} 1320 350 1 0 {name=l190 sig_type=std_logic lab=bb4}
T {16 units} 1350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 300 0 0 {name=CPB4 model=cparasitic C=10.6f spiceprefix=X}
N 1440 270 1440 250 {lab=bb4}
C {lab_pin.sym} 1440 250 3 0 {name=l191 sig_type=std_logic lab=bb4}
N 1440 330 1440 350 {lab=vss}
C {lab_pin.sym} 1440 350 1 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 500 0 0 {name=MPB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 470 1340 450 {lab=vref}
C {lab_pin.sym} 1340 450 3 0 {name=l193 sig_type=std_logic lab=vref}
N 1340 530 1340 550 {lab=bb4}
C {lab_pin.sym} 1340 550 1 0 {name=l194 sig_type=std_logic lab=bb4}
N 1300 500 1280 500 {lab=upb4}
C {lab_pin.sym} 1280 500 0 0 {name=l195 sig_type=std_logic lab=upb4}
N 1340 500 1360 500 {lab=vref}
C {lab_pin.sym} 1360 500 2 0 {name=l196 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 700 0 0 {name=MNB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 670 1340 650 {lab=bb4}
C {lab_pin.sym} 1340 650 3 0 {name=l197 sig_type=std_logic lab=bb4}
N 1340 730 1340 750 {lab=vss}
C {lab_pin.sym} 1340 750 1 0 {name=l198 sig_type=std_logic lab=vss}
N 1300 700 1280 700 {lab=upb4}
C {lab_pin.sym} 1280 700 0 0 {name=l199 sig_type=std_logic lab=upb4}
N 1340 700 1360 700 {lab=vss}
C {lab_pin.sym} 1360 700 2 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 950 0 0 {name=MPU4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 920 1340 900 {lab=vdd}
C {lab_pin.sym} 1340 900 3 0 {name=l201 sig_type=std_logic lab=vdd}
N 1340 980 1340 1000 {lab=upb4}
C {lab_pin.sym} 1340 1000 1 0 {name=l202 sig_type=std_logic lab=upb4}
N 1300 950 1280 950 {lab=up[4]}
C {lab_pin.sym} 1280 950 0 0 {name=l203 sig_type=std_logic lab=up[4]}
N 1340 950 1360 950 {lab=vdd}
C {lab_pin.sym} 1360 950 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1150 0 0 {name=MNU4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1340 1120 1340 1100 {lab=upb4}
C {lab_pin.sym} 1340 1100 3 0 {name=l205 sig_type=std_logic lab=upb4}
N 1340 1180 1340 1200 {lab=vss}
C {lab_pin.sym} 1340 1200 1 0 {name=l206 sig_type=std_logic lab=vss}
N 1300 1150 1280 1150 {lab=up[4]}
C {lab_pin.sym} 1280 1150 0 0 {name=l207 sig_type=std_logic lab=up[4]}
N 1340 1150 1360 1150 {lab=vss}
C {lab_pin.sym} 1360 1150 2 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 300 0 0 {name=CB3[7:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 1650 270 1650 250 {lab=top}
C {lab_pin.sym} 1650 250 3 0 {name=l209 sig_type=std_logic lab=top}
N 1650 330 1650 350 {lab=bb3}
C {lab_pin.sym} 1650 350 1 0 {name=l210 sig_type=std_logic lab=bb3}
T {8 units} 1680 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1770 300 0 0 {name=CPB3 model=cparasitic C=7.8f spiceprefix=X}
N 1770 270 1770 250 {lab=bb3}
C {lab_pin.sym} 1770 250 3 0 {name=l211 sig_type=std_logic lab=bb3}
N 1770 330 1770 350 {lab=vss}
C {lab_pin.sym} 1770 350 1 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 500 0 0 {name=MPB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 470 1670 450 {lab=vref}
C {lab_pin.sym} 1670 450 3 0 {name=l213 sig_type=std_logic lab=vref}
N 1670 530 1670 550 {lab=bb3}
C {lab_pin.sym} 1670 550 1 0 {name=l214 sig_type=std_logic lab=bb3}
N 1630 500 1610 500 {lab=upb3}
C {lab_pin.sym} 1610 500 0 0 {name=l215 sig_type=std_logic lab=upb3}
N 1670 500 1690 500 {lab=vref}
C {lab_pin.sym} 1690 500 2 0 {name=l216 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 700 0 0 {name=MNB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 670 1670 650 {lab=bb3}
C {lab_pin.sym} 1670 650 3 0 {name=l217 sig_type=std_logic lab=bb3}
N 1670 730 1670 750 {lab=vss}
C {lab_pin.sym} 1670 750 1 0 {name=l218 sig_type=std_logic lab=vss}
N 1630 700 1610 700 {lab=upb3}
C {lab_pin.sym} 1610 700 0 0 {name=l219 sig_type=std_logic lab=upb3}
N 1670 700 1690 700 {lab=vss}
C {lab_pin.sym} 1690 700 2 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 950 0 0 {name=MPU3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 920 1670 900 {lab=vdd}
C {lab_pin.sym} 1670 900 3 0 {name=l221 sig_type=std_logic lab=vdd}
N 1670 980 1670 1000 {lab=upb3}
C {lab_pin.sym} 1670 1000 1 0 {name=l222 sig_type=std_logic lab=upb3}
N 1630 950 1610 950 {lab=up[3]}
C {lab_pin.sym} 1610 950 0 0 {name=l223 sig_type=std_logic lab=up[3]}
N 1670 950 1690 950 {lab=vdd}
C {lab_pin.sym} 1690 950 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1150 0 0 {name=MNU3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1670 1120 1670 1100 {lab=upb3}
C {lab_pin.sym} 1670 1100 3 0 {name=l225 sig_type=std_logic lab=upb3}
N 1670 1180 1670 1200 {lab=vss}
C {lab_pin.sym} 1670 1200 1 0 {name=l226 sig_type=std_logic lab=vss}
N 1630 1150 1610 1150 {lab=up[3]}
C {lab_pin.sym} 1610 1150 0 0 {name=l227 sig_type=std_logic lab=up[3]}
N 1670 1150 1690 1150 {lab=vss}
C {lab_pin.sym} 1690 1150 2 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1980 300 0 0 {name=CB2[3:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 1980 270 1980 250 {lab=top}
C {lab_pin.sym} 1980 250 3 0 {name=l229 sig_type=std_logic lab=top}
N 1980 330 1980 350 {lab=bb2}
C {lab_pin.sym} 1980 350 1 0 {name=l230 sig_type=std_logic lab=bb2}
T {4 units} 2010 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CPB2 model=cparasitic C=6.4f spiceprefix=X}
N 2100 270 2100 250 {lab=bb2}
C {lab_pin.sym} 2100 250 3 0 {name=l231 sig_type=std_logic lab=bb2}
N 2100 330 2100 350 {lab=vss}
C {lab_pin.sym} 2100 350 1 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 500 0 0 {name=MPB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 470 2000 450 {lab=vref}
C {lab_pin.sym} 2000 450 3 0 {name=l233 sig_type=std_logic lab=vref}
N 2000 530 2000 550 {lab=bb2}
C {lab_pin.sym} 2000 550 1 0 {name=l234 sig_type=std_logic lab=bb2}
N 1960 500 1940 500 {lab=upb2}
C {lab_pin.sym} 1940 500 0 0 {name=l235 sig_type=std_logic lab=upb2}
N 2000 500 2020 500 {lab=vref}
C {lab_pin.sym} 2020 500 2 0 {name=l236 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 700 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 670 2000 650 {lab=bb2}
C {lab_pin.sym} 2000 650 3 0 {name=l237 sig_type=std_logic lab=bb2}
N 2000 730 2000 750 {lab=vss}
C {lab_pin.sym} 2000 750 1 0 {name=l238 sig_type=std_logic lab=vss}
N 1960 700 1940 700 {lab=upb2}
C {lab_pin.sym} 1940 700 0 0 {name=l239 sig_type=std_logic lab=upb2}
N 2000 700 2020 700 {lab=vss}
C {lab_pin.sym} 2020 700 2 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 950 0 0 {name=MPU2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 920 2000 900 {lab=vdd}
C {lab_pin.sym} 2000 900 3 0 {name=l241 sig_type=std_logic lab=vdd}
N 2000 980 2000 1000 {lab=upb2}
C {lab_pin.sym} 2000 1000 1 0 {name=l242 sig_type=std_logic lab=upb2}
N 1960 950 1940 950 {lab=up[2]}
C {lab_pin.sym} 1940 950 0 0 {name=l243 sig_type=std_logic lab=up[2]}
N 2000 950 2020 950 {lab=vdd}
C {lab_pin.sym} 2020 950 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1150 0 0 {name=MNU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2000 1120 2000 1100 {lab=upb2}
C {lab_pin.sym} 2000 1100 3 0 {name=l245 sig_type=std_logic lab=upb2}
N 2000 1180 2000 1200 {lab=vss}
C {lab_pin.sym} 2000 1200 1 0 {name=l246 sig_type=std_logic lab=vss}
N 1960 1150 1940 1150 {lab=up[2]}
C {lab_pin.sym} 1940 1150 0 0 {name=l247 sig_type=std_logic lab=up[2]}
N 2000 1150 2020 1150 {lab=vss}
C {lab_pin.sym} 2020 1150 2 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2310 300 0 0 {name=CB1[1:0] model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 2310 270 2310 250 {lab=top}
C {lab_pin.sym} 2310 250 3 0 {name=l249 sig_type=std_logic lab=top}
N 2310 330 2310 350 {lab=bb1}
C {lab_pin.sym} 2310 350 1 0 {name=l250 sig_type=std_logic lab=bb1}
T {2 units} 2340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2430 300 0 0 {name=CPB1 model=cparasitic C=5.7f spiceprefix=X}
N 2430 270 2430 250 {lab=bb1}
C {lab_pin.sym} 2430 250 3 0 {name=l251 sig_type=std_logic lab=bb1}
N 2430 330 2430 350 {lab=vss}
C {lab_pin.sym} 2430 350 1 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 500 0 0 {name=MPB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2330 470 2330 450 {lab=vref}
C {lab_pin.sym} 2330 450 3 0 {name=l253 sig_type=std_logic lab=vref}
N 2330 530 2330 550 {lab=bb1}
C {lab_pin.sym} 2330 550 1 0 {name=l254 sig_type=std_logic lab=bb1}
N 2290 500 2270 500 {lab=upb1}
C {lab_pin.sym} 2270 500 0 0 {name=l255 sig_type=std_logic lab=upb1}
N 2330 500 2350 500 {lab=vref}
C {lab_pin.sym} 2350 500 2 0 {name=l256 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 700 0 0 {name=MNB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2330 670 2330 650 {lab=bb1}
C {lab_pin.sym} 2330 650 3 0 {name=l257 sig_type=std_logic lab=bb1}
N 2330 730 2330 750 {lab=vss}
C {lab_pin.sym} 2330 750 1 0 {name=l258 sig_type=std_logic lab=vss}
N 2290 700 2270 700 {lab=upb1}
C {lab_pin.sym} 2270 700 0 0 {name=l259 sig_type=std_logic lab=upb1}
N 2330 700 2350 700 {lab=vss}
C {lab_pin.sym} 2350 700 2 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 950 0 0 {name=MPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2330 920 2330 900 {lab=vdd}
C {lab_pin.sym} 2330 900 3 0 {name=l261 sig_type=std_logic lab=vdd}
N 2330 980 2330 1000 {lab=upb1}
C {lab_pin.sym} 2330 1000 1 0 {name=l262 sig_type=std_logic lab=upb1}
N 2290 950 2270 950 {lab=up[1]}
C {lab_pin.sym} 2270 950 0 0 {name=l263 sig_type=std_logic lab=up[1]}
N 2330 950 2350 950 {lab=vdd}
C {lab_pin.sym} 2350 950 2 0 {name=l264 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 1150 0 0 {name=MNU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2330 1120 2330 1100 {lab=upb1}
C {lab_pin.sym} 2330 1100 3 0 {name=l265 sig_type=std_logic lab=upb1}
N 2330 1180 2330 1200 {lab=vss}
C {lab_pin.sym} 2330 1200 1 0 {name=l266 sig_type=std_logic lab=vss}
N 2290 1150 2270 1150 {lab=up[1]}
C {lab_pin.sym} 2270 1150 0 0 {name=l267 sig_type=std_logic lab=up[1]}
N 2330 1150 2350 1150 {lab=vss}
C {lab_pin.sym} 2350 1150 2 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2640 300 0 0 {name=CB0 model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 2640 270 2640 250 {lab=top}
C {lab_pin.sym} 2640 250 3 0 {name=l269 sig_type=std_logic lab=top}
N 2640 330 2640 350 {lab=bb0}
C {lab_pin.sym} 2640 350 1 0 {name=l270 sig_type=std_logic lab=bb0}
T {1 unit} 2670 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2760 300 0 0 {name=CPB0 model=cparasitic C=5.35f spiceprefix=X}
N 2760 270 2760 250 {lab=bb0}
C {lab_pin.sym} 2760 250 3 0 {name=l271 sig_type=std_logic lab=bb0}
N 2760 330 2760 350 {lab=vss}
C {lab_pin.sym} 2760 350 1 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 500 0 0 {name=MPB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 470 2660 450 {lab=vref}
C {lab_pin.sym} 2660 450 3 0 {name=l273 sig_type=std_logic lab=vref}
N 2660 530 2660 550 {lab=bb0}
C {lab_pin.sym} 2660 550 1 0 {name=l274 sig_type=std_logic lab=bb0}
N 2620 500 2600 500 {lab=upb0}
C {lab_pin.sym} 2600 500 0 0 {name=l275 sig_type=std_logic lab=upb0}
N 2660 500 2680 500 {lab=vref}
C {lab_pin.sym} 2680 500 2 0 {name=l276 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 700 0 0 {name=MNB0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 670 2660 650 {lab=bb0}
C {lab_pin.sym} 2660 650 3 0 {name=l277 sig_type=std_logic lab=bb0}
N 2660 730 2660 750 {lab=vss}
C {lab_pin.sym} 2660 750 1 0 {name=l278 sig_type=std_logic lab=vss}
N 2620 700 2600 700 {lab=upb0}
C {lab_pin.sym} 2600 700 0 0 {name=l279 sig_type=std_logic lab=upb0}
N 2660 700 2680 700 {lab=vss}
C {lab_pin.sym} 2680 700 2 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 950 0 0 {name=MPU0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 920 2660 900 {lab=vdd}
C {lab_pin.sym} 2660 900 3 0 {name=l281 sig_type=std_logic lab=vdd}
N 2660 980 2660 1000 {lab=upb0}
C {lab_pin.sym} 2660 1000 1 0 {name=l282 sig_type=std_logic lab=upb0}
N 2620 950 2600 950 {lab=up[0]}
C {lab_pin.sym} 2600 950 0 0 {name=l283 sig_type=std_logic lab=up[0]}
N 2660 950 2680 950 {lab=vdd}
C {lab_pin.sym} 2680 950 2 0 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1150 0 0 {name=MNU0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2660 1120 2660 1100 {lab=upb0}
C {lab_pin.sym} 2660 1100 3 0 {name=l285 sig_type=std_logic lab=upb0}
N 2660 1180 2660 1200 {lab=vss}
C {lab_pin.sym} 2660 1200 1 0 {name=l286 sig_type=std_logic lab=vss}
N 2620 1150 2600 1150 {lab=up[0]}
C {lab_pin.sym} 2600 1150 0 0 {name=l287 sig_type=std_logic lab=up[0]}
N 2660 1150 2680 1150 {lab=vss}
C {lab_pin.sym} 2680 1150 2 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3070 -450 0 0 {name=CAD model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 3070 -480 3070 -500 {lab=top}
C {lab_pin.sym} 3070 -500 3 0 {name=l289 sig_type=std_logic lab=top}
N 3070 -420 3070 -400 {lab=vref}
C {lab_pin.sym} 3070 -400 1 0 {name=l290 sig_type=std_logic lab=vref}
T {A dummy, bottom on VREF} 3100 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3070 300 0 0 {name=CBD model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
N 3070 270 3070 250 {lab=top}
C {lab_pin.sym} 3070 250 3 0 {name=l291 sig_type=std_logic lab=top}
N 3070 330 3070 350 {lab=vss}
C {lab_pin.sym} 3070 350 1 0 {name=l292 sig_type=std_logic lab=vss}
T {B dummy, bottom on GND} 3100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3320 -100 0 0 {name=CPT model=cparasitic C=15f spiceprefix=X}
N 3320 -130 3320 -150 {lab=top}
C {lab_pin.sym} 3320 -150 3 0 {name=l293 sig_type=std_logic lab=top}
N 3320 -70 3320 -50 {lab=vss}
C {lab_pin.sym} 3320 -50 1 0 {name=l294 sig_type=std_logic lab=vss}
T {est. top-plate wire load 15 fF: the
TopMetal1 trunk to the switch and
comparator, about 150 um} 3350 -120 0 0 0.2 0.2 {}
