* comp_tdec: lagaz_comp decision time at +-1 mV after a full-scale previous decision
*
* Strobes every clock (16 MHz, en = 1): strobe 1 at -0.9 V (full scale, inp
* 0.15 V, inn 1.05 V), strobe 2 at +1 mV, strobe 3 at +0.9 V, strobe 4 at
* -1 mV. tdec_ns is the worse of strobe 2 -> outp and strobe 4 -> outn, each
* from the strobe (xdut.strobe, inside the cell) at 50 % to the SR latch's
* output at 50 %. A wrong decision at 1 mV shows as the next strobe's time
* (about 62 ns), a stuck output as a failed measure.
*
* Code 64, no search: at code 64 trim_p - trim_n = +delta (one tap, about
* 0.50 mV), so the nulling pair adds Vos = -r*delta, about -0.35 mV on the
* nominal schematic (trim_range prints vos64_mv). The +1 mV case is then
* about 0.65 mV beyond the flip point and the -1 mV case about 1.35 mV: the
* figure is that of the smaller overdrive, which makes it conservative.
*
* Bench as in use: each input on a 2.2 pF top plate (one cap_cmim a side)
* through 1 kohm; clk (0.2 ns edges, 50 ohm), en, az and t through kit
* buffers; outp and outn each load a kit buffer; VREF through 1 ohm and
* 1 nH; the cell's VDD through 0.5 ohm from a supply of its own, so that
* power_uw is the comparator's alone (string on VREF: vref_uw). signoff
* gives the models and the subcircuits of lagaz_comp and of the kit's
* sg13g2_buf_1, found by the names placed below.
* trtol=1: at the default of 7 the comparator's offset came out 0.3 to
* 0.6 mV wrong against trtol=1 (doc/notes/comp_timestep_offset.md).

.param vin=1m fs=0.9 per=62.5n

* Supplies: the cell's VDD, the bench's (buffers and loads), VREF.
Vsup vdd_s 0 DC {vdd}
Rsup vdd_s vdd 0.5
Vbench vddb 0 DC {vdd}
Vref_s vref_s 0 DC {vref}
Rref vref_s vref_l 1
Lref vref_l vref 1n

* Clock from t = 0: high half first, strobes in the low halves (31.3 ns + k*62.5 ns).
Vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n 31.05n 62.5n)
Rclk clk_s clk_r 50
Xbclk clk clk_r vddb 0 sg13g2_buf_1
Ven en_s 0 DC {vdd}
Xben en en_s vddb 0 sg13g2_buf_1
Vaz az_s 0 DC 0
Xbaz az az_s vddb 0 sg13g2_buf_1
* code 64
Vt1 t_hi 0 DC {vdd}
Vt0 t_lo 0 DC 0
Xbt6 t6 t_hi vddb 0 sg13g2_buf_1
Xbt5 t5 t_lo vddb 0 sg13g2_buf_1
Xbt4 t4 t_lo vddb 0 sg13g2_buf_1
Xbt3 t3 t_lo vddb 0 sg13g2_buf_1
Xbt2 t2 t_lo vddb 0 sg13g2_buf_1
Xbt1 t1 t_lo vddb 0 sg13g2_buf_1
Xbt0 t0 t_lo vddb 0 sg13g2_buf_1

* Inputs: each new value 2 ns into the high half (1 ns ramp), through 1 kohm
* onto 2.2 pF (2.2 ns): settled to microvolts at the next strobe.
Vp inp_s 0 PWL(0 {vcm-fs/2} 64.5n {vcm-fs/2} 65.5n {vcm+vin/2} 127n {vcm+vin/2} 128n {vcm+fs/2}
+ 189.5n {vcm+fs/2} 190.5n {vcm-vin/2})
Vn inn_s 0 PWL(0 {vcm+fs/2} 64.5n {vcm+fs/2} 65.5n {vcm-vin/2} 127n {vcm-vin/2} 128n {vcm-fs/2}
+ 189.5n {vcm-fs/2} 190.5n {vcm+vin/2})
Rp inp_s inp 1k
Rn inn_s inn 1k
Xcp inp 0 cap_cmim w=38u l=38u
Xcn inn 0 cap_cmim w=38u l=38u

.nodeset v(outp)=0 v(outn)={vdd}
Xdut inp inn clk en az t6 t5 t4 t3 t2 t1 t0 outp outn vref vdd 0 lagaz_comp
Xlp outp_b outp vddb 0 sg13g2_buf_1
Xln outn_b outn vddb 0 sg13g2_buf_1

.options trtol=1
.tran 0.1n 250n 0 2n

.meas tran tdp trig v(xdut.strobe) val={vdd/2} rise=2 targ v(outp) val={vdd/2} rise=1 td=90n
.meas tran tdn trig v(xdut.strobe) val={vdd/2} rise=4 targ v(outn) val={vdd/2} rise=1 td=215n
.meas tran tdec_ns param='max(tdp, tdn)*1e9'
.meas tran tdec_p_ns param='tdp*1e9'
.meas tran tdec_n_ns param='tdn*1e9'
* power over the four strobed cycles (62.5 ns to 250 ns: three whole cycles)
.meas tran e_vdd integ par('-v(vdd_s)*i(vsup)') from=62.5n to=250n
.meas tran e_vref integ par('-v(vref_s)*i(vref_s)') from=62.5n to=250n
.meas tran power_uw param='e_vdd/187.5n*1e6'
.meas tran vref_uw param='e_vref/187.5n*1e6'
.end
