# What a trim_search sample simulates, and what it costs

Seen: in run F a `trim_search` sample took 5.9 to 7.8 CPU-minutes and the
row's 40 samples about 236 CPU-minutes of CI; `trim_drift` 57. The rules of
architecture, Verification cost: a search takes the fewest strobes that the
resolution of its use allows, starts from the operating point at its first
code and simulates no cycle in which nothing is decided or settled; a
simulator setting counts only if it gives the same decisions and codes as
the reference (`method=gear reltol=1e-4`, truncation tolerance 1).

## Where the time went (the bench before these changes)

One sample's deck (commit c277423's bench, sample 1), its `.tran` paused at
each phase's end (`stop when time > t`, `rusage all`, `resume`: the
figures are cumulative, so each phase is the difference), one ngspice
thread, with about ten other simulations on the 8 cores. Points are
accepted plus rejected time points; seconds are ngspice's analysis time,
which under that load exceeds the run's user CPU (543 s at tt, 395 s at
ss_cold), so read them as shares.

| phase | simulated | cycles | strobes | tt points | tt iterations | tt s | ss_cold points | ss_cold iterations | ss_cold s |
|---|---|---|---|---|---|---|---|---|---|
| operating point (code 64, az=1) | to 1 ns | | 0 | 11 | 20 (194 in the op) | 2.7 | 11 | 20 | 2.5 |
| raw offset (2 idle cycles, 7 strobes) | to 0.62 us | 10 | 7 | 3,044 | 9,638 | 130 | 3,263 | 10,358 | 110 |
| calibration (wait of 8, 7 trials of 8) | to 4.62 us | 64 | 7 | 5,944 | 17,341 | 258 | 6,218 | 18,209 | 173 |
| first-strobe frames (7: six of 7 cycles, one to its first strobe) | to 7.68 us | 49 | 7 | 5,430 | 16,289 | 192 | 5,634 | 16,890 | 163 |
| strobe train (b8..b0) | to 8.27 us | 9 | 9 | 3,650 | 11,715 | 115 | 3,921 | 12,597 | 103 |
| whole | | 132 | 30 | 18,079 | 55,003 | 698 | 19,047 | 58,074 | 551 |

A strobe cycle costs about 400 time points; an idle cycle with the clock
held about 31, which the 2 ns largest step sets (62.5 ns / 2 ns). The raw
offset, which no row reads, was a fifth of the sample; the calibration's
wait of 8 cycles and trial 0's seven az cycles followed an operating point
that is already their end state; the first strobe was searched over
+-8 mV although the calibration leaves it within one step of zero.

## What the bench simulates now

- The raw offsets leave trim_search: `make offsets` (benches/raw_offset.py,
  benches/raw_offset.toml, outside signoff/ so that CI does not run it)
  writes doc/offsets.md.
- Calibration from the operating point at code 64 with az=1 (sequencer
  command J): trial 0 strobes in the first cycle, trials 1-6 as the
  controller's, 49 cycles with 7 strobes. The controller's 48-cycle wait
  and trial 0's 7 az cycles settle the string, vcm and trim nodes from
  0 V, which the operating point has already done (trim_range's power-up
  run shows that settling at each corner).
- The residual is bracketed by the calibration: the code kept is the last
  one at which a trial said 1 with the next code saying 0, so Vos lies
  between 0 and one step (at most 1 mV; run F's steps were at most
  0.768 mV). The first strobe's search spans Vos from -0.34 to +1.34 mV in 4 frames
  (120 uV brackets, 0.06 mV half-width; 0.34 mV of margin for the
  offset's history between trials and frames, design review F8, seen at
  most 0.128 mV). The train of nine strobes b8..b0 carries its own search
  from -3.58 to +4.58 mV (16 uV brackets). A flip outside a span is a
  failure of the bench (flip_bracket), never a pass: a code at either end
  of the trim range leaves the residual unbracketed and fails there.
- trim_drift: the calibration run as trim_search's; the hot run starts from
  the operating point at 125 C at the calibrated code with az=1 (a frame's
  cycle 0, so its first frame starts tracking at once: command F) and runs
  the same two searches over spans that hold the drift (the 27 C bracket
  does not: run F's hot residuals reach 1.39 mV, of either sign): the
  first strobe of 5 frames over +-3.6 mV (240 uV brackets, 0.12 mV
  against the 3 mV limit), the train over +-4.08 mV (16 uV).
- 87 rising edges and 20 strobes a trim_search sample against 132 and 30.

What the change of bench did to the figures (signoff sim, reference
settings, samples 1 and 2; before: the bench of c277423, after: the tree of
dd82d7f): the codes are the same (tt 62, 73; ss_cold 61, 73); the first
strobe read tt 0.320 and 0.064 mV before (128 uV brackets) and 0.200 and
0.080 after (120 uV brackets), ss_cold 0.320 and 0.448 before, 0.320 and
0.440 after; the train read tt 0.304 and 0.080 before (32 uV brackets),
0.316 and 0.076 after (16 uV), ss_cold 0.304 and 0.528 before, 0.316 and
0.492 after. Where brackets do not overlap (tt sample 1's first strobe
meets its old bracket at 0.256 to 0.260 mV; ss_cold sample 2's train is
0.012 mV apart) the offset's history differs: no raw search before the
calibration, fewer frames, another train of inputs (design review F8).
trim_drift (tt): codes 62 and 73 as before; residual_hot 1.384 and 0.168 mV
against 1.392 and 0.192 (first strobe 1.320 and -0.120 against 1.344 and
-0.192).

## Simulator settings

Each setting was run by hand on the decks that `signoff sim` of commit
dd82d7f left (the bench as above, reference settings), samples 1 and 2 at
tt and ss_cold, and compared decision by decision with that run. CPU is
ngspice's user+system time (`/usr/bin/time`), one thread, with 4 to 11
other simulations on the 8 cores (upper figures; rows run side by side
compare best). "Reversals": d_cosim's "time reversal" errors, which fail
a run (doc/notes/comp_cosim_time_reversal.md).

| setting | corner | sample | decisions and code | first / train (mV) | time points | reversals | CPU s |
|---|---|---|---|---|---|---|---|
| reference (Sparse, truncation tolerance 1, 2 ns) | tt | 1 | (reference) code 62 | 0.200 / 0.316 | 12,367 | 0 | 392 |
| reference | tt | 2 | (reference) code 73 | 0.080 / 0.076 | 12,518 | 0 | 324 (signoff sim, 648 s for both) |
| reference | ss_cold | 1 | (reference) code 61 | 0.320 / 0.316 | 13,021 | 0 | 260 (signoff sim -j 2, 521 s for both) |
| reference | ss_cold | 2 | (reference) code 73 | 0.440 / 0.492 | 12,991 | 0 | 260 |
| KLU, 2 ns | tt | 1 | equal | 0.200 / 0.316 | 12,397 | 0 | 233 |
| KLU, 2 ns | tt | 2 | equal | 0.080 / 0.076 | 12,544 | 0 | 194 |
| KLU, 2 ns | ss_cold | 1 | equal | 0.320 / 0.316 | 13,052 | 0 | 206 |
| KLU, 2 ns | ss_cold | 2 | equal | 0.440 / 0.492 | 12,964 | 0 | 197 |
| KLU, 10 ns | tt | 1 | equal | 0.200 / 0.316 | 10,440 | 2 | 207 |
| KLU, 10 ns | tt | 2 | equal | 0.080 / 0.076 | 10,626 | 1 | 208 |
| KLU, 10 ns | ss_cold | 1 | equal | 0.320 / 0.316 | 11,117 | 7 | 218 |
| KLU, 10 ns | ss_cold | 2 | equal | 0.440 / 0.492 | 11,105 | 7 | 182 |
| KLU, xtrtol 7, 10 ns | tt | 1 | the train's 7th decision differs | 0.200 / 0.284 | 5,828 | 0 | 132 |
| KLU, xtrtol 7, 10 ns | tt | 2 | equal | 0.080 / 0.076 | 5,760 | 0 | 118 |
| KLU, xtrtol 7, 10 ns | ss_cold | 1 | equal | 0.320 / 0.316 | 6,185 | 0 | 124 |
| KLU, xtrtol 7, 10 ns | ss_cold | 2 | equal | 0.440 / 0.492 | 6,166 | 0 | 119 |
| KLU, xtrtol 3, 10 ns | tt | 1 | the same decision differs | 0.200 / 0.284 | 7,468 | 3 | 141 |

Kept: KLU alone (benches/trim_search.py, OPTIONS and MAX_STEP): the same
time points as Sparse, about 40 % less CPU (factoring; device load is
unchanged). Not kept: the 10 ns largest step (it saves the idle cycles'
time points, 31 a cycle at 2 ns, but every run saw d_cosim's time
reversals); any truncation tolerance above XSPICE's 1: it halves the time
points (the strobes' regeneration and the clock edges through the kit
buffers are where they go), but at tt sample 1 it moved the train's offset
by 0.032 mV, past its 16 uV bracket, at 3 as at 7
(doc/notes/comp_timestep_offset.md saw the same on the schematic).

KLU's operating point converged after dynamic gmin stepping in every run
(one "singular matrix" warning at ss_cold sample 2 on the way). A fallback
to a transient operating point now fails the run (compbench.run_ngspice).
KLU and 10 ns were also run, without a reference, at ff_hot sample 7 and
ss_hot sample 8, which had stopped with "timestep too small" in runs of
earlier netlists and settings (doc/notes/comp_timestep_edge.md,
doc/notes/trim_search_trtol.md): both ran to their ends (codes 75 and 74)
but with 1 and 4 time reversals. The other 36 samples of residual_offset
have not been run with KLU; a failed run there fails the row, it does not
pass it.

trim_drift was measured on its own decks (its calibration and hot runs, tt,
its only corner):

| setting | sample | decisions and code | hot first / train (mV) | time points (both runs) | reversals | CPU s |
|---|---|---|---|---|---|---|
| reference | 1 | (reference) code 62 | 1.320 / 1.384 | 13,010 | 0 | 336 (signoff sim, 672 s for both) |
| reference | 2 | (reference) code 73 | -0.120 / -0.168 | 12,969 | 0 | 336 |
| KLU, 10 ns | 1 | equal | 1.320 / 1.384 | 10,935 | 4 | 171 |
| KLU, 10 ns | 2 | equal | -0.120 / -0.168 | 10,940 | 4 | 170 |
| KLU, 2 ns (signoff sim of 6101c50) | 1 | equal | 1.320 / 1.384 | 13,013 | 0 | 185 (371 s for both) |
| KLU, 2 ns (signoff sim of 6101c50) | 2 | equal | -0.120 / -0.168 | 12,982 | 0 | 185 |

Kept for trim_drift too (its own OPTIONS and MAX_STEP).

## Result

`signoff sim signoff/lagaz.toml BENCH --corner C --samples 2 -j 1`, timed
by `/usr/bin/time -v` (user+system over the two samples, halved), one
ngspice thread a run; before: the bench of c277423 (tt: 11 other
simulations on the 8 cores; ss_cold: 8 to 10), after: commit 6101c50 (the
three commands side by side, 5 to 8 simulations on the machine):

| bench | corner | CPU a sample before | after | strobes | time points a sample | codes | figures |
|---|---|---|---|---|---|---|---|
| trim_search | tt | 489 s | 179 s | 30 -> 20 | 18,079 (sample 1) -> 12,397 and 12,544 | 62, 73 both | residual 0.320, 0.080 -> 0.316, 0.080 mV |
| trim_search | ss_cold | 394 s | 187 s | 30 -> 20 | 19,047 (sample 1) -> 13,052 and 12,964 | 61, 73 both | 0.320, 0.528 -> 0.320, 0.492 mV |
| trim_drift | tt | 407 s | 185 s | 23 -> 21 | 13,013 and 12,982 after | 62, 73 both | residual_hot 1.392, 0.192 -> 1.384, 0.168 mV |

The decisions of these runs are the same as those of the runs of dd82d7f
with the reference settings. At about 3.1 CPU-minutes a sample,
residual_offset's 40 samples would take about 125 CPU-minutes of CI
(236 before) and residual_hot's 10 about 31 (57).

Where a sample's time goes now (tt sample 1's deck of that run, paused
at each phase's end as above, 6 to 8 other simulations on the machine;
user CPU 182 s): operating point 1 s (KLU); calibration (49 cycles, 7
strobes) 5,583 time points, 16,705 iterations, 86 s; first-strobe frames
(28 cycles, 4 strobes) 3,137, 9,430, 43 s; train (9 strobes) 3,643,
11,750, 52 s; 12,374 time points and 37,905 iterations in all. Device
load is now 155 of the 181 s and factoring 14 s (257 of 698 with Sparse),
so the next lever is the cell's device count, not the solver; the
calibration's 42 az cycles (about 60 time points each, the trim nodes
settling after each code step) are half of its cost.
