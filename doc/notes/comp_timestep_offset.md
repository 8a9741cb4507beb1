# Comparator offset depends on the time-step control (trtol, reltol)

Seen: the offset that a search finds on lagaz_comp moved with the
simulator's truncation tolerance. On the tree-less scratch copy of the cell
(same core), code 64, ss_hot, searches of 14 and 9 strobes:

| trtol | reltol | Vos(64) found |
|---|---|---|
| 1 (XSPICE forces it) | 1e-4 (signoff's) | -0.344 mV |
| 1 | 3e-5 | -0.344 mV |
| 1 | 1e-3 | +1.176 mV |
| 7 (`set xtrtol=7`) | 1e-4 | +0.024 mV (tt: +0.264 mV) |

Cause: the decision rests on a differential charge of a few fC integrated in
about 1 ns; a looser local truncation error lets the two sides' steps differ
by more than that.

Fix: every comparator bench runs with trtol=1 and reltol=1e-4 (converged:
3e-5 gives the same decisions). The command benches get trtol=1 from the
XSPICE sequencer; the plain deck comp_tdec sets `.options trtol=1`. Do not
override XSPICE's trtol with `xtrtol`, and do not loosen reltol to save time.

Later: one commit set `xtrtol=7` on the searches of trim_search and
trim_drift for CI time; it stopped runs with "timestep too small"
(doc/notes/trim_search_trtol.md) and is gone again: every comparator bench
runs at trtol=1.
