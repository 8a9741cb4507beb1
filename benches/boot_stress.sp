* boot_stress: two lagaz_boot at the conversion timing, with 0.15 <-> 1.05 V input steps (design review D8)
*
* Conversion timing (the architecture, section Conversion; fclk 16 MHz, 1 MS/s): cycle 0 az = 1 (top
* plates to vcm), cycles 1-5 smp = 1 (312 ns tracking), cycles 6-15 hold. smp and az come from kit
* buffers. The input of each side comes from a 100 ohm source; the P side steps 0.15 -> 1.05 V in
* cycle 0 of periods 1 and 2 (while smp = 0 and the top plate sits at vcm: the D8 case) and
* 1.05 -> 0.15 V in period 3; the N side is the mirror about 0.6 V. In the holds of periods 1 and 3
* the input jumps the other way, so the off switch holds 0.9 V across it while the top plate droops.
* Each top plate carries 2.2 pF of cap_cmim (one lagaz_cdac side), 25 fF of estimated wire and
* comparator load, and the az switch: a kit NMOS to vcm through a 1 kohm rppd.
*
* Figures:
*  vmax_v       largest |V| between gate, drain and source of any lv device in either lagaz_boot,
*               over the whole run (steps and edges included)
*  vmax_bulk_v  largest |V| from a terminal to the body where the body is the substrate (vss) and the
*               pair is not already a gate/drain/source pair: the gate node of the switch sits at
*               vin + boost above the substrate (under the channel while on); printed apart
*  track_err_lsb  worst |top - source| 0.5 ns before smp falls, periods 1-3, both sides, in LSB
*                 of 1.758 mV (before the switch opens: the pedestal is not in it)
*  droop_lsb    worst change of a held top plate over 625 ns (smp falling + 1.5 ns to the next az),
*               with 0.9 V across the off switch, in LSB
*  power_uw     both switches from their own VDD over periods 1 and 2, in uW

.include build/xschem/lagaz_boot.spice
.include sg13g2_stdcell.spice

.param vdd=1.2 vcm=0.6

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcm vcm 0 {vcm}

* smp and az from kit buffers
vsmp smp_in 0 pwl(0 0 62.45n 0 62.55n {vdd} 374.95n {vdd} 375.05n 0 1062.45n 0
+ 1062.55n {vdd} 1374.95n {vdd} 1375.05n 0 2062.45n 0 2062.55n {vdd} 2374.95n {vdd}
+ 2375.05n 0 3062.45n 0 3062.55n {vdd} 3374.95n {vdd} 3375.05n 0)
vaz az_in 0 pwl(0 {vdd} 59.95n {vdd} 60.05n 0 1001.95n 0 1002.05n {vdd} 1059.95n {vdd}
+ 1060.05n 0 2001.95n 0 2002.05n {vdd} 2059.95n {vdd} 2060.05n 0 3001.95n 0
+ 3002.05n {vdd} 3059.95n {vdd} 3060.05n 0)
xbsmp smp smp_in vdd 0 sg13g2_buf_1
xbaz az az_in vdd 0 sg13g2_buf_1

* inputs through 100 ohm
vsp vsp 0 pwl(0 0.15 1009.5n 0.15 1010.5n 1.05 1399.5n 1.05 1400.5n 0.15 2009.5n 0.15
+ 2010.5n 1.05 3009.5n 1.05 3010.5n 0.15 3399.5n 0.15 3400.5n 1.05)
vsn vsn 0 pwl(0 1.05 1009.5n 1.05 1010.5n 0.15 1399.5n 0.15 1400.5n 1.05 2009.5n 1.05
+ 2010.5n 0.15 3009.5n 0.15 3010.5n 1.05 3399.5n 1.05 3400.5n 0.15)
rsp vsp vinp 100
rsn vsn vinn 100

xbp vinp topp smp vddb 0 lagaz_boot
xbn vinn topn smp vddb 0 lagaz_boot

* top-plate loads: one array side (2.2 pF), wire and comparator input (25 fF), az switch to vcm
xcp topp 0 cap_cmim w=38.4u l=38.4u m=1
xcn topn 0 cap_cmim w=38.4u l=38.4u m=1
xwp topp 0 cparasitic C=25f
xwn topn 0 cparasitic C=25f
xazp topp az nazp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xazn topn az nazn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrazp nazp vcm 0 rppd w=1u l=3.8u m=1 b=0
xrazn nazn vcm 0 rppd w=1u l=3.8u m=1 b=0

.control
set num_threads=1
define mx(a, b) (a + b + abs(a - b)) / 2
save v(xbp.cb) v(xbp.ct) v(xbp.g) v(xbp.p) v(xbp.s2) v(smp) v(xbp.smpb) v(xbp.smpbd) v(topp) v(vddb) v(vinp) v(xbp.x)
+ v(xbn.cb) v(xbn.ct) v(xbn.g) v(xbn.p) v(xbn.s2) v(xbn.smpb) v(xbn.smpbd) v(topn) v(vinn) v(xbn.x) v(vsp) v(vsn) i(vddb)
tran 0.05n 4.005u
* tracking error just before smp falls
meas tran tp1 find v(topp) at=1374.5n
meas tran sp1 find v(vsp) at=1374.5n
meas tran tn1 find v(topn) at=1374.5n
meas tran sn1 find v(vsn) at=1374.5n
meas tran tp2 find v(topp) at=2374.5n
meas tran sp2 find v(vsp) at=2374.5n
meas tran tn2 find v(topn) at=2374.5n
meas tran sn2 find v(vsn) at=2374.5n
meas tran tp3 find v(topp) at=3374.5n
meas tran sp3 find v(vsp) at=3374.5n
meas tran tn3 find v(topn) at=3374.5n
meas tran sn3 find v(vsn) at=3374.5n
let track_err_lsb = mx(mx(mx(abs(tp1 - sp1), abs(tn1 - sn1)), mx(abs(tp2 - sp2), abs(tn2 - sn2))), mx(abs(tp3 - sp3), abs(tn3 - sn3))) / 1.758e-3
* droop of the held top plates over 625 ns with 0.9 V across the off switch
meas tran hp1a find v(topp) at=1376.5n
meas tran hp1b find v(topp) at=2001.5n
meas tran hn1a find v(topn) at=1376.5n
meas tran hn1b find v(topn) at=2001.5n
meas tran hp3a find v(topp) at=3376.5n
meas tran hp3b find v(topp) at=4001.5n
meas tran hn3a find v(topn) at=3376.5n
meas tran hn3b find v(topn) at=4001.5n
let droop_lsb = mx(mx(abs(hp1b - hp1a), abs(hn1b - hn1a)), mx(abs(hp3b - hp3a), abs(hn3b - hn3a))) / 1.758e-3
* power of the two switches
meas tran ivddb avg i(vddb) from=1u to=3u
meas tran vddbv avg v(vddb) from=1u to=3u
let power_uw = -ivddb * vddbv * 1e6
* terminal-to-terminal voltages of every lv device in both switches
let vmax_v = 0
* cb - g: MNI MNP
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.cb)-v(xbp.g))), vecmax(abs(v(xbn.cb)-v(xbn.g)))))
* cb - p: MNK MNP
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.cb)-v(xbp.p))), vecmax(abs(v(xbn.cb)-v(xbn.p)))))
* cb - smp: MNK
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.cb)-v(smp))), vecmax(abs(v(xbn.cb)-v(smp)))))
* cb - smpbd: MNB
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.cb)-v(xbp.smpbd))), vecmax(abs(v(xbn.cb)-v(xbn.smpbd)))))
* cb - vin: MNI
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.cb)-v(vinp))), vecmax(abs(v(xbn.cb)-v(vinn)))))
* cb - vss: MNB
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.cb))), vecmax(abs(v(xbn.cb)))))
* ct - g: MPC MPG MPQ
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.ct)-v(xbp.g))), vecmax(abs(v(xbn.ct)-v(xbn.g)))))
* ct - p: MPG MPQ
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.ct)-v(xbp.p))), vecmax(abs(v(xbn.ct)-v(xbn.p)))))
* ct - vdd: MPC
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.ct)-v(vddb))), vecmax(abs(v(xbn.ct)-v(vddb)))))
* g - p: MPG MPQ MNP
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.g)-v(xbp.p))), vecmax(abs(v(xbn.g)-v(xbn.p)))))
* g - top: MSW
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.g)-v(topp))), vecmax(abs(v(xbn.g)-v(topn)))))
* g - vdd: MPC MND1
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.g)-v(vddb))), vecmax(abs(v(xbn.g)-v(vddb)))))
* g - vin: MSW MNI
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.g)-v(vinp))), vecmax(abs(v(xbn.g)-v(vinn)))))
* g - x: MND1
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.g)-v(xbp.x))), vecmax(abs(v(xbn.g)-v(xbn.x)))))
* p - smp: MPP MNK
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.p)-v(smp))), vecmax(abs(v(xbn.p)-v(smp)))))
* p - vdd: MPP
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.p)-v(vddb))), vecmax(abs(v(xbn.p)-v(vddb)))))
* s2 - smpb: MNI2 MPI2
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.s2)-v(xbp.smpb))), vecmax(abs(v(xbn.s2)-v(xbn.smpb)))))
* s2 - smpbd: MNI3 MPI3
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.s2)-v(xbp.smpbd))), vecmax(abs(v(xbn.s2)-v(xbn.smpbd)))))
* s2 - vdd: MPI2 MPI3
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.s2)-v(vddb))), vecmax(abs(v(xbn.s2)-v(vddb)))))
* s2 - vss: MNI2 MNI3
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.s2))), vecmax(abs(v(xbn.s2)))))
* smp - smpb: MNI1 MPI1
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(smp)-v(xbp.smpb))), vecmax(abs(v(smp)-v(xbn.smpb)))))
* smp - vdd: MPP MPI1
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(smp)-v(vddb))), vecmax(abs(v(smp)-v(vddb)))))
* smp - vss: MNI1
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(smp))), vecmax(abs(v(smp)))))
* smpb - vdd: MPX MPI1 MPI2
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.smpb)-v(vddb))), vecmax(abs(v(xbn.smpb)-v(vddb)))))
* smpb - vss: MND2 MNI1 MNI2
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.smpb))), vecmax(abs(v(xbn.smpb)))))
* smpb - x: MND2 MPX
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.smpb)-v(xbp.x))), vecmax(abs(v(xbn.smpb)-v(xbn.x)))))
* smpbd - vdd: MPI3
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.smpbd)-v(vddb))), vecmax(abs(v(xbn.smpbd)-v(vddb)))))
* smpbd - vss: MNB MNI3
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(xbp.smpbd))), vecmax(abs(v(xbn.smpbd)))))
* top - vin: MSW
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(topp)-v(vinp))), vecmax(abs(v(topn)-v(vinn)))))
* vdd - x: MND1 MPX
let vmax_v = mx(vmax_v, mx(vecmax(abs(v(vddb)-v(xbp.x))), vecmax(abs(v(vddb)-v(xbn.x)))))
* vss - x: MND2
let vmax_v = mx(vmax_v, mx(vecmax(abs(-v(xbp.x))), vecmax(abs(-v(xbn.x)))))
let vmax_bulk_v = 0
* g - vss: MSW MNI MNP MND1
let vmax_bulk_v = mx(vmax_bulk_v, mx(vecmax(abs(v(xbp.g))), vecmax(abs(v(xbn.g)))))
* p - vss: MNK MNP
let vmax_bulk_v = mx(vmax_bulk_v, mx(vecmax(abs(v(xbp.p))), vecmax(abs(v(xbn.p)))))
* top - vss: MSW
let vmax_bulk_v = mx(vmax_bulk_v, mx(vecmax(abs(v(topp))), vecmax(abs(v(topn)))))
* vdd - vss: MND1
let vmax_bulk_v = mx(vmax_bulk_v, mx(vecmax(abs(v(vddb))), vecmax(abs(v(vddb)))))
* vin - vss: MSW MNI
let vmax_bulk_v = mx(vmax_bulk_v, mx(vecmax(abs(v(vinp))), vecmax(abs(v(vinn)))))
print vmax_v vmax_bulk_v track_err_lsb droop_lsb power_uw
.endc
.end
