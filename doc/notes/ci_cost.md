# What CI simulates, and what it costs

Seen: the clean-clone `.ci/run` of commit 3344a6c (run F) took 101.2
minutes and 615 CPU-minutes on 8 cores, against the binding figures of
architecture, Verification cost: at most 100 minutes and 190 CPU-minutes
when limited to two cores, with every locked row, sample, corner and fault
kept (or, where the ledger shows those out of reach, at most 300
CPU-minutes and 50 minutes on 8 cores). On two cores run F's CI would take
over five hours.

## The ledger before the cuts

Every bench at tt, one thread (`signoff sim CONFIG BENCH --corner tt -j 1`,
`--samples 2` for the rows with samples, CPU a run is the command's user
and system time from `/usr/bin/time -v` over its runs), on commit c277423,
whose benches simulate what run F's did. They ran side by side, six to ten
one-thread simulations on the 8 cores at once (the other runs were these
and the probes of the cuts below), so every figure is an upper one: the
same trim_search deck of tt sample 1 took 751 s of ngspice's analysis time
here against 466 s alone on the machine. Runs in CI are the corners and
samples of the rows that read the bench, and each planted fault's rerun of
its row at every corner.

| bench | what one run simulates | CPU a run at tt | runs in CI | CPU in CI |
|---|---|---|---|---|
| adc | block runs for the model (Cp 20 s, the comparator's integration time 36 s, .noise 7 s, the sampling switch's sine 34 s, wall time), then the whole ADC: VDD ramp, calibration (7 strobes), 8 conversions (80 strobes) | 22.9 min | 4 corners | 92 |
| adc_vos_pos, adc_vos_neg | the whole ADC, calibration and 4 conversions (47 strobes) | 14.6, 14.4 min | 1 each (tt) | 29 |
| trim_search | raw offset (7 strobes), calibration (7), first-strobe frames (7), strobe train (9): 30 strobes, 18,001 time points (3,642 rejected), 54,830 iterations | 8.2 min a sample | 40 samples | 327 |
| trim_drift | calibration at 27 C (7 strobes; 6,263 points), residual searches at 125 C (16 strobes; 8,884 points) | 6.8 min a sample | 10 samples | 68 |
| trim_range | 61 strobes of searches at codes 64, 65, 63, 127, 126, 0, 1; .op and .noise; code-step settling; power-up | 13.7 min | 4 corners | 55 |
| fault trim_gates_swapped | trim_range on the faulted copy | 13.7 min | 4 corners | 55 |
| model | block runs (as adc's, 2 strobes) and 100 draws of the model | 1.7 min | 4 corners | 7 |
| fault cdac_weights_swapped | model on the faulted copy | 1.7 min | 4 corners | 7 |
| cdac_step | one array's steps and settling | 0.9 min | 4 corners | 4 |
| boot_stress | two switches, input steps | 0.65 min | 4 corners | 3 |
| comp_tdec (signoff/lagaz.toml) | 4 strobes | 1.07 min | 2 corners | 2 |
| logic, fault cal_wrong_decision | the controller's RTL in Icarus | 2 s | 1 + 1 | 0 |
| flow | the controller through the stock OpenROAD flow, STA at two corners, power | 3.2 min | 1 | 3 |
| signoff/lagaz_comp.toml (`signoff run -j 1`) | DRC 166 s, LVS 6 s, extraction 6 s, comp_tdec at two corners 156 s (wall), the layout fault's LVS | 2.0 min | 1 | 2 |
| make build, make test | netlists, GDS, extraction, pytest (122 tests), the logic bench, the d_cosim smoke deck | 0.3 min | 1 | 0 |
| sum | | | | 654 |

The sum, 654 CPU-minutes, is close to run F's 615 (measured whole, under
the load of its own 8 to 10 runs at once). Four benches make 88 % of it:
trim_search 50 %, the whole ADC with the R1 benches 18 %, trim_range with
its fault's rerun 17 %, trim_drift 10 %.

## The cuts

Each bench's own note has its measurements: where its time went, what it
now simulates, and each simulator setting against the reference
(`method=gear reltol=1e-4`, truncation tolerance 1) on the same samples
at tt and ss_cold, decision by decision:
- trim_search and trim_drift (doc/notes/comp_search_cost.md): the raw
  offset left for `make offsets` (doc/offsets.md); the calibration starts
  at the operating point at code 64, which is the end state of the
  controller's 48-cycle wait and of trial 0's az cycles; the residual's
  first strobe is searched over the one step that the calibration leaves
  (-0.34 to +1.34 mV, 4 frames, 0.06 mV), the train of nine strobes keeps
  its own search; trim_drift's hot run starts at the operating point at its
  code. 30 strobes to 20 a sample (21 for trim_drift). KLU kept; a 10 ns
  largest step (time reversals in the sequencer,
  doc/notes/comp_cosim_time_reversal.md) and truncation tolerance 3 or 7
  (a decision of the train moved) not.
- trim_range (doc/notes/trim_range_cost.md): 57 strobes in fine searches
  of 5 placed by the expected step, a centre search of +-32 mV (design
  review G11), no .noise run (no row reads it; the model bench makes the
  same estimate), code steps of 1.6 us; KLU in every run.
- trim_sign (the same note): 21 strobes at codes 64, 0 and 127 giving the
  signed range to 1 mV, with a project row at every corner; the planted
  fault trim_gates_swapped now reruns it instead of trim_range.
- adc (doc/notes/adc_cost.md, doc/notes/model_gain.md): only the block
  runs that the DC agreement reads (the top-plate parasitic, now with the
  comparator strobing, and the sampling switch); no setting kept beyond
  the deck's reltol 1e-3 (truncation tolerance 3 moved two decisions; KLU
  at ss_cold was slower), so its deck still takes 32,542 accepted time
  points at tt.

## The ledger after the cuts

The same commands, one thread, with one to seven other simulations beside
them (upper figures), on each bench's code as merged into commit 702e342
(trim_search and trim_drift measured at 6101c50, trim_range and trim_sign
at a5af4f4, adc, adc_vos_pos and model at be17176, the rest before the
cuts, unchanged since):

| bench | strobes (or runs) a run | CPU a run at tt | runs in CI | CPU in CI |
|---|---|---|---|---|
| adc | 87 strobes, 2 block runs | 20.2 min (40.4 at ss_cold) | 4 corners | about 100 |
| adc_vos_pos, adc_vos_neg | 47 strobes | 12.1 min | 2 | 24 |
| trim_search | 20 strobes, 12,400 time points | 3.0 min a sample (3.1 at ss_cold) | 40 samples | 120 |
| trim_drift | 21 strobes in 2 runs | 3.1 min a sample | 10 samples | 31 |
| trim_range | 57 strobes; code steps; power-up | 6.7 min (7.2 at ss_cold) | 4 corners | 28 |
| trim_sign | 21 strobes | 2.1 min (2.3 at ss_cold) | 4 corners | 9 |
| fault trim_gates_swapped | trim_sign on the faulted copy | 2.2 min | 4 corners | 9 |
| model | block runs (the Cp run strobes over two frames) and 100 draws | 2.7 min | 4 corners | 11 |
| fault cdac_weights_swapped | model on the faulted copy | 2.7 min | 4 corners | 11 |
| cdac_step, boot_stress, comp_tdec, logic, flow, signoff/lagaz_comp.toml, build and tests | as before | | | 14 |
| sum | | | | about 357 |

## The floor

By strobes, the rows need about 1,850 of them in CI: 800 in the 40
trim_search samples (7 for the calibration, 4 first strobes and the train
of 9 each), 442 in the whole-ADC runs (the calibration's 7 and 10 a
conversion), 228 in trim_range, 210 in trim_drift, 168 in trim_sign and
its fault. A strobe of the extracted core costs about 400 to 450 time
points and, with KLU, about 9 CPU-seconds at tt; device evaluation is 80 to
86 % of it, most of it in the trim DAC's two T-gate trees, which are
evaluated at every time point of every strobe. So the strobes alone come
to about 280 CPU-minutes, and CI with its small benches to about 300 and
more: the binding 190 CPU-minutes (100 minutes on two cores) are out of
reach with this cell and every locked row, sample, corner and fault kept.
What sets the floor is the cell: the trim trees' device count and fan-out
(architecture, Verification cost, names it as the next lever), then the
whole-ADC deck's clock edges (33 time points an idle edge under the
truncation tolerance of 1 that XSPICE imposes).

## CI after the cuts

Run G, `.ci/run` on a clean clone of commit 702e342 with an empty HOME on
this machine's 8 cores (`/usr/bin/time -v`): passed in 55.2 minutes and
361 CPU-minutes (user 21,586 s, system 88 s), both configurations SIGNOFF
PASS, every locked row met and every planted fault caught; the ledger's
sum above was 357. Against run F: 45 % less wall time and 41 % less CPU.
Its longest run was the whole ADC at ss_cold (started first, about 43
minutes of wall time under the load of seven other runs), so on 8 cores
the wall time follows that run and the rows after it (the R1 benches, then
the faults' reruns), not the sum.

Not met: the binding 190 CPU-minutes and 100 minutes on two cores (by the
ledger, about three hours there), and the fallback of at most 300
CPU-minutes and 50 minutes on 8 cores. Three attempts are recorded: the
bench cuts and KLU above; the whole-ADC deck's settings (doc/notes/adc_cost.md:
truncation tolerance 3, KLU at ss_cold, a larger step); the earlier ones of
doc/notes/comp_cpu_time.md. signoff/pending keeps `ci_cpu_budget` with
these figures.
