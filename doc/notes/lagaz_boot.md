# lagaz_boot: design notes

Bootstrapped NMOS top-plate switch, xschem/lagaz_boot.sch; bench benches/boot_stress.sp.

## Failures met and their fixes

- **Discharge cascode near the oxide limit (boot_stress, ss_cold, hand run).** With MND1 2 um and
  MND2 0.5 um, MND1's drain-source reached 1.547 V at the off edge: the cascode gate is VDD
  (1.08 V), so x can fall well below VDD - Vt while g is still at vin + boost (1.9 V). Fix: MND1
  3 um in 2 fingers and MND2 0.3 um, so MND2 sets the current and x stays near VDD - Vt; 1.487 V
  at ss_cold (`signoff sim signoff/lagaz.toml boot_stress --corner ss_cold`). Cost: MSW opens
  0.39-0.49 ns after smp falls instead of 0.35-0.39 ns (ss_cold, 0.15 and 1.05 V inputs).
- **A longer switch leaked more (boot_stress, ff_hot, hand runs).** To cut the hold droop,
  MSW 8 um / 0.18 um and 10 um / 0.25 um were tried: droop rose from 0.19 LSB to 0.49 and
  1.06 LSB over 625 ns. In this kit's lv NMOS the threshold is highest at the minimum length
  (reverse short-channel effect), so the wider, longer device leaks more. Kept 6 um / 0.13 um.

## Figures (signoff sim, schematic, boot_stress)

| corner | vmax_v (V) | vmax_bulk_v (V) | droop_lsb | power_uw (both) |
|---|---|---|---|---|
| tt | 1.440 | 2.021 | 0.0006 | 0.156 |
| ss_cold | 1.487 | 1.931 | 0.0001 | 0.124 |
| ss_hot | 1.397 | 1.931 | 0.004 | 0.128 |
| ff_hot | 1.463 | 2.105 | 0.187 | 0.320 |

track_err_lsb is below 0.001 LSB at every corner (tau 0.5-1.2 ns against 312 ns).
Crossings run by hand (same deck, kit models): ss 1.32 V -40 C: vmax_v 1.549 V (MND1 at the off
edge); ff 1.32 V -40 C: 1.500 V (MPP at the on edge); ff 1.08 V 125 C: 1.278 V, droop 0.18 LSB.

Tracking time constant (source 100 ohm + switch, 2.2 pF), fitted from small steps by hand:
ss_cold 0.71 ns at 0.15 V to 1.23 ns at 1.05 V; ff_hot 0.48 to 0.58 ns. With tau(v) fitted as
a + b(v - 0.6) + c(v - 0.6)^2 (ss_cold: c = 0.30 ns/V^2), the differential third harmonic of
the tracking error e = tau(v) dv/dt at 500 kHz and 0.45 V per side is w c A^2 / 4 = 4.8e-5, about
-86 dBc; the first-order term cancels between the sides. This is an estimate, not a sine run.

## Open

- vmax_bulk_v: the gate node g sits at vin + boost (up to 2.1 V) above the substrate, which is
  the body of MSW, MNI and MNP (under their channel while on) and the drain junction of MND1.
  vmax_v leaves these pairs out. An isolated p-well (kit isolbox) with the body taken to cb
  would bound them; not done.
- The pedestal on opening is -2.9 mV at 0.15 V and -4.1 mV at 1.05 V (ff_hot): mostly common
  mode, its input-dependent part is a gain error of about 0.14 % per side.
