v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Lagaz top: written by xschem/mk_lagaz_adc.py from its table; edit the table, not this file.} 0 -200 0 0 0.4 0.4 {}
C {lagaz_boot.sym} 0 0 0 0 {name=xbootp}
T {P input switch onto the P top plate} -100 -230 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=vinp}
C {devices/lab_pin.sym} 100 0 0 0 {name=l2 lab=topp}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 lab=smp}
C {devices/lab_pin.sym} 100 20 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 100 40 0 0 {name=l5 lab=vss}
C {lagaz_boot.sym} 600 0 0 0 {name=xbootn}
T {N input switch onto the N top plate} 500 -230 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 lab=vinn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=topn}
C {devices/lab_pin.sym} 500 20 0 0 {name=l8 lab=smp}
C {devices/lab_pin.sym} 700 20 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 700 40 0 0 {name=l10 lab=vss}
C {lagaz_cdac.sym} 1200 0 0 0 {name=xdacp}
T {P array: dn = hi (P falls after a 1), up = lo} 1100 -230 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l11 lab=topp}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l12 lab=hi8,hi7,hi6,hi5,hi4,hi3,hi2,hi1,hi0}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l13 lab=lo8,lo7,lo6,lo5,lo4,lo3,lo2,lo1,lo0}
C {devices/lab_pin.sym} 1300 20 0 0 {name=l14 lab=vref}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1300 60 0 0 {name=l16 lab=vss}
C {lagaz_cdac.sym} 1800 0 0 0 {name=xdacn}
T {N array: dn = lo, up = hi (N rises after a 1)} 1700 -230 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l17 lab=topn}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=lo8,lo7,lo6,lo5,lo4,lo3,lo2,lo1,lo0}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l19 lab=hi8,hi7,hi6,hi5,hi4,hi3,hi2,hi1,hi0}
C {devices/lab_pin.sym} 1900 20 0 0 {name=l20 lab=vref}
C {devices/lab_pin.sym} 1900 40 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l22 lab=vss}
C {lagaz_comp.sym} 0 500 0 0 {name=xcomp}
T {comparator, trim string and trees: outp = 1 when topp > topn} -100 270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -160 360 0 0 {name=l23 lab=topp}
C {devices/lab_pin.sym} -160 400 0 0 {name=l24 lab=topn}
C {devices/lab_pin.sym} -160 460 0 0 {name=l25 lab=clki}
C {devices/lab_pin.sym} -160 500 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} -160 540 0 0 {name=l27 lab=az}
C {devices/lab_pin.sym} -160 600 0 0 {name=l28 lab=t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} 160 360 0 0 {name=l29 lab=cmpp}
C {devices/lab_pin.sym} 160 400 0 0 {name=l30 lab=cmpn}
C {devices/lab_pin.sym} -160 640 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 0 300 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 0 700 0 0 {name=l33 lab=vss}
C {lagaz_sar.sym} 600 500 0 0 {name=xsar}
T {SAR controller (rtl/lagaz_sar.sv, in d_cosim)} 500 270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 500 360 0 0 {name=l34 lab=clki}
C {devices/lab_pin.sym} 500 380 0 0 {name=l35 lab=rst_n}
C {devices/lab_pin.sym} 500 400 0 0 {name=l36 lab=cmpi}
C {devices/lab_pin.sym} 700 360 0 0 {name=l37 lab=smp_c}
C {devices/lab_pin.sym} 700 380 0 0 {name=l38 lab=az_c}
C {devices/lab_pin.sym} 700 400 0 0 {name=l39 lab=en_c}
C {devices/lab_pin.sym} 700 420 0 0 {name=l40 lab=hi_c8,hi_c7,hi_c6,hi_c5,hi_c4,hi_c3,hi_c2,hi_c1,hi_c0}
C {devices/lab_pin.sym} 700 440 0 0 {name=l41 lab=lo_c8,lo_c7,lo_c6,lo_c5,lo_c4,lo_c3,lo_c2,lo_c1,lo_c0}
C {devices/lab_pin.sym} 700 460 0 0 {name=l42 lab=t_c6,t_c5,t_c4,t_c3,t_c2,t_c1,t_c0}
C {devices/lab_pin.sym} 700 480 0 0 {name=l43 lab=cal_done}
C {devices/lab_pin.sym} 700 500 0 0 {name=l44 lab=dout[9:0]}
C {devices/lab_pin.sym} 700 520 0 0 {name=l45 lab=dvalid}
C {devices/lab_pin.sym} 600 320 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 600 560 0 0 {name=l47 lab=vss}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1200 500 0 0 {name=xbclk VDD=vdd VSS=vss prefix=sg13g2_}
T {clock buffer} 1100 270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l48 lab=clk}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l49 lab=clki}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1800 500 0 0 {name=xbcmpp VDD=vdd VSS=vss prefix=sg13g2_}
T {comparator output to the controller} 1700 270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1760 500 0 0 {name=l50 lab=cmpp}
C {devices/lab_pin.sym} 1840 500 0 0 {name=l51 lab=cmpi}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 1000 0 0 {name=xbcmpn VDD=vdd VSS=vss prefix=sg13g2_}
T {the same load on outn, for symmetry} -100 770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -40 1000 0 0 {name=l52 lab=cmpn}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l53 lab=cmpn_i}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 1000 0 0 {name=xbsmp VDD=vdd VSS=vss prefix=sg13g2_}
T {smp to both bootstraps} 500 770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l54 lab=smp_c}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l55 lab=smp}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 1000 0 0 {name=xbaz VDD=vdd VSS=vss prefix=sg13g2_}
T {az} 1100 770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l56 lab=az_c}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l57 lab=az}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1800 1000 0 0 {name=xben VDD=vdd VSS=vss prefix=sg13g2_}
T {en} 1700 770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l58 lab=en_c}
C {devices/lab_pin.sym} 1840 1000 0 0 {name=l59 lab=en}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 1500 0 0 {name=xbhi[8:0] VDD=vdd VSS=vss prefix=sg13g2_}
T {hi: P A-drivers and N B-drivers} -100 1270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} -40 1500 0 0 {name=l60 lab=hi_c8,hi_c7,hi_c6,hi_c5,hi_c4,hi_c3,hi_c2,hi_c1,hi_c0}
C {devices/lab_pin.sym} 40 1500 0 0 {name=l61 lab=hi8,hi7,hi6,hi5,hi4,hi3,hi2,hi1,hi0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 1500 0 0 {name=xblo[8:0] VDD=vdd VSS=vss prefix=sg13g2_}
T {lo: N A-drivers and P B-drivers} 500 1270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 560 1500 0 0 {name=l62 lab=lo_c8,lo_c7,lo_c6,lo_c5,lo_c4,lo_c3,lo_c2,lo_c1,lo_c0}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l63 lab=lo8,lo7,lo6,lo5,lo4,lo3,lo2,lo1,lo0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 1500 0 0 {name=xbt[6:0] VDD=vdd VSS=vss prefix=sg13g2_}
T {trim code to the trees} 1100 1270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l64 lab=t_c6,t_c5,t_c4,t_c3,t_c2,t_c1,t_c0}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l65 lab=t6,t5,t4,t3,t2,t1,t0}
C {sg13g2_pr/cap_cmim.sym} 1800 1500 0 0 {name=Cdref model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
T {VREF decoupling, 20 pF: a DAC step draws < 0.5 pC} 1700 1270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1800 1470 0 0 {name=l66 lab=vref_dc}
C {devices/lab_pin.sym} 1800 1530 0 0 {name=l67 lab=vss}
C {sg13g2_pr/rsil.sym} 0 2000 0 0 {name=Rdref w=8e-6 l=4e-6 m=1 b=0 model=rsil body=vss spiceprefix=X}
T {its damping resistance, about 4.6 ohm} -100 1770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l68 lab=vref}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l69 lab=vref_dc}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=Cdvdd model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
T {VDD decoupling, 10 pF, for the buffers' edges} 500 1770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l70 lab=vdd_dc}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l71 lab=vss}
C {sg13g2_pr/rsil.sym} 1200 2000 0 0 {name=Rdvdd w=8e-6 l=4e-6 m=1 b=0 model=rsil body=vss spiceprefix=X}
T {its damping resistance, about 4.6 ohm (Q about 1.8 on 1 nH)} 1100 1770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l73 lab=vdd_dc}
C {sg13g2_pr/cap_cpara.sym} 1800 2000 0 0 {name=Cwclk model=cparasitic C=40f spiceprefix=X}
T {clock net: about 400 um of Metal2 over the macro} 1700 1770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1800 1970 0 0 {name=l74 lab=clki}
C {devices/lab_pin.sym} 1800 2030 0 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2500 0 0 {name=Cwsmp model=cparasitic C=20f spiceprefix=X}
T {smp to both switches, about 200 um} -100 2270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l76 lab=smp}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l77 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2500 0 0 {name=Cwhi[8:0] model=cparasitic C=20f spiceprefix=X}
T {each hi bit runs to both arrays, about 200 um} 500 2270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 600 2470 0 0 {name=l78 lab=hi8,hi7,hi6,hi5,hi4,hi3,hi2,hi1,hi0}
C {devices/lab_pin.sym} 600 2530 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2500 0 0 {name=Cwlo[8:0] model=cparasitic C=20f spiceprefix=X}
T {each lo bit runs to both arrays, about 200 um} 1100 2270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1200 2470 0 0 {name=l80 lab=lo8,lo7,lo6,lo5,lo4,lo3,lo2,lo1,lo0}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2500 0 0 {name=Cwcmp model=cparasitic C=10f spiceprefix=X}
T {comparator output to its buffer} 1700 2270 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 1800 2470 0 0 {name=l82 lab=cmpp}
C {devices/lab_pin.sym} 1800 2530 0 0 {name=l83 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=Cwcmpn model=cparasitic C=10f spiceprefix=X}
T {the same on outn} -100 2770 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l84 lab=cmpn}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l85 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=dout[9:0]}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=dvalid}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=cal_done}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vref}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
