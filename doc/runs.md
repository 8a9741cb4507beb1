# Runs

The runs that the README, the datasheet and the design review name, and the
clean-clone CI runs before them. A clean-clone run is `.ci/run` in a fresh
clone of the commit named, with an empty HOME; its time is the wall time of
the whole `.ci/run` and its CPU the user and system time that
`/usr/bin/time -v` gave for it.

| run | what | commit | machine | wall time | CPU | verdicts |
|---|---|---|---|---|---|---|
| K | clean-clone `.ci/run` of the commit after J, whose changes are documents, plots and pending's text only | 694c8a1 | 8 cores | 43.8 min | 291 CPU-min (user 17,357 s, system 82 s) | both configurations SIGNOFF PASS (spec 23 of 23 in 2,344 s, faults 3 of 3 in 266 s, the layout fault caught); every figure of both reports' values as in J; `lock` N/A, as in J |
| J | clean-clone `.ci/run` of the drawing with the fn and fp MIMs 1.0 um off the core's axis; every figure of the README's table and the datasheet | cbbaaf3 | 8 cores | 39.8 min | 266 CPU-min (user 15,912 s, system 73 s) | both configurations SIGNOFF PASS (spec 23 of 23 in 2,122 s, faults 3 of 3 in 242 s, the layout fault caught); `lock` N/A, as the clone had no locked copy beside it to compare with |
| G | clean-clone `.ci/run`, the benches cut to what their figures need (doc/notes/ci_cost.md) | 702e342 | 8 cores | 55.2 min | 361 CPU-min (user 21,586 s, system 88 s) | both configurations SIGNOFF PASS (spec 23 of 23, the three faults of `signoff/lagaz.toml` and the layout fault caught) |
| H | clean-clone `.ci/run` of the commit after G, whose changes are documents and pending's text only | b88259a | 8 cores | 52.2 min | 344 CPU-min (user 20,538 s, system 83 s) | both configurations SIGNOFF PASS (spec 23 of 23, faults 3 of 3, the layout fault caught) |
| I | clean-clone `.ci/run` of a commit whose changes after H are documents and pending's text only | 14a5a82 | 8 cores | 84.2 min | 560 CPU-min (user 33,454 s, system 139 s) | both configurations SIGNOFF PASS (spec 23 of 23, faults 3 of 3, the layout fault caught); every row's worst figure as in G; `lock` N/A, as the clone had no locked copy beside it to compare with |
| F | clean-clone `.ci/run`, the comparator's extraction in every bench that places it | 3344a6c | 8 cores | 101.2 min | 615 CPU-min (user 36,762 s, system 157 s) | both configurations SIGNOFF PASS (spec 22 of 22, the three faults of `signoff/lagaz.toml` and the layout fault caught) |
| D | clean-clone `.ci/run`, the comparator's schematic in `signoff/lagaz.toml` | 4a4d7bf | 8 cores | 100.7 min | 608 CPU-min | both SIGNOFF PASS |
| X | `make crossings`, outside CI (doc/crossings.md) | be9edde | 8 cores, 3 threads | | | as doc/crossings.md lists |
| X, re-run | trim_range on mismatch samples 7 and 8 at the common-mode crossings (doc/crossings.md, "Re-run: trim_range_wide") | 40f94dc | 8 cores, 2 threads | 14 min | 27 CPU-min | every row met |
| offsets | `make offsets` (doc/offsets.md), on run J's extraction | cbbaaf3 | 8 cores, 2 threads | 16 min | not timed | exit 0 |

Run J's mismatch samples are other draws than those of G, H and I on the
same seeds. The kit's mismatch gives each device its draw in the order in
which the netlist lists the devices, and Magic's extraction of the drawing
of cbbaaf3 lists the core's devices in another order than that of 702e342,
with the same devices and nets. Tried on trim_search at tt, samples 1 to
5 (`signoff sim`, 4 threads): the earlier extraction, and the new one with
its devices put back in the earlier order (its capacitances kept), both
read codes 62, 73, 63, 49 and 74 and residuals of 0.080 to 0.364 mV
(G's range at tt over its ten samples); in run J the new order read codes
69, 61, 52, 53 and 63 and residuals of 0.320 to 0.844 mV. Rows on
mismatch samples (residual_offset, residual_hot) compare between runs
only on one extraction. Of the nominal figures, the
decision time moved by under 2 ps, the trim step at ss_cold from 0.668 to
0.604 mV and the model's SFDR at tt from 72.97 to 72.98 dB; the others
read as in G to the digits printed.

Earlier clean-clone runs on the comparator's schematic, for the history of
CI's cost: commit 2de2ddf 88.7 minutes and 525 CPU-minutes, 7accddf 75.8 and
474, 48b925a 76 and 505 (8 cores each). The spread between runs of the same
benches on this machine (G 55.2 minutes, H 52.2, I 84.2, J 39.8, K 43.8) is
not traced.

Run F's `signoff run signoff/lagaz.toml` report gave 4,603 s to its rows and
1,450 s to the planted faults. Its runs' own wall times under that load,
summed by bench from the first deck each run wrote to its last log:
`trim_search` 40 samples 307 minutes, `adc` 4 corners 102, `trim_drift` 10
samples 62, `trim_range` 4 corners 49, `adc_vos_pos` and `adc_vos_neg` 13
each, `model` 7, `cdac_step` 4, `boot_stress` 3, `comp_tdec` 1.5; the planted
faults' reruns `trim_range` faulted 45 and `model` 6 (`flow` and `logic`
write no deck and were not counted so).
