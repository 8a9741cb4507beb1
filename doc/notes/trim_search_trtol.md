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
