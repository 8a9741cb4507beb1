# Comparator benches stopped with "timestep too small" at a clock edge

Seen: in the clean-clone `.ci/run` of commit 0a98996 three `trim_search`
samples stopped with "Timestep too small", each at a clock edge: ff_hot
sample 4 at 2.1125 us, ff_hot sample 6 at 550 ns and ss_hot sample 8 at
362.5 ns. Their rows then had no value, and CI would have failed.

Cause, as far as the runs show: the benches' transient ran with a largest
step of 5 ns, and every stop came at a clock edge after the solver had
taken long steps. That the edge's step collapse follows from the long
step before it is a reading of these runs, not shown by a run of its own:
no solver trace was taken.

Fix: a largest step of 2 ns in the deck of every command bench of the
comparator (`benches/compbench.py`). Hand runs of the stopped decks with
1, 2, 2.5 and 4 ns all ran to their ends on ss_hot sample 8, and 2 ns on
ff_hot sample 6; then `signoff sim signoff/lagaz.toml trim_search
--corner ff_hot,ss_hot -j 8` ran all 20 samples to their ends, the three
stopped ones included (ff_hot sample 4: residual 0.448 mV, code 66;
ff_hot sample 6: 0.064 mV, code 69). The truncation tolerance and reltol
stay as doc/notes/comp_timestep_offset.md fixes them.

Cost: those 20 samples took 144 CPU-minutes (7.2 a sample) with eight
runs on eight cores; two tt samples later took 4.6 CPU-minutes a sample
with up to seven other runs beside them (README, CPU time), where a sample
at 5 ns had taken about 5 with other runs beside it (rusage 302 s,
doc/notes/comp_cpu_time.md). The loads differ, so the smaller step's cost
is not separated from the load's; the benches' CPU budgets stand open in
signoff/pending.
