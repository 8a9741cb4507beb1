# Whole-ADC run: the bench's 1 nH on VDD tripled the time points

Seen: cuts of the `adc` deck (`benches/adc.py`, tt, one thread, 1.2 us
from power-up: the VDD and VREF ramps and 15 clocks of the power-up wait)
took 6,207 time points with VDD through 0.5 ohm and 1 nH, 1,938 with the
1 nH removed, and 6,214 with the 1 nH on VREF removed instead (so VREF's
damped decoupling, doc/notes/adc_decap_ringing.md, holds). Ringing of
v(vdd) after a clock edge was below 1.5 mV, but the step control follows
the inductor's current, which rings against its small mean, for about 3 ns
after every clock edge (steps of 10 to 40 ps): some 120 of the 295 time
points of an idle clock cycle were spent there. A larger or more damped
VDD decoupling (20 or 40 pF, 10 to 14 ohm, or a separate damping branch)
brought the cut to 3,295-4,002 points only.

Cause: the bench put 1 nH in series with VDD, where only VREF is to see a
real source impedance (about 1 ohm and 1 nH). The comparator benches had
already dropped it (doc/notes/comp_supply_ringing.md).

Fix: VDD through 0.5 ohm without inductance; VREF keeps 1 ohm and 1 nH. The
maximum step of the transient is set to 5 ns (it defaulted to the 1 ns
print step: 10 % fewer points). The whole run at tt then took 21 minutes of
wall time, against 38, and ss_cold finished in 25 minutes where it had not
finished in 110 (runs `signoff sim signoff/lagaz.toml adc --corner tt` and
`--corner ss_cold`, this session, with six other runs on the machine), with
the same codes at tt as before.
