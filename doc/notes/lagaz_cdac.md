# lagaz_cdac: design notes

One side of the split-MSB array, xschem/lagaz_cdac.sch; bench benches/cdac_step.sp.

## Failures met and their fixes

- **Floating top plate broke the operating point (cdac_step, tt, first hand run).** With the
  top plate held only by the off bootstrapped switch and the 1024 series capacitors, gmin and
  source stepping failed and ngspice fell back to a transient operating point; the top plate then
  drifted about 0.3 mV/us and dn0/up0 read -0.953/+0.778 mV instead of about -/+0.87 mV. Fix: an
  az switch (kit NMOS to vcm, as the comparator's az switches do in cycle 0) closed at t = 0 and
  opened at 15 ns gives the operating point a DC path; the normal operating point converges and
  dn0/up0 read -0.873/+0.862 mV at tt.
- **Top-plate parasitic over 1.5 % (cdac_step, tt).** A first wire estimate of 20 fF on the top
  plate, with 10 fF for the comparator input and the boot switch's own junction, gave
  cp_pct = 1.51 %. The estimate was revised to 15 fF: the top plates join on TopMetal1 above
  their own bottom plates (that coupling is part of each unit), so only the trunk to the switch
  and comparator (about 150 um) counts. cp_pct = 1.33 %. Still an estimate until extraction.

## Figures

C_side = 1024 x 2.168 fF = 2.220 pF (1.15 um square units: 1.984 fF area + 0.184 fF perimeter).
Cp in the bench: 15 fF wire (in the cell) + 10 fF comparator-input estimate (bench) + the off
lagaz_boot and az switch junctions; cp_pct = 1.32-1.34 % over the corners.
Expected MSB step VREF x 256/(1024 x 1.0133) = 222.0 mV; measured -222.0/+222.0 mV.
dn0/up0 carry about +-0.04 mV of numerical error (reltol 1e-4 on a floating 0.6 V node).

cdac_step, `signoff sim signoff/lagaz.toml cdac_step --corner C` (schematic, final cells):

| corner | dn8_step_mv | up8_step_mv | dn0_step_mv | up0_step_mv | settle_lsb | cp_pct | vref_droop_mv |
|---|---|---|---|---|---|---|---|
| tt | -222.05 | 222.04 | -0.8725 | 0.8623 | 0.0016 | 1.330 | 0.42 |
| ss_cold | -222.07 | 222.04 | -0.8855 | 0.8494 | 0.0056 | 1.320 | 0.24 |
| ss_hot | -222.06 | 222.05 | -0.8721 | 0.8627 | 0.0015 | 1.326 | 0.23 |
| ff_hot | -222.02 | 222.02 | -0.8714 | 0.8630 | 0.0011 | 1.340 | 0.64 |

At tt the MSB top-plate step is within 1 % of its final value 2.9 ns after the PWL edge and
within 0.1 % after 4.9 ns (hand run, same deck).
