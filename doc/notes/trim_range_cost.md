# trim_range's cost, and the short bench trim_sign for the planted trim fault

Architecture, Verification cost: trim_range took about 12 CPU-minutes a
corner (48 in CI) and the planted fault trim_gates_swapped reran it at
every corner (45 more). Here: what a run of it spends, the cuts, the
simulator settings measured on its decks, and the short bench that the
fault now names.

All CPU figures are from this machine with other simulations beside them
(about 8 to 13 runnable processes on 8 cores: another worker's benches and
a ledger of the whole project), so they are upper bounds. `time` is user +
system of `/usr/bin/time -v signoff sim signoff/lagaz.toml BENCH --corner C
-j 1`; per-run seconds are ngspice's own (`rusage all`, "Total analysis
time"). The extracted core, nominal (trim_range and trim_sign have no
mismatch samples).

## Where a run went (commit c277423)

| corner | time | search transient | .op/.noise | code steps | power-up |
|---|---|---|---|---|---|
| tt | 766.8 s | 688.0 s, 27,328 time points (6,336 rejected), 61 strobes in 112 cycles | about 9 s (the rest) | 62.3 s, 3,418 points, 7 x 2 us | 7.2 s, 424 points, 4 us |
| ss_cold | 660.4 s | 593.7 s, 29,078 points (6,995 rejected) | about 7 s | 52.7 s, 3,444 | 7.5 s, 421 |

A strobe costs about 450 time points and 11 CPU-s at tt; a cycle without a
strobe (the comparator's clock held while en = 0) about 40 points, a tenth
of that. Factoring was 29 % of the search's time at tt and 17 % at ss_cold,
device load 65 to 76 %.

## Cuts

1. Searches (57 strobes, 100 cycles, against 61 and 112): every fine
   search is 5 strobes (+-0.96 mV, 64 uV bracket) and starts where the one
   before ended plus the expected move (0.7 mV a centre code, 0.45 mV an end
   code, 42.7 and 84 mV to the ends), so that both codes of each step are
   searched alike; the centre's coarse search spans +-32 mV (7 strobes,
   design review G11); the waits after the centre's one-code changes are 5
   cycles (trim_p - trim_n within 16 uV at ss_cold by the first strobe).
   The ends keep their 8-cycle waits: with 5, the end codes' offsets moved
   by up to 0.58 mV (doc/notes/trim_end_step_start.md).
2. No .op/.noise run: no row reads gm/Id, the gm ratio, the tap spacing or
   the noise estimate; the model bench's comparator runs make the same
   .noise estimate and integration time for the datasheet.
3. Code steps 1.6 us each instead of 2 us: on the reference's waveforms,
   cut at 1.6 us, the slowest tail (64 -> 32 at ss_cold) moves its end
   value so that settle_max_ns reads 348.8 instead of 350.0 ns; at 1 us it
   read 343.2. The power-up run stays 4 us: powerup_vcm_settle_ns (printed
   beside the row) is 3,295 ns at ss_cold and needs its end value later.
4. Simulator settings, below.

## Settings, each against the reference on the same deck

Reference: signoff's `method=gear reltol=1e-4`, truncation tolerance 1
(XSPICE's), largest step 2 ns (search) or 5 ns (code steps) and 10 ns
(power-up). Decks of the 57-strobe plan, hand runs of the deck that signoff
left (`ngspice -b`), the nominal core.

| run | setting | corner | decisions / figures | time points | CPU s (ref) |
|---|---|---|---|---|---|
| search | klu, xtrtol=7, 10 ns | ss_cold | 44 of 57 equal; Vos(65) -0.956 against -1.020, Vos(0), Vos(1) 64 uV off; step_max 0.604 against 0.668: **rejected** | 13,818 (26,565) | 242 (568) |
| search | klu, 10 ns | ss_cold | 57 of 57 equal; every Vos and figure equal | 24,727 (26,565) | 381 (568) |
| search | klu, 10 ns | tt | 57 of 57 equal; every Vos and figure equal | 23,171 (25,189) | 350 (569) |
| code steps | 10 ns | ss_cold | settling 1.4 to 3.2 ns shorter (settle_max 347.3 against 348.8): **rejected** | 1,771 (2,883) | 31 (56) |
| code steps | klu | ss_cold | every settling time equal to 0.1 ns | 2,883 (2,883) | 35 (56) |
| code steps | klu | tt | equal | 2,856 (2,856) | 34 (53) |
| power-up | klu | ss_cold | vcm_tau, vcm and trim settling equal | 421 (421) | 5.4 (7.1) |
| power-up | klu | tt | equal | 424 (424) | 4.1 (6.4) |
| trim_sign | klu, 10 ns | tt | 21 of 21 equal; Vos and range equal (39.936 mV) | 8,569 (9,182) | 139 (240) |
| trim_sign | klu, 10 ns | ss_cold | 21 of 21 equal; Vos and range equal (37.888 mV) | 9,397 (10,047) | 123 (182) |
| search | klu, 2 ns (kept) | tt | 57 of 57 equal; every figure equal | 25,156 (25,189) | 403 (whole bench, signoff sim) |
| search | klu, 2 ns (kept) | ss_cold | 57 of 57 equal; every figure equal | 26,642 (26,565) | 431 (whole bench, signoff sim) |
| trim_sign | klu, 2 ns (kept) | tt | 21 of 21 equal; range 39.936 mV | 9,168 (9,182) | 128 (signoff sim) |
| trim_sign | klu, 2 ns (kept) | ss_cold | 21 of 21 equal; range 37.888 mV | 10,032 (10,047) | 140 (signoff sim) |

The searches keep the 2 ns largest step with KLU: with 10 ns the same
sequencer decks of trim_search and trim_drift reported time reversals in
Icarus at clock edges (doc/notes/comp_cosim_time_reversal.md), which the
runs here did not show but which a run at another corner may meet. The
2 ns rows are `signoff sim signoff/lagaz.toml trim_range|trim_sign --corner
tt|ss_cold -j 1` of the merged benches, four at once with one to three
other simulations beside them, decisions compared line by line with the
reference runs of the same plan.

KLU's operating point starts with "singular matrix" at an rppd node and
converges by gmin stepping (doc/notes/comp_op_klu.md saw it fail once on
the schematic; here every run converged and its decisions were equal).
The reference's CPU figures are of the signoff runs, the settings' of hand
runs at other times: the loads differ, so the time points are the firmer
figure. Two corners and the nominal circuit each; the crossing's mismatch
samples 7 and 8 (doc/crossings.md) ran with these settings, with no
reference run beside them.

## trim_sign

The fault needs only the sign of the trim: min(Vos(0) - Vos(64),
Vos(64) - Vos(127)) to about 1 mV, against the specification's 25 mV. One
search a code from the operating point at 64: 6 strobes at 64 (+-32 mV),
7 at 0 (+-64 mV about Vos(64), so either sign of the trim is found), 8 at
127 (+-128 mV); 1 mV brackets; 4 and 6 idle cycles after the code changes.
21 strobes, 33 cycles.

Runs (commit 55c40da, `signoff sim signoff/lagaz.toml trim_sign --corner C
-j 1`, one corner a command, one other run of trim_range beside them and
the machine's other load):

| corner | vos0_mv | vos64_mv | vos127_mv | range_mv | time points | time |
|---|---|---|---|---|---|---|
| tt | 39.936 | -0.512 | -40.448 | 39.936 | 8,569 | 146.6 s |
| ss_cold | 38.912 | -0.512 | -38.400 | 37.888 | 9,397 | 129.3 s |
| ss_hot | 36.864 | -0.512 | -37.376 | 36.864 | 8,518 | 130.4 s |
| ff_hot | 40.960 | -0.512 | -40.448 | 39.936 | 8,243 | 132.2 s |
| tt, trim_gates_swapped | -39.936 | 0.512 | 39.424 | **-40.448** | 8,587 | 133.2 s |
| ss_cold, trim_gates_swapped | -38.912 | 0.512 | 38.400 | **-39.424** | 9,396 | 138.4 s |

The faulted rows are a copy of the tree of 55c40da with
tests/faults/trim_gates_swapped.patch applied and `make netlists pex` run
in it (a git worktree in /tmp), then the same command there: row trim_sign
missed at both corners, as it must. trim_range read 39.73 mV at tt and
38.32 at ss_cold beside trim_sign's 39.94 and 37.89 (1 mV brackets), and
36.74 mV at ss_hot in the last whole run (README), beside 36.86.

## Before and after

trim_range, `signoff sim ... --corner C -j 1` (time: user + system):

| | commit | strobes / cycles | search: time points, s | code steps | power-up | .noise | time |
|---|---|---|---|---|---|---|---|
| tt before | c277423 | 61 / 112 | 27,328, 688.0 | 3,418, 62.3 s | 424, 7.2 s | yes | 766.8 s |
| tt after | 55c40da | 57 / 100 | 23,171, 339.1 | 2,856, 31.4 s | 424, 5.1 s | no | 385.1 s |
| ss_cold before | c277423 | 61 / 112 | 29,078, 593.7 | 3,444, 52.7 s | 421, 7.5 s | yes | 660.4 s |
| ss_cold after | 55c40da | 57 / 100 | 24,727, 377.6 | 2,883, 27.1 s | 421, 5.1 s | no | 418.5 s |

Beside the "before" runs: each other's run, another worker's benches and
the ledger's seven runs (load 8 to 13); beside the "after" runs: trim_sign
at the four corners, then its faulted runs, and the same others (load 6 to
7). The plan alone (57 strobes, 100 cycles, reference settings, commit
55c40da's plan at f19b506's settings) took 639.2 s (tt) and 642.4 s
(ss_cold) at load 8 to 9; trim_sign at reference settings 246.2 s (tt) and
186.0 s (ss_cold).

Figures, before -> after: tt range 39.744 -> 39.728 mV, step_max 0.768 ->
0.700 (Vos(63) 0.288 -> 0.220: the centre step 63-64 searched anew, 68 uV,
about one bracket), step_end 0.672 -> 0.610, settle_max 63.1 -> 63.1 ns,
powerup_trim_settle 206.8 -> 206.8 ns; ss_cold range 38.336 -> 38.320,
step_max 0.672 -> 0.668, step_end 0.224 -> 0.482
(doc/notes/trim_end_step_start.md), settle_max 350.0 -> 348.8 (the 1.6 us
step), powerup_trim_settle 1471.8 -> 1471.8.

In CI (four corners): trim_range about 27 CPU-minutes against 48; the
fault's rerun of trim_sign about 9 on the faulted copy (its build, `make
netlists pex`, apart) against 45 for trim_range's, and the row trim_sign
itself about 9 more.

## The crossing of design review G11

`python3 benches/crossings.py --only trim_range_wide --report-run -j 2`
(commit 40f94dc; doc/crossings.md, section "Re-run: trim_range_wide"):
trim_range on mismatch samples 7 and 8 at ss_cold with the input common
mode at 0.57 and 0.63 V, the extracted core, KLU and 10 ns: all four runs
ended and met the four rows (range 34.10 to 45.68 mV, step_max 0.572 to
0.796 mV, settle_max 353 to 366 ns, power-up 1,663 to 2,050 ns). On the
extracted core sample 7's Vos(64) is +7.2 mV (0.57 V) and +6.2 mV (0.63 V),
against the +14.8 mV raw offset that its schematic showed; the centre's
coarse search now spans +-32 mV either way. 1,635 CPU-s for the four runs
(user + system, two at a time, load about 7).
