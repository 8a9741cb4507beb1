# The comparator benches take 8 to 17 minutes, not the 1 to 3 asked

Seen (one thread, this machine, at tt; user CPU from `time`):
- trim_range (five searches, 53 strobes, plus an .op/.noise run and a
  power-up run): 9.5 min (tt), 8.4 min (ss_cold).
- trim_search (raw offset, calibration of 64 cycles with 7 strobes, five
  conversion frames): 16.5 min a sample.
- comp_tdec (four strobes, no sequencer): 45 to 50 s.

Cause: the cell has 1,183 MOS of which 1,016 are the two T-gate trees, and
every one is evaluated at every time point; an iteration costs 6.6 ms with
the trees against 0.64 ms for the same deck with the trees replaced by two
resistors (same 5,967 time points and 20,174 iterations for 1.1 us of
strobing: 134 s against 13 s). A strobing cycle costs about 340 time points
and an idle one about 125 (clock edges through the kit buffers), with
trtol=1 (forced by XSPICE, and needed: doc/notes/comp_timestep_offset.md)
and reltol=1e-4.

Tried: KLU (18 % faster, but its operating point fails:
doc/notes/comp_op_klu.md); reltol 1e-3 and xtrtol 7 (half the points, but
the offset moves by 0.3 to 1.5 mV: rejected); VDD without its 1 nH (kept:
the ringing tripled the points, doc/notes/comp_supply_ringing.md);
fewer steps in every search (kept: brackets of 32 to 128 uV where it
matters, 1 mV at codes 0 and 127).

Not tried, as they would change the architecture's "two complementary
7-bit T-gate trees": PMOS-only tree switches (at 0.6 V and 1.08 V the
PMOS carries the current anyway: a T-gate of 0.5/1 um is 75 kohm at
ss_cold, 1/1 um 74 kohm), which halves the tree devices; the scratch
cell with them ran 30 s a us of strobing against 54 s (KLU), i.e. about
45 % less per bench.

## Later: what the benches do now

Seen (this machine, `signoff sim signoff/lagaz.toml trim_search --corner tt
--samples 2 -j 2`, the same two mismatch samples, with other runs loading
the machine): with the conversion frames of the old bench (five frames of
16 clocks) a sample took 526 s of CPU; with seven frames of which six end
after their first strobe (benches/compbench_seq.v, command Q: the nine
later strobes of the last frame carry the second search) it took about the
same under heavier load; with the comparator's clock also held high while
en = 0 it took 280 s. The decisions, codes (57, 62) and figures (residual
0.336 and 0.704 mV, raw offset -4.48 and -0.64 mV) were the same in all
three. A hand run of sample 1's deck at truncation tolerance 1 (XSPICE's)
instead of 7 took 758 s against 505 s (28,972 time points against 16,655)
and gave the same decisions, codes and figures.

Cause of the idle cost: in a cycle without a strobe the two clock edges,
through the bench's kit buffer into the strobe gate, took 45 of the 58
time points of the cycle; about half of a sample's cycles have no strobe
(the trials' az cycles, the frames' tracking cycles).

Fix: the bench holds the comparator's clock high while en = 0 (strobe =
NOR(clk, NOT en) stays low as it would with the clock running) and uses
the shorter frames. The whole-ADC bench keeps the controller's real clock.
The one-to-three-minute budget is still not met (about 4.7 minutes of a
loaded thread a sample): comp_bench_cpu_time stays in signoff/pending.

## With the sign-magnitude trim DAC

The cell now has 549 MOS of its own and 36 kit cells (the two 6-bit trees
and the crossbar are 260 MOS, against 1,016 in the two 7-bit trees).

Seen (user CPU from `time`, this machine, other runs beside them, so upper
figures):
- `signoff sim signoff/lagaz.toml trim_range --corner tt` (commit 3eb1f11's
  cell, the first cut's 53 strobes): 6.5 min, against 9.5 before.
- One trim_search sample at tt, its deck run by hand with `rusage`: 302 s,
  16,575 time points (4,072 rejected), 54,090 iterations, 4.3 ms an
  iteration of which 233 s loading the devices and 49 s factoring.
- Two trim_search samples at tt in one `signoff sim` (-j 2): 9.7 min.

Attempts at the per-bench targets (trim_search <= 3 min a sample,
trim_range and trim_drift <= 4 min), each kept:
1. The circuit: the sign-magnitude trim DAC halves the cell's MOS; a
   strobe costs about 0.6 of what it did.
2. Shorter input-side searches where resolution allows: trim_search's raw
   offset with 7 strobes (1 mV bracket, for the datasheet's histogram)
   instead of 9; trim_range's coarse searches 4 and 7 strobes and its fine
   ones 6 (64 uV brackets, the step limit being 1 mV) instead of 32 uV.
3. Fewer simulated inputs in the whole-ADC R1 benches (four around zero).
Not kept: a single long search in place of coarse-and-fine (fewer strobes,
but a figure from a wide search differs from one from a narrow search:
doc/notes/trim_step_centre.md); reltol 1e-3 or truncation tolerance 7 and
KLU (before: doc/notes/comp_timestep_offset.md, doc/notes/comp_op_klu.md).
trim_range now also reads the end steps and the code-step settling (design
review T2, F1): 61 strobes, about 9 to 10 min a corner with other runs
beside it. The targets stay open in signoff/pending with these figures.

## The planted fault's rerun, and the extracted core

Seen: `signoff run signoff/lagaz.toml --only faults -j 4` (commit 4754b2f,
with eight to nine other simulations on the machine): the faulted copy
failed trim_range at all four corners (range -43.5 to -40.4 mV: caught),
but the clean rerun of the same row did not finish within signoff's 60
minutes and the check ended in a time-out (241 CPU-minutes for the whole
command). Fix: `patience = 2` in signoff/lagaz.toml doubles every tool's
time-out; the loaded machine is the cause, not a fault of the bench.

Seen: one trim_search sample at tt on the extracted core (`parasitics =
"c"`, 7,501 capacitors, 786 devices; a probe configuration in build/) had
not finished after 23 minutes of CPU, against about 5 on the schematic
with the same load; comp_tdec takes 3.7 min a corner extracted against
38 s on the schematic (`signoff sim signoff/lagaz_comp.toml comp_tdec`).
At that rate the 40 residual_offset samples alone would take more than
900 CPU-minutes, against CI's 360. So signoff/lagaz.toml still simulates
lagaz_comp's schematic; the drawn core is signed off by
signoff/lagaz_comp.toml (DRC, LVS, decision_time extracted). Open in
signoff/pending.

## One-thread figures after the sign-magnitude build

`signoff sim` at tt, one thread a ngspice run, with up to seven other such
runs beside it (commit b52d1ec with the R1 benches' trim-code measure
moved; README, CPU time): trim_search 4.6 CPU-minutes a sample, trim_range
8.9, trim_drift 4.5 a sample, comp_tdec 0.62 on the schematic and 3.3 on
the extracted core, the whole ADC 16.3. Still over the targets; open in
signoff/pending.

On a probe copy of signoff/lagaz.toml that gives lagaz_comp its layout
(`parasitics = "c"`), two trim_search samples at tt ran to their ends in
4,081 CPU-seconds, 34 minutes a sample, 7.4 times the schematic's
(residuals 0.32 and 0.064 mV, codes 62 and 73).

## The extracted core in every bench

Magic's netlist with every coupling cost 7 times the schematic because its
small couplings fill in the sparse matrix (doc/notes/pex_coupling_fill.md);
with the couplings under 0.1 fF grounded at both ends, the benches simulate
the extracted core at 1.3 to 1.5 times the schematic's CPU time (user time
from `/usr/bin/time`, at tt, one thread a run, four to seven other runs on
the machine, the tree of commit 3344a6c): a trim_search sample 5.9 minutes,
trim_range 12.1 (10.7 in a first run), a trim_drift sample 5.7, the whole
ADC with the model's block runs 22.4, adc_vos_pos 11.4, comp_tdec 0.94.
comp_tdec now meets its minute; the others stay open in signoff/pending.

Where a trim_search sample's time goes (run F's deck of tt sample 1, its
`.tran` cut short at the end of each phase, `rusage`, two other runs on
the machine): the operating point and the raw-offset search (7 strobes,
to 0.62 us) 79 CPU-seconds, the calibration (64 cycles with 7 strobes, to
4.62 us) 118 more, the seven conversion frames (15 strobes, to 8.27 us)
187 more; 384 s, 18,001 time points and 55,024 iterations in all.
