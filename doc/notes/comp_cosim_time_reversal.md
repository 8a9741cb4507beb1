# With a 10 ns largest step the bench sequencer reports "time reversal"

Seen: `signoff sim signoff/lagaz.toml trim_search --corner tt --samples 2
-j 1` (and ss_cold, and trim_drift at tt) on commit 686e32e, whose decks
ran with KLU and a 10 ns largest step, failed every run: "Error: time
reversal (4.4875e-06->4.481281109e-06) in Icarus Shim VPI!", one to seven
times a run, each at a rising clock edge of the frames or of the hot run
(3.175, 3.6125, 4.4875 us: edges 50, 57 and 71). The decisions and codes
printed were those of the reference run, and the hand runs of the same
settings (doc/notes/comp_search_cost.md) had printed the same lines, which
the comparison of decisions did not look for.

Cause: after a long step up to a clock edge the solver rejects the step
past the edge and goes back by up to 6 ns, behind a time at which d_cosim
has already let Icarus run; Icarus cannot go back. With 2 ns as the
largest step none of 31 runs of these decks and of the bench before showed
it (19 with Sparse, 12 with KLU); with truncation tolerance 7 and 10 ns it
did not show either (the steps then shrink before the edge), but that
setting moves decisions.

Fix: the benches keep the 2 ns largest step; the message fails the run
(compbench.run_ngspice reads lines that start with "Error"), so a digital
state that may have missed its rollback never gives a figure.
