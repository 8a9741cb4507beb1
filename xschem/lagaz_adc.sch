v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lagaz_adc: the top of Lagaz, a 10-bit 1 MS/s differential SAR ADC; it only wires the leaves (the architecture, section Leaf blocks and ports)} -800 -760 0 0 0.4 0.4 {}
T {P-side array: dn = hi, up = lo; N-side array: dn = lo, up = hi. Every digital input of the analog blocks is driven by a kit buffer} -800 -710 0 0 0.3 0.3 {}
T {standing for the controller's output stage; the clock and the comparator's output are buffered too.} -800 -680 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -560 0 0 {name=p1 lab=vinp}
C {devices/ipin.sym} -800 -520 0 0 {name=p2 lab=vinn}
C {devices/ipin.sym} -800 -480 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -800 -440 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -800 -400 0 0 {name=p5 lab=dout[9:0]}
C {devices/opin.sym} -800 -360 0 0 {name=p6 lab=dvalid}
C {devices/opin.sym} -800 -320 0 0 {name=p7 lab=cal_done}
C {devices/iopin.sym} -800 -280 0 0 {name=p8 lab=vref}
C {devices/iopin.sym} -800 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -800 -200 0 0 {name=p10 lab=vss}
T {clock buffer: one buf_4 drives the comparator's
strobe gate and the controller} -100 -390 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 0 -300 0 0 {name=xbclk VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l2 lab=clki}
T {P input switch onto the P top plate} -100 -80 0 0 0.25 0.25 {}
C {lagaz_boot.sym} 0 0 0 0 {name=xbootp}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=vinp}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 lab=smp}
C {devices/lab_pin.sym} 100 0 0 1 {name=l5 lab=topp}
C {devices/lab_pin.sym} 100 20 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 100 40 0 1 {name=l7 lab=vss}
T {N input switch onto the N top plate} -100 220 0 0 0.25 0.25 {}
C {lagaz_boot.sym} 0 300 0 0 {name=xbootn}
C {devices/lab_pin.sym} -100 300 0 0 {name=l8 lab=vinn}
C {devices/lab_pin.sym} -100 320 0 0 {name=l9 lab=smp}
C {devices/lab_pin.sym} 100 300 0 1 {name=l10 lab=topn}
C {devices/lab_pin.sym} 100 320 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 100 340 0 1 {name=l12 lab=vss}
T {P array: dn = hi (P falls after a 1), up = lo} 500 -80 0 0 0.25 0.25 {}
C {lagaz_cdac.sym} 600 0 0 0 {name=xdacp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l13 lab=hi[8..0]}
C {devices/lab_pin.sym} 500 20 0 0 {name=l14 lab=lo[8..0]}
C {devices/lab_pin.sym} 700 0 0 1 {name=l15 lab=topp}
C {devices/lab_pin.sym} 700 20 0 1 {name=l16 lab=vref}
C {devices/lab_pin.sym} 700 40 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 700 60 0 1 {name=l18 lab=vss}
T {N array: dn = lo, up = hi (N rises after a 1)} 500 220 0 0 0.25 0.25 {}
C {lagaz_cdac.sym} 600 300 0 0 {name=xdacn}
C {devices/lab_pin.sym} 500 300 0 0 {name=l19 lab=lo[8..0]}
C {devices/lab_pin.sym} 500 320 0 0 {name=l20 lab=hi[8..0]}
C {devices/lab_pin.sym} 700 300 0 1 {name=l21 lab=topn}
C {devices/lab_pin.sym} 700 320 0 1 {name=l22 lab=vref}
C {devices/lab_pin.sym} 700 340 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 700 360 0 1 {name=l24 lab=vss}
T {comparator, trim string and trees:
outp = 1 when topp > topn} 1240 -150 0 0 0.25 0.25 {}
C {lagaz_comp.sym} 1400 150 0 0 {name=xcomp}
C {devices/lab_pin.sym} 1240 10 0 0 {name=l25 lab=topp}
C {devices/lab_pin.sym} 1240 50 0 0 {name=l26 lab=topn}
C {devices/lab_pin.sym} 1240 110 0 0 {name=l27 lab=clki}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 1240 190 0 0 {name=l29 lab=az}
C {devices/lab_pin.sym} 1240 250 0 0 {name=l30 lab=t[6..0]}
C {devices/lab_pin.sym} 1240 290 0 0 {name=l31 lab=vref}
C {devices/lab_pin.sym} 1400 -50 3 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1400 350 1 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1560 10 0 1 {name=l34 lab=cmpp}
C {devices/lab_pin.sym} 1560 50 0 1 {name=l35 lab=cmpn}
N 1560 10 1760 10 {lab=cmpp}
N 1560 50 1700 50 {lab=cmpn}
N 1700 50 1700 110 {lab=cmpn}
N 1700 110 1760 110 {lab=cmpn}
T {comparator output
to the controller} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1800 10 0 0 {name=xbcmpp VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1840 10 0 1 {name=l36 lab=cmpi}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1800 110 0 0 {name=xbcmpn VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1840 110 0 1 {name=l37 lab=cmpn_i}
T {the same load on outn,
for symmetry} 1760 140 0 0 0.2 0.2 {}
T {SAR controller (rtl/lagaz_sar.sv, in d_cosim)} 2200 -110 0 0 0.25 0.25 {}
C {lagaz_sar.sym} 2300 150 0 0 {name=xsar}
C {devices/lab_pin.sym} 2200 10 0 0 {name=l38 lab=clki}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l39 lab=rst_n}
C {devices/lab_pin.sym} 2200 50 0 0 {name=l40 lab=cmpi}
C {devices/lab_pin.sym} 2400 10 0 1 {name=l41 lab=smp_c}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l42 lab=az_c}
C {devices/lab_pin.sym} 2400 50 0 1 {name=l43 lab=en_c}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l44 lab=hi_c[8..0]}
C {devices/lab_pin.sym} 2400 90 0 1 {name=l45 lab=lo_c[8..0]}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l46 lab=t_c[6..0]}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l47 lab=cal_done}
C {devices/lab_pin.sym} 2400 150 0 1 {name=l48 lab=dout[9:0]}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l49 lab=dvalid}
C {devices/lab_pin.sym} 2300 -30 3 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 2300 210 1 0 {name=l51 lab=vss}
T {the controller's outputs to the analog blocks, one kit buffer a line} 2800 -110 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2900 0 0 0 {name=xbsmp VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l52 lab=smp_c}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l53 lab=smp}
T {smp to both bootstraps} 3020 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2900 100 0 0 {name=xbaz VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2860 100 0 0 {name=l54 lab=az_c}
C {devices/lab_pin.sym} 2940 100 0 1 {name=l55 lab=az}
T {az} 3020 90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2900 200 0 0 {name=xben VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2860 200 0 0 {name=l56 lab=en_c}
C {devices/lab_pin.sym} 2940 200 0 1 {name=l57 lab=en}
T {en} 3020 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2900 300 0 0 {name=xbhi[8:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2860 300 0 0 {name=l58 lab=hi_c[8..0]}
C {devices/lab_pin.sym} 2940 300 0 1 {name=l59 lab=hi[8..0]}
T {hi: P A-drivers and N B-drivers} 3020 290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2900 400 0 0 {name=xblo[8:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2860 400 0 0 {name=l60 lab=lo_c[8..0]}
C {devices/lab_pin.sym} 2940 400 0 1 {name=l61 lab=lo[8..0]}
T {lo: N A-drivers and P B-drivers} 3020 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2900 500 0 0 {name=xbt[6:0] VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2860 500 0 0 {name=l62 lab=t_c[6..0]}
C {devices/lab_pin.sym} 2940 500 0 1 {name=l63 lab=t[6..0]}
T {trim code to the trees} 3020 490 0 0 0.2 0.2 {}
T {Reference and supply decoupling on chip (VREF comes through 1 ohm and 1 nH of the bench). Each decoupling capacitor sits behind
a rsil of about 4.6 ohm (w 8 um, l 4 um): with the bench's 1 nH bond wire a bare 20 pF rings at 1.1 GHz with Q of 7 after every
DAC step; the series resistance brings Q to about 1.3 (sqrt(1n/20p) / (1 + 4.6)).} -100 620 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 800 0 0 {name=Rdref w=8e-6 l=4e-6 m=1 b=0 model=rsil body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 770 3 0 {name=l64 lab=vref}
T {its damping resistance,
about 4.6 ohm} 30 780 0 0 0.2 0.2 {}
N 0 830 0 850 {lab=vref_dc}
N 0 850 0 870 {lab=vref_dc}
C {devices/lab_pin.sym} 0 850 0 0 {name=l65 lab=vref_dc}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=Cdref model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 930 1 0 {name=l66 lab=vss}
T {VREF decoupling, 20 pF:
a DAC step draws < 0.5 pC} 30 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 450 800 0 0 {name=Rdvdd w=8e-6 l=4e-6 m=1 b=0 model=rsil body=vss spiceprefix=X}
C {devices/lab_pin.sym} 450 770 3 0 {name=l67 lab=vdd}
T {its damping resistance, about
4.6 ohm (Q about 1.8 on 1 nH)} 480 780 0 0 0.2 0.2 {}
N 450 830 450 850 {lab=vdd_dc}
N 450 850 450 870 {lab=vdd_dc}
C {devices/lab_pin.sym} 450 850 0 0 {name=l68 lab=vdd_dc}
C {sg13g2_pr/cap_cmim.sym} 450 900 0 0 {name=Cdvdd model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 930 1 0 {name=l69 lab=vss}
T {VDD decoupling, 10 pF,
for the buffers' edges} 480 880 0 0 0.2 0.2 {}
T {Estimated wire loads of the long nets between the blocks (kit cparasitic)} 1100 720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1100 850 0 0 {name=Cwclk model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1100 820 3 0 {name=l70 lab=clki}
C {devices/lab_pin.sym} 1100 880 1 0 {name=l71 lab=vss}
T {clock net: about 400 um
of Metal2 over the macro} 1130 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 850 0 0 {name=Cwsmp model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1450 820 3 0 {name=l72 lab=smp}
C {devices/lab_pin.sym} 1450 880 1 0 {name=l73 lab=vss}
T {smp to both switches,
about 200 um} 1480 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 850 0 0 {name=Cwhi[8:0] model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1800 820 3 0 {name=l74 lab=hi[8..0]}
C {devices/lab_pin.sym} 1800 880 1 0 {name=l75 lab=vss}
T {each hi bit runs to both
arrays, about 200 um} 1830 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2150 850 0 0 {name=Cwlo[8:0] model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2150 820 3 0 {name=l76 lab=lo[8..0]}
C {devices/lab_pin.sym} 2150 880 1 0 {name=l77 lab=vss}
T {each lo bit runs to both
arrays, about 200 um} 2180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 850 0 0 {name=Cwcmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2500 820 3 0 {name=l78 lab=cmpp}
C {devices/lab_pin.sym} 2500 880 1 0 {name=l79 lab=vss}
T {comparator output
to its buffer} 2530 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2850 850 0 0 {name=Cwcmpn model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2850 820 3 0 {name=l80 lab=cmpn}
C {devices/lab_pin.sym} 2850 880 1 0 {name=l81 lab=vss}
T {the same on outn} 2880 830 0 0 0.2 0.2 {}
