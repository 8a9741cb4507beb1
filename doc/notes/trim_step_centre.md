# trim_step read 1.008 mV at tt: Vos(64) was measured unlike its neighbours

Seen: in the whole `signoff run` of commit 1bd01cf, trim_range at tt read
Vos(63), Vos(64), Vos(65) = +0.352, +0.032, -0.976 mV: steps of 0.32 and
1.008 mV (the row's limit is 1 mV), where gm_ratio 0.694 and delta 0.5045 mV
give 0.70 mV for each; ss_hot read 0.32 and 0.976 mV. Waiting eight cycles
instead of two after each code change gave the same figures to the last
digit, so the trim nodes' settling was not the cause.

Cause: Vos(64) came from the first search after the operating point, 12
steps from +-131 mV, while Vos(65) and Vos(63) came from searches of +-2 and
+-4 mV that start where the search before ended. The comparator's decision
near its threshold depends on the decisions before it (its recent history:
doc/notes/comp_cadence_offset.md), so the coarse search's end read about
0.35 mV away from a fine search's.

Fix: a coarse search (9 steps, 512 uV) finds where Vos(64) lies, then a fine
search of +-2 mV from there measures it as Vos(65) and Vos(63) are measured;
the waits after code changes are eight cycles, as the controller's trials
wait. `signoff sim signoff/lagaz.toml trim_range --corner tt,ss_hot`: steps
0.672 and 0.688 mV at tt, 0.656 and 0.672 mV at ss_hot.

Again, with the sign-magnitude trim DAC: to save strobes, one commit
measured Vos(64) with a single search of 11 steps from +-32 mV, and Vos(0)
and Vos(127) each with one search of 11 steps from +-131 mV, their
neighbours with short searches from there. `signoff sim signoff/lagaz.toml
trim_range --corner tt,ss_cold,ss_hot,ff_hot` (commit 3eb1f11 with that
plan) read Vos(63), Vos(64), Vos(65) = +0.328, +0.016, -0.992 mV at tt
(steps 0.312 and 1.008 mV: trim_step missed) and an end step of 0.064 mV at
ss_cold, where the centre steps were 0.66 and 0.69 mV. Same cause: a figure
from a wide search against one from a narrow search. Fix (commit 4754b2f):
every figure comes from a fine search that starts where the one before
ended, after a short coarse search that only positions it (4 steps at the
centre, 7 at each end), so the two codes of every step are searched alike.
