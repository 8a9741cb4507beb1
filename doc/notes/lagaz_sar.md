# lagaz_sar: controller and its d_cosim wrapper

Files: `rtl/lagaz_sar.sv` (synthesisable controller), `rtl/lagaz_sar_cosim.sv`
(ports for ivlng), `rtl/lagaz_sar.spice` (subcircuit with bridges),
`xschem/lagaz_sar.sym` (primitive symbol), the logic bench
`benches/logic.py` (`tests/sar_tb.sv` around the analog model
`tests/sar_analog.sv`, and the reset test `tests/sar_reset_tb.sv`), tests
`tests/test_sar_cosim.py`, `tests/cases/sar_cosim_smoke.sp`,
`tests/cases/sar_sym_netlist.sch`. `make test-sar` runs them all. The
OpenROAD flow of the controller is in `flow/`.

## What a deck needs

- `make cosim` (builds `build/lagaz_sar.vvp`; `-s lagaz_sar_cosim` so the
  vvp has one root, which ivlng takes as the model).
- The folder ngspice runs in holds `lagaz_sar.vvp`, e.g.
  `ln -s $ROOT/build/lagaz_sar.vvp lagaz_sar.vvp` (the .model line names
  the bare lowercase file: ngspice lowers the case of sim_args paths).
- `.param vdd=...` (the corner's supply; signoff passes it).
- `.include $ROOT/rtl/lagaz_sar.spice` (the .model lines are inside the
  subcircuit: the deck needs none).
- `x1 clk rst_n cmp smp az en hi[8] ... hi[0] lo[8] ... lo[0] t[6] ... t[0]
  cal_done dout[9] ... dout[0] dvalid vdd vss lagaz_sar` (xschem writes this
  line from the symbol).
- One instance and one analysis a process (see sar_cosim_second_run.md).

Levels: inputs switch at vdd/2 (between the pin and vss); outputs are 0 or
{vdd} above vss through 1 ohm, 20 ps ramps; bridge delays 1 ps, d_cosim
delay 10 ps. The outputs do not follow a VDD ramp: they sit at the final
{vdd} (reset values while rst_n is low); the kit buffers after them in
lagaz_adc are on the real supply.

## Timing (rising edges counted from rst_n rising)

Trial j's strobe enable at edge WAIT+8j+7 (WAIT=48), cal_done at edge 104
(6.5 us), first dvalid at edge 120 (one whole conversion after cal_done),
then every 16 edges. The smoke run saw exactly these edges in ngspice.

## CPU (this machine, one thread)

Smoke deck, 0.5 ns step: 3 us 0.29 s (user+sys) against 0.01 s for the same
sources without the controller; 15 us 1.15 s against 0.08 s. About 0.07 s
a microsecond at this step, mostly the 40 output bridges at every time
point; small beside the transistor blocks.
