# Residual at 125 C after a 27 C trim: 2.2 and 3.7 mV (second-stage mismatch)

Seen: `signoff sim signoff/lagaz.toml trim_drift --samples 2 -j 1 --corner tt`
with latch devices of 0.13 um and MI1/MI2 of 2 um x 0.13 um: residual_hot
2.18 mV (code 63) and 3.71 mV (code 69); the stretch limit is 3 mV. The
tree-less scratch cell with the same two mismatch seeds, offset found at 27
and 125 C by isolated strobes: -1.62 -> -2.38 mV and +5.17 -> +7.60 mV, a
rise of 47 % in both.

Cause: the main pair's threshold mismatch does not move with temperature,
but the second stage's mismatch (2 um x 0.13 um devices, sigma(Vt) about
7.6 mV each) reaches the input divided by the first stage's gain, a few
times only in a dynamic integrator whose drains fall by a few hundred mV
before the latch takes over, and that gain falls with temperature (gm/Id 11.7
at 27 C, 10.9 at 125 C). With MI1/MI2 4 um x 0.4 um and the latch at
L = 0.3 um (same draws, normalised), the two scratch samples moved by
-1.02 and 0.00 mV from 27 to 125 C instead of -0.77 and +2.43 mV.

Fix: MI1/MI2 4 um / 0.4 um, latch L 0.3 um (kept). Decision time rises from
about 1.0 to 1.8 ns at ss_cold (comp_tdec), power by about 1.4 uW.
