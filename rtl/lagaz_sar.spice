* lagaz_sar: the SAR controller (rtl/lagaz_sar.sv) for ngspice, run by
* XSPICE d_cosim in Icarus Verilog (ivlng) behind rtl/lagaz_sar_cosim.sv.
*
* A deck that instantiates it must run in a folder that holds lagaz_sar.vvp
* (a link to $ROOT/build/lagaz_sar.vvp, built by `make cosim`): ngspice
* lowers the case of sim_args paths, so the path is the bare lowercase name,
* relative to the folder ngspice runs in. The levels come from the deck's
* .param vdd (the corner's supply); vss is the outputs' reference.
*   .include <root>/rtl/lagaz_sar.spice
*   x1 clk rst_n cmp smp az en hi[8] ... hi[0] lo[8] ... lo[0] t[6] ... t[0]
*   + cal_done dout[9] ... dout[0] dvalid vdd vss lagaz_sar
* One instance a deck (ivlng keeps one Verilog simulation a process).
*
* The pins' digital nodes are internal (d_*), and each output reaches its pin
* through 1 ohm: an XSPICE instance line takes [ and ] as vector brackets,
* so a bus bit such as hi[8] can't be a node of the bridges themselves.
* The 1 ohm is the bridge's output resistance (tau of femtoseconds into the
* kit buffer that follows each output in lagaz_adc); the kit buffers give
* the real edges.

.subckt lagaz_sar clk rst_n cmp smp az en hi[8] hi[7] hi[6] hi[5] hi[4] hi[3]
+ hi[2] hi[1] hi[0] lo[8] lo[7] lo[6] lo[5] lo[4] lo[3] lo[2] lo[1] lo[0] t[6]
+ t[5] t[4] t[3] t[2] t[1] t[0] cal_done dout[9] dout[8] dout[7] dout[6]
+ dout[5] dout[4] dout[3] dout[2] dout[1] dout[0] dvalid vdd vss

* Inputs: one threshold at vdd/2 (in_low = in_high), 1 ps delay (the
* default is 1 ns), sensed between the pin and vss.
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp vss)] [d_clk d_rst_n d_cmp] lagaz_sar_in
.model lagaz_sar_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* The controller: inputs {clk, rst_n, cmp}; outputs in pin order (two
* Verilog vectors, each at most 32 bits: see rtl/lagaz_sar_cosim.sv).
* Output delay 10 ps (its default is 1 ns; 1 ps made ngspice warn of an
* output "scheduled with impossible delay" at the first time step).
acosim [d_clk d_rst_n d_cmp] [d_smp d_az d_en d_hi8 d_hi7 d_hi6 d_hi5 d_hi4
+ d_hi3 d_hi2 d_hi1 d_hi0 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1
+ d_lo0 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cal_done d_dout9 d_dout8 d_dout7
+ d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid] lagaz_sar_vl
.model lagaz_sar_vl d_cosim simulation="ivlng" sim_args=["lagaz_sar.vvp"]
+ delay=10p

* Outputs: 0 or vdd above vss (vdd/2 for an X, which the reset excludes),
* 20 ps ramps (the default is 1 ns).
aout [d_smp d_az d_en d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0
+ d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0 d_t6 d_t5 d_t4 d_t3
+ d_t2 d_t1 d_t0 d_cal_done d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4
+ d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid]
+ [%vd(a_smp vss) %vd(a_az vss) %vd(a_en vss) %vd(a_hi8 vss) %vd(a_hi7 vss)
+ %vd(a_hi6 vss) %vd(a_hi5 vss) %vd(a_hi4 vss) %vd(a_hi3 vss) %vd(a_hi2 vss)
+ %vd(a_hi1 vss) %vd(a_hi0 vss) %vd(a_lo8 vss) %vd(a_lo7 vss) %vd(a_lo6 vss)
+ %vd(a_lo5 vss) %vd(a_lo4 vss) %vd(a_lo3 vss) %vd(a_lo2 vss) %vd(a_lo1 vss)
+ %vd(a_lo0 vss) %vd(a_t6 vss) %vd(a_t5 vss) %vd(a_t4 vss) %vd(a_t3 vss)
+ %vd(a_t2 vss) %vd(a_t1 vss) %vd(a_t0 vss) %vd(a_cal_done vss)
+ %vd(a_dout9 vss) %vd(a_dout8 vss) %vd(a_dout7 vss) %vd(a_dout6 vss)
+ %vd(a_dout5 vss) %vd(a_dout4 vss) %vd(a_dout3 vss) %vd(a_dout2 vss)
+ %vd(a_dout1 vss) %vd(a_dout0 vss) %vd(a_dvalid vss)] lagaz_sar_out
.model lagaz_sar_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=20p t_fall=20p

* 1 ohm from each bridge output to its pin (see above)
r_smp a_smp smp 1
r_az a_az az 1
r_en a_en en 1
r_hi8 a_hi8 hi[8] 1
r_hi7 a_hi7 hi[7] 1
r_hi6 a_hi6 hi[6] 1
r_hi5 a_hi5 hi[5] 1
r_hi4 a_hi4 hi[4] 1
r_hi3 a_hi3 hi[3] 1
r_hi2 a_hi2 hi[2] 1
r_hi1 a_hi1 hi[1] 1
r_hi0 a_hi0 hi[0] 1
r_lo8 a_lo8 lo[8] 1
r_lo7 a_lo7 lo[7] 1
r_lo6 a_lo6 lo[6] 1
r_lo5 a_lo5 lo[5] 1
r_lo4 a_lo4 lo[4] 1
r_lo3 a_lo3 lo[3] 1
r_lo2 a_lo2 lo[2] 1
r_lo1 a_lo1 lo[1] 1
r_lo0 a_lo0 lo[0] 1
r_t6 a_t6 t[6] 1
r_t5 a_t5 t[5] 1
r_t4 a_t4 t[4] 1
r_t3 a_t3 t[3] 1
r_t2 a_t2 t[2] 1
r_t1 a_t1 t[1] 1
r_t0 a_t0 t[0] 1
r_cal_done a_cal_done cal_done 1
r_dout9 a_dout9 dout[9] 1
r_dout8 a_dout8 dout[8] 1
r_dout7 a_dout7 dout[7] 1
r_dout6 a_dout6 dout[6] 1
r_dout5 a_dout5 dout[5] 1
r_dout4 a_dout4 dout[4] 1
r_dout3 a_dout3 dout[3] 1
r_dout2 a_dout2 dout[2] 1
r_dout1 a_dout1 dout[1] 1
r_dout0 a_dout0 dout[0] 1
r_dvalid a_dvalid dvalid 1
.ends lagaz_sar
