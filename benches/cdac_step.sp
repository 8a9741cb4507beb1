* cdac_step: top-plate steps of one lagaz_cdac for dn[8], up[8], dn[0], up[0], and the MSB settling
*
* The top plate is loaded as in use: an az switch to vcm, then a lagaz_boot that samples vcm (through
* 100 ohm) and opens, so the top floats as in a conversion; an estimated comparator-input load sits on it.
* Every dn/up input comes from a kit sg13g2_buf_1 driven by a PWL with 100 ps edges. VREF comes from
* a 0.9 V source through 1 ohm and 1 nH, decoupled on chip by a 20 pF cap_cmim (115 um square).
*
* Sequence: smp high 20-332 ns (top to vcm); dn[8] rises at 400 ns, up[8] at 700 ns, dn[0] at
* 1000 ns, up[0] at 1300 ns. Each step is the top plate 250 ns after the edge less 1 ns before it.
* settle_lsb: |top(edge + 31 ns) - top(edge + 250 ns)| for dn[8], in LSB of 1.758 mV; the edge is the
* 50 % point of the PWL at the buffer input, so the buffer delay is inside the 31 ns.
* cp_pct: top-plate parasitic over C_side from the MSB step: 100 * (0.9 * 256/1024 / |dn8 step| - 1),
* which holds because the A-half bottom net swings exactly from VREF to GND.

.include build/xschem/lagaz_cdac.spice
.include build/xschem/lagaz_boot.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 vref=0.9 vcm=0.6

vdd vdd 0 {vdd}

* reference: source, 1 ohm, 1 nH, on-chip decoupling
vref vref_src 0 {vref}
rref vref_src vref_l 1
lref vref_l vref 1n
xcdec vref 0 cap_cmim w=115u l=115u m=1

* the comparator's az switch (a kit NMOS) holds the top plate at vcm until 15 ns; then the
* bootstrapped switch samples vcm (through 100 ohm) onto it and opens
vcm vcm_src 0 {vcm}
rcm vcm_src vcm_in 100
vaz az_in 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
xbaz az az_in vdd 0 sg13g2_buf_1
xmaz top az vcm_in 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vsmp smp_in 0 pwl(0 0 20n 0 20.1n {vdd} 332n {vdd} 332.1n 0)
xbsmp smp smp_in vdd 0 sg13g2_buf_1
xboot vcm_in top smp vdd 0 lagaz_boot
* estimated input load of the comparator (gates of the input pair and az switch junction)
xccmp top 0 cparasitic C=10f

* the array under test
xdut top dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 up8 up7 up6 up5 up4 up3 up2 up1 up0 vref vdd 0 lagaz_cdac

* dn/up from kit buffers; the idle ones from a held-low buffer input each
vlo lo 0 0
vdn8 dn8_in 0 pwl(0 0 399.95n 0 400.05n {vdd})
vup8 up8_in 0 pwl(0 0 699.95n 0 700.05n {vdd})
vdn0 dn0_in 0 pwl(0 0 999.95n 0 1000.05n {vdd})
vup0 up0_in 0 pwl(0 0 1299.95n 0 1300.05n {vdd})
xbdn8 dn8 dn8_in vdd 0 sg13g2_buf_1
xbup8 up8 up8_in vdd 0 sg13g2_buf_1
xbdn0 dn0 dn0_in vdd 0 sg13g2_buf_1
xbup0 up0 up0_in vdd 0 sg13g2_buf_1
xbdn7 dn7 lo vdd 0 sg13g2_buf_1
xbdn6 dn6 lo vdd 0 sg13g2_buf_1
xbdn5 dn5 lo vdd 0 sg13g2_buf_1
xbdn4 dn4 lo vdd 0 sg13g2_buf_1
xbdn3 dn3 lo vdd 0 sg13g2_buf_1
xbdn2 dn2 lo vdd 0 sg13g2_buf_1
xbdn1 dn1 lo vdd 0 sg13g2_buf_1
xbup7 up7 lo vdd 0 sg13g2_buf_1
xbup6 up6 lo vdd 0 sg13g2_buf_1
xbup5 up5 lo vdd 0 sg13g2_buf_1
xbup4 up4 lo vdd 0 sg13g2_buf_1
xbup3 up3 lo vdd 0 sg13g2_buf_1
xbup2 up2 lo vdd 0 sg13g2_buf_1
xbup1 up1 lo vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(top) v(vref) v(smp)
tran 0.05n 1.6u
meas tran top_dn8_0 find v(top) at=399n
meas tran top_dn8_s find v(top) at=431n
meas tran top_dn8_1 find v(top) at=650n
meas tran top_up8_0 find v(top) at=699n
meas tran top_up8_1 find v(top) at=950n
meas tran top_dn0_0 find v(top) at=999n
meas tran top_dn0_1 find v(top) at=1250n
meas tran top_up0_0 find v(top) at=1299n
meas tran top_up0_1 find v(top) at=1550n
meas tran vref_min min v(vref) from=400n to=431n
let dn8_step_mv = (top_dn8_1 - top_dn8_0) * 1e3
let up8_step_mv = (top_up8_1 - top_up8_0) * 1e3
let dn0_step_mv = (top_dn0_1 - top_dn0_0) * 1e3
let up0_step_mv = (top_up0_1 - top_up0_0) * 1e3
let settle_lsb = abs(top_dn8_s - top_dn8_1) / 1.758e-3
let cp_pct = 100 * (0.9 * 256 / 1024 / abs(top_dn8_1 - top_dn8_0) - 1)
let vref_droop_mv = (0.9 - vref_min) * 1e3
print dn8_step_mv up8_step_mv dn0_step_mv up0_step_mv settle_lsb cp_pct vref_droop_mv
.endc
.end
