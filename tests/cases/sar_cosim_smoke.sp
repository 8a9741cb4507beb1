* Smoke test of the d_cosim controller rtl/lagaz_sar.spice (no kit models).
* Runs in a folder that holds lagaz_sar.vvp (a link to build/lagaz_sar.vvp):
*   cd build/sar_cosim_smoke && ngspice -b ../../tests/cases/sar_cosim_smoke.sp
* Clock 16 MHz, cmp from a plain source: held at 1 through the first
* calibration and conversions (code 127, dout 1023), then rst_n pulsed low
* at 8.02 us with cmp held at 0 (second calibration: code 0).
* Writes sar_cosim_smoke.txt (wrdata) for tests/test_sar_cosim.py.

.param vdd=1.2
.include ../../rtl/lagaz_sar.spice

vdd vdd 0 {vdd}
* rising edges cross vdd/2 at 0.5 ns + k * 62.5 ns
vclk clk 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
* reset low until 100 ns, low again 8.02-8.15 us (between clock edges)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd} 8.02u {vdd} 8.021u 0 8.15u 0 8.151u {vdd})
vcmp cmp 0 pwl(0 {vdd} 8.02u {vdd} 8.021u 0)

* hi keeps the bus names xschem gives (hi[8] ...), which ngspice's v()
* can't probe; lo, t and dout have plain names for the probes
x1 clk rst_n cmp smp az en
+ hi[8] hi[7] hi[6] hi[5] hi[4] hi[3] hi[2] hi[1] hi[0]
+ lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ t6 t5 t4 t3 t2 t1 t0 cal_done
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid
+ vdd 0 lagaz_sar

* hi[8] and hi[0] probed through 1 ohm into 5 fF (about a kit buffer's input)
rhi8 hi[8] hi8p 1
chi8 hi8p 0 5f
rhi0 hi[0] hi0p 1
chi0 hi0p 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 15u
wrdata sar_cosim_smoke.txt v(clk) v(rst_n) v(smp) v(az) v(en) v(cal_done) v(dvalid)
+ v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(hi8p) v(hi0p) v(lo8) v(lo0)
rusage totcputime
quit
.endc
.end
