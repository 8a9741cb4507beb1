# trim_search reads 1.7 to 1.9 mV of residual once it runs at truncation tolerance 7

Seen: at truncation tolerance 1 (what XSPICE imposes once d_cosim is in the
deck) one sample of `trim_search` at tt took 16.5 minutes of one thread
(doc/notes/comp_cpu_time.md), so the row's 40 runs (10 samples at four
corners) would take about 11 hours of CPU, past CI's two hours on 8 cores.
The searches were therefore set to `set xtrtol=7` (benches/compbench.py,
SEARCH_TRTOL), about half the time points. In the CI run of this commit the
first samples at tt then read residuals of 1.86, 1.73 and 0.70 mV (raw
offsets 0.13, -11.6 and 2.4 mV; codes 59, 46 and 67), where the same first
sample at tolerance 1 had read 0.45 mV (code 61); one sample stopped with
"timestep too small" at 6.27 us.

Cause: the decision rests on a few fC integrated in about 1 ns, and a looser
local truncation error lets the two sides' steps differ by more than that:
the comparator's offset itself moves by 0.3 to 1.5 mV with the tolerance
(doc/notes/comp_timestep_offset.md), differently in the calibration's
trials and in the conversion frames.

Fix: none yet. The row residual_offset stays open in signoff/pending with
these figures. What would close it: a bench that is accurate at tolerance 1
and costs less, for example with the PMOS-only trees that
doc/notes/comp_cpu_time.md proposes (a change of the architecture, for its
review), or a search that needs fewer strobes.

Later: those runs were made while the bench's sequencer passed 0 on az and
the code until their first change (doc/notes/comp_bench_sequencer.md, item
5): the raw-offset search ran at code 0, and the first eight cycles of the
calibration at code 0 with az = 0. With that fixed and the cheaper frames
(doc/notes/comp_cpu_time.md), tt sample 1 gave the same decisions at
tolerance 1 and at 7 (residual 0.336 mV, code 57, raw offset -4.48 mV, one
hand run of the same deck at each). The searches stay at tolerance 7; one
sample agreeing is not a proof that every corner and sample would, so the
comparison at tolerance 1 is to be repeated on more samples and corners.

Later still: in the whole `signoff run` of commit 1bd01cf (this machine,
8 jobs) tolerance 7 stopped two more runs with "timestep too small":
trim_search ff_hot sample 7 at 7.8625 us (a rising clock edge of the last
frame) and trim_drift tt sample 8's calibration at 2.645 us. A hand run of
the same trim_search deck at tolerance 1 ran to its end in 387 s (residual
0.32 mV at the first strobe, 0.18 mV at the later ones, code 82). Fix: with
the comparator's clock held while en = 0 (doc/notes/comp_cpu_time.md) a
sample costs little enough, and every comparator bench is back at the
tolerance of 1 that XSPICE sets; `xtrtol` is no longer used.
