# The model's top-plate parasitic run took 132 CPU-seconds

Seen: the first `model_cp` run (benches/modelbench.py: both arrays, two
lagaz_boot and lagaz_comp, one MSB step) took 132 s of one thread at tt, more
than half of the whole `model` bench, which a planted fault reruns at four
corners twice.

Cause: `tran 0.1n 660n` with no largest step: ngspice then caps the step at
the print step, 0.1 ns, so the 660 ns of a circuit that is static but for
two edges took 6,600 or more time points with the comparator's 600 MOS in
each. The first 400 ns were mostly waiting (smp high to 332 ns).

Fix: smp high 20-120 ns, hi[8] at 150 ns, the tops read at 149 and 300 ns,
and `tran 0.5n 310n 0 2n`: 21 s at tt. Cp/C_side read 1.5088 % against
1.5043 % before (the tops read 150 ns after the step, not 250 ns): 0.3 % of
Cp, 0.00005 of the full scale.
