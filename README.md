# Lagaz

Lagaz is a 10-bit, 1 MS/s differential SAR ADC hard macro in IHP SG13G2
whose comparator removes its own offset at every power-up: autozeroing with
digital offset storage (Enz and Temes, "Circuit Techniques for Reducing the
Effects of Op-Amp Imperfections: Autozeroing, Correlated Double Sampling,
and Chopper Stabilization", Section II-A, Fig. 1(b), and Section IV-E). At
power-up the comparator's inputs are shorted to the common mode, a binary
search sets a code on the comparator's auxiliary nulling pair, and a
register holds that code while the converter runs.

It converts a nominal +-0.9 V differential around 0.6 V against a 0.9 V
reference, from 1.08 to 1.32 V and -40 to 125 C, with a 16 MHz clock (16
clocks a sample). Its codes saturate at the converter's own full scale,
at +-0.875 to +-0.878 V over the corners (datasheet, section 6, run J):
every input beyond it, out to +-0.9 V, reads 0 or 1023. Inputs are
sampled by bootstrapped NMOS top-plate switches onto a split-MSB array of
1024 `cap_cmim` units a side, whose bottom plates swing between ground
and the reference. The comparator is a double-tail dynamic comparator
whose first stage carries a nulling pair beside the main pair, each pair
on a clocked tail of its own in the pairs' width ratio (so the
correction's scale does not follow the input's common mode), then an SR
latch. Its trim DAC is an rppd string with a 128-tap window, built as
sign and magnitude: two 6-bit T-gate trees (upper and lower half of the
window) and a crossbar, giving `trim_p` = tap[k] and `trim_n` =
tap[127-k]. One SystemVerilog controller runs the conversion, and at
start-up reuses its SAR register for the offset search.

The comparator core is drawn (one KLayout script; the kit's KLayout DRC
deck finds nothing in it and LVS matches it), and every bench that places
it, the whole ADC's included, simulates its extracted netlist (Magic, capacitance, with the
couplings under 0.1 fF grounded at both ends); the rest is schematics on
transistors. A Python model
(capacitor mismatch, kT/C, comparator noise, residual offset and the
sampling switch, with its parameters from block simulations at the same
corner) judges SNDR and DNL and is compared with the transistors on the
whole ADC's codes; the controller has a self-checking bench, a reset test
and a routed layout from the kit's stock OpenROAD flow. The datasheet is
doc/datasheet.md. See the table for what is met and what is still open.

## Block diagram

```
 clk ──[kit buffer]──┬───────────────────────────────► lagaz_sar (rtl/lagaz_sar.sv, d_cosim)
                     │      strobe = NOT clk AND en       │  smp az en hi[8:0] lo[8:0]
                     └──────────────┐                     │  t[6:0] cal_done dout[9:0] dvalid
 vinp ──[lagaz_boot]── topp ─┬─[lagaz_cdac P: dn=hi up=lo]│  (each through a kit buffer)
                             │                            │
                             ├──► inp ┌───────────────────┴────────────────┐
                             │        │ lagaz_comp (drawn core)             │
 vinn ──[lagaz_boot]── topn ─┼──► inn │  double-tail comparator: main and   │── outp ─[kit buffer]─► cmp
                             │        │  nulling pairs, a tail each; NOR SR │
                             │        │  latch; rppd string, two 6-bit      │
                             │        │  trees + crossbar -> trim_p/trim_n; │
                             │        │  vcm tap; az switches inp/inn->vcm  │
                             │        └─────────────────────────────────────┘
                             └─[lagaz_cdac N: dn=lo up=hi]
 vref ── 20 pF on chip (behind 4.6 ohm of damping)
```

Sources: `xschem/` (one schematic and symbol a block, edited as
schematics; `lagaz_adc.sch` is the top), `rtl/` (the controller, its
d_cosim wrapper), `layout/` (the comparator core's KLayout script and the
script of the layout pictures), `flow/` (the controller's configuration of
the kit's stock OpenROAD flow, its constraints and its one script),
`benches/` (ngspice decks and command benches, the model's block runs, the
logic and flow benches), `model/` (the behavioural model `lagaz_model.py`
and the measurement code `measure.py`, `dcfit.py`, `readout.py`),
`signoff/` (configurations, the locked limits, the pending list), `tests/`
(tests, their cases, planted faults), `doc/` (datasheet, design review,
notes, crossings, `plots.py` and the plots it generates).

## Results

Figures from ngspice with the kit's models, the model, the RTL and the
routed controller; "met" and "open" are the verdicts of `signoff` on the
specification's locked limits, and every open item stands with its reason
in `signoff/pending`. Source says what was simulated: "schematic" (the
xschem netlists on transistors), "extracted" (the drawn comparator core,
Magic's extraction with capacitance, in `signoff/lagaz_comp.toml`),
"model" (`model/lagaz_model.py`, its parameters from block runs of the
same command at the same corner), "RTL" (the controller in Icarus) or
"layout" (the controller routed by the kit's stock OpenROAD flow).
"Extracted" is the netlist that both configurations simulate: Magic's
extraction of the drawn core with its couplings under 0.1 fF grounded at
both ends (`make pex`; doc/notes/pex_coupling_fill.md), so every
comparator row, and the whole ADC around the extracted comparator
("schematic, comparator extracted"), is simulated on it. Margin is the
distance of the worst figure from its limit. Runs (doc/runs.md):
- J: `.ci/run` on a clean clone of commit cbbaaf3 with an empty HOME, on
  this machine's 8 cores: passed (exit 0) in 39.8 minutes and
  266 CPU-minutes. Its `signoff run signoff/lagaz.toml -j 8` ended
  SIGNOFF PASS (spec 23 of 23 with the comparator extracted, the three
  planted faults caught), and `signoff run signoff/lagaz_comp.toml -j 1`
  SIGNOFF PASS (the kit's DRC deck found nothing, LVS matched, the
  decision time, the layout fault caught). Every figure in the table is
  J's; its mismatch samples are other draws than those of the runs
  before it on the same seeds (doc/runs.md).
- K: the same `.ci/run` at commit 694c8a1, whose changes after J are
  documents, plots and pending's text only: passed (exit 0) in 43.8
  minutes and 291 CPU-minutes, both SIGNOFF PASS, every figure as in J.
- G: the same `.ci/run` at commit 702e342, on the drawing before the fn
  and fp MIMs moved apart: passed (exit 0) in 55.2 minutes and
  361 CPU-minutes, both SIGNOFF PASS (spec 23 of 23, the planted faults
  caught).
- I: the same `.ci/run` at commit 14a5a82, whose changes after G are
  documents and pending's text only: passed (exit 0) in 84.2 minutes and
  560 CPU-minutes, both SIGNOFF PASS, every row's worst figure as in G.
- F: the same at commit 3344a6c, before the benches were cut to what their
  figures need (101.2 minutes, 615 CPU-minutes, both SIGNOFF PASS); named
  where a figure is compared with it.
- X: `make crossings`, outside CI (doc/crossings.md, commit be9edde), and
  its re-run of trim_range at the common-mode crossings (commit 40f94dc).

| row | figure | limit | corners | worst (where) | margin | source | verdict | run |
|---|---|---|---|---|---|---|---|---|
| dc_fit_typ | adc.fit_err_lsb | <= 2 LSB | tt | 0.025 | 1.975 LSB | schematic, comparator extracted | met | J |
| dc_fit | adc.fit_err_lsb | <= 2 LSB | all four | 0.025 (tt); 0.022 ss_cold, 0.021 ss_hot, 0.012 ff_hot | 1.975 LSB | schematic, comparator extracted | met | J |
| gain_error (stretch) | adc.gain_err_pct | reported | all four | 2.651 to 2.923 % (full scale 0.875 to 0.878 V) | | schematic, comparator extracted | printed | J |
| power | adc.power_uw | <= 250 uW | tt | 20.39 (VDD 13.93, VREF 6.46; the controller apart, below) | 229.6 uW | schematic, comparator extracted | met | J |
| residual_offset | trim_search.residual_mv | <= 1.5 mV, 10 samples a corner | all four | 0.844 (tt sample 5); corner worsts 0.844 tt, 0.668 ss_cold, 0.796 ss_hot, 0.652 ff_hot | 0.656 mV | extracted | met | J |
| trim_range | trim_range.range_mv | >= 25 mV | all four | 36.78 (ss_hot); 39.73 tt, 38.32 ss_cold, 40.30 ff_hot | 11.8 mV | extracted | met | J |
| trim_step | trim_range.step_max_mv | <= 1 mV | all four | 0.764 (ff_hot); 0.700 tt and ss_hot, 0.604 ss_cold | 0.236 mV | extracted | met | J |
| decision_time | comp_tdec.tdec_ns | <= 20 ns | ss_cold, ss_hot | 2.882 (ss_cold), 2.823 (ss_hot); 2.880 and 2.821 in signoff/lagaz_comp.toml | 17.1 ns | extracted | met | J |
| sndr | model.sndr_db | >= 57 dB | all four | 60.05 (ff_hot); 60.26 tt, 60.47 ss_cold, 60.09 ss_hot; lowest of 100 draws, 497.8 kHz at -0.09 dB of each corner's own full scale | 3.05 dB | model (blocks: schematic, comparator extracted) | met | J |
| model_agreement | adc.model_diff_lsb | <= 1 LSB | all four | 0 (every corner; the eight inputs at the centres of the model's codes, model_margin_lsb 0.5) | 1 LSB | model vs schematic, comparator extracted | met | J |
| dnl (stretch) | model.dnl_lsb | <= 0.5 LSB | all four | 0.343 (ss_hot); 0.328 tt, 0.314 ss_cold, 0.327 ff_hot; 95th percentile of 100 draws | 0.157 LSB | model (blocks: schematic, comparator extracted) | met | J |
| residual_hot (stretch) | trim_drift.residual_hot_mv | <= 3 mV | tt, 10 samples | 1.688 (sample 3); least 0.120 | 1.312 mV | extracted | met | J |
| logic_bench | logic.failures | 0 | none (RTL) | 0 of 36,397 checks | 0 | RTL | met | J |
| logic_reset | logic.reset_unknown | 0 | none (RTL) | 0 | 0 | RTL | met | J |
| flow_setup | flow.setup_slack_ns | >= 0 ns | slow and fast, 5 % derate | 1.086 (slow) | 1.086 ns | layout | met | J |
| flow_hold | flow.hold_slack_ns | >= 0 ns | slow and fast, 5 % derate | 0.091 (fast) | 0.091 ns | layout | met | J |
| flow_drc | flow.route_violations | 0 | one layout | 0 | 0 | layout | met | J |
| r1_zero_pos (project) | adc_vos_pos.zero_abs_mv | <= 2.38 mV | tt | 0.00 (+12 mV raw, trim code 82; codes 311, 444, 579, 712) | 2.38 mV | schematic, comparator extracted | met | J |
| r1_zero_neg (project) | adc_vos_neg.zero_abs_mv | <= 2.38 mV | tt | 0.855 (-12 mV raw, trim code 44; codes 311, 445, 579, 713) | 1.52 mV | schematic, comparator extracted | met | J |
| trim_sign (project) | trim_sign.range_mv | >= 25 mV | all four | 36.86 (ss_hot); 39.94 tt, 37.89 ss_cold, 39.94 ff_hot; 1 mV brackets | 11.9 mV | extracted | met | J |
| trim_settle (project) | trim_range.settle_max_ns | <= 437 ns | all four | 348.8 (ss_cold, 64 to 32); 63.1 tt, 85.5 ss_hot, 29.3 ff_hot | 88 ns | extracted | met | J |
| powerup_settle (project) | trim_range.powerup_trim_settle_ns | <= 3000 ns | all four | 1472 (ss_cold); 837 ss_hot, 207 tt, 187 ff_hot | 1528 ns | extracted | met | J |
| cdac_dn8_sign, cdac_up8_sign (project) | cdac_step.dn8_step_mv, up8_step_mv | <= -150, >= 150 mV | all four | -222.02, +222.02 (ff_hot) | 72 mV | schematic | met | J |
| cdac_settle (project) | cdac_step.settle_lsb | <= 0.25 LSB | all four | 0.0056 (ss_cold) | 0.244 LSB | schematic | met | J |
| boot_oxide (project) | boot_stress.vmax_v | <= 1.65 V | all four | 1.487 (ss_cold) | 0.163 V | schematic | met | J |

The planted faults of run J, each caught: trim_gates_swapped (the nulling
pair's gates swapped in `lagaz_comp`'s schematic and drawing, whose
extraction the copy makes again: the short bench trim_sign failed, its
range negative, at every corner), cdac_weights_swapped (two weights of
`lagaz_cdac` exchanged: sndr failed through the model),
cal_wrong_decision (the calibration keeps the bit on the wrong decision:
the logic bench failed), and in `signoff/lagaz_comp.toml` two string taps
exchanged in the layout (lvs failed).

The residual after trim is read by a search over the one trim step that
the calibration leaves (first strobe of four conversion frames, 0.06 mV
half-brackets) and by a second search on a conversion's train of nine
strobes (16 uV), the worse of the two; the raw offsets before trim,
which no row reads, come from `make offsets` (doc/offsets.md: -9.73 to
+15.87 mV over the 40 samples, commit cbbaaf3). Against the bench of run
F, on the samples compared (1 and 2 at tt and ss_cold, doc/notes/comp_search_cost.md), the
residuals moved by at most 0.12 mV (the search's history, design review
F8) and the codes did not; the trim step read 0.700 mV at tt against 0.768 (the centre codes
searched anew), and the decision time did not change.

The comparator's input common mode (run X, on the comparator's schematic,
before the benches took its extraction): at ss_cold with the inputs at 0.57
and 0.63 V (the calibration at 0.6 V on the comparator's own vcm tap),
`trim_search` read residuals of 0.176 to 1.472 mV and 0.064 to 1.296 mV
over its ten mismatch samples (met, 0.03 mV from the limit at 0.57 V), and
`trim_range` over nine of its ten samples ranges of 46.1 to 49.3 mV and
35.4 to 38.0 mV with steps of at most 0.864 and 0.704 mV. Re-run on the
extracted core with the centre search widened to +-32 mV (doc/crossings.md,
"Re-run: trim_range_wide"), mismatch samples 7 and 8 met every row at both
common modes: ranges 44.2 to 45.7 mV (0.57 V) and 34.1 to 35.6 mV
(0.63 V), steps at most 0.80 mV.

The whole ADC at tt (run J, the comparator extracted): VDD and VREF ramp
from 0 V, the calibration ends on trim code 63, and the eight inputs,
each at the centre of a code of the model at that corner (-800.0, -572.4,
-343.1, -115.5, +115.5, +343.1, +572.4 and +800.0 mV), read 44, 177, 311,
444, 579, 712, 846 and 979, the model's codes for the same inputs (its
parameters from the same command's block runs, with the strobe's kick on
the top plates that follows the input: doc/notes/model_gain.md); the fitted
line gives a full scale of +-0.876 V (gain error +2.83 %) and VDD and VREF
draw 20.39 uW. The controller draws nothing in ngspice (d_cosim); routed,
it draws 89.6 uW at the typical Liberty corner with the SAR's activity
(bench `flow`, run J), over the architecture's 50 uW budget for it
(`signoff/pending`, controller_power), so the macro draws about 110.0 uW,
under the specification's 250 uW. The datasheet (doc/datasheet.md) has
the rest: timing, power-up sequence, characteristics, plots.

## CPU time

The ledger of CI (architecture, Verification cost): every bench, fault and
build that `.ci/run` makes, with its strobes (or runs), its CPU a run and
the runs that CI makes of it. CPU a run is the user and system time of the
command (`/usr/bin/time -v`), one thread a ngspice run, at tt, with one to
seven other simulations beside it on this machine's 8 cores (upper
figures), on each bench's code as it stands in commit 702e342 (measured at
the commits that each bench's note names: trim_search and trim_drift
6101c50, trim_range and trim_sign a5af4f4, adc, adc_vos_pos and model
be17176; the rest at c277423, unchanged since); a sample's figure is the
command's over its two samples. Runs in CI are the corners and samples of the rows
that read the bench, and each planted fault's rerun of its row at every
corner. The measurements, the ledger before the cuts (654 CPU-minutes) and
each simulator setting against the reference are in doc/notes/ci_cost.md
and the notes it names.

| bench | command | strobes or runs a run | CPU a run | runs in CI | CPU in CI |
|---|---|---|---|---|---|
| adc (whole ADC: power-up from 0 V, calibration, 8 inputs; Cp and switch block runs) | `signoff sim signoff/lagaz.toml adc --corner tt -j 1` | 87 strobes, 2 block runs | 20.2 min (40.4 at ss_cold) | 4 corners | about 100 |
| adc_vos_pos, adc_vos_neg (4 inputs) | `signoff sim signoff/lagaz.toml adc_vos_pos --corner tt -j 1` | 47 strobes | 12.1 min | 2 | 24 |
| trim_search | `signoff sim signoff/lagaz.toml trim_search --corner tt --samples 2 -j 1` | 20 strobes | 3.0 min a sample | 40 samples | 120 |
| trim_drift | `signoff sim signoff/lagaz.toml trim_drift --corner tt --samples 2 -j 1` | 21 strobes, 2 runs | 3.1 min a sample | 10 samples | 31 |
| trim_range | `signoff sim signoff/lagaz.toml trim_range --corner tt -j 1` | 57 strobes, code steps, power-up | 6.7 min | 4 corners | 28 |
| trim_sign | `signoff sim signoff/lagaz.toml trim_sign --corner tt -j 1` | 21 strobes | 2.1 min | 4 corners | 9 |
| fault trim_gates_swapped (trim_sign on the faulted copy) | the same on a patched copy | 21 strobes | 2.2 min | 4 corners | 9 |
| model (block runs, 100 draws) | `signoff sim signoff/lagaz.toml model --corner tt -j 1` | 4 block runs | 2.7 min | 4 corners | 11 |
| fault cdac_weights_swapped (model on the faulted copy) | | 4 block runs | 2.7 min | 4 corners | 11 |
| cdac_step, boot_stress | `signoff sim signoff/lagaz.toml cdac_step --corner tt -j 1` (and boot_stress) | 1 run each | 0.9, 0.65 min | 4 corners each | 6 |
| comp_tdec | `signoff sim signoff/lagaz_comp.toml comp_tdec --corner tt -j 1` | 4 strobes | 1.07 min | 2 corners | 2 |
| logic, fault cal_wrong_decision | `signoff sim signoff/lagaz.toml logic -j 1` | 1 run | 2 s | 2 | 0 |
| flow | `signoff sim signoff/lagaz.toml flow -j 1` | 1 run | 3.2 min | 1 | 3 |
| signoff/lagaz_comp.toml (DRC, LVS, extraction, comp_tdec at 2 corners, the layout fault) | `signoff run signoff/lagaz_comp.toml -j 1` | 1 run | 2.0 min | 1 | 2 |
| build and tests | `make test` | 1 run | 0.3 min | 1 | 0 |
| sum | | | | | about 357 |

Binding (architecture, Verification cost): the whole `.ci/run` within 100
minutes and 190 CPU-minutes on two cores, or, where the ledger shows that
out of reach with every locked row, sample, corner and fault kept, within
300 CPU-minutes and 50 minutes on 8 cores. The ledger's sum is over 190:
the rows need about 1,850 strobes of the extracted core at about 9
CPU-seconds each, so the two-core rehearsal was not run and `ci_cpu_budget`
stays in `signoff/pending` (doc/notes/ci_cost.md gives the floor and what in
the cell sets it). CI itself, run G (`.ci/run` on a clean clone of commit
702e342 with an empty HOME, 8 cores, measured by `/usr/bin/time -v`):
passed (exit 0) in 55.2 minutes of wall time and 361
CPU-minutes (user 21,586 s and system 88 s), against run F's 101.2 minutes
and 615 CPU-minutes: over the fallback's 50 minutes and 300 CPU-minutes
too, open in `signoff/pending` with these figures. Its `signoff run
signoff/lagaz.toml` report gives 2,922 s to the rows and 373 s to the
planted faults; `signoff/lagaz_comp.toml` ended in under 3 minutes beside
it. Run H, the same benches at commit b88259a (doc/runs.md), took 52.2
minutes and 344 CPU-minutes, run I at commit 14a5a82 84.2 minutes and
560 CPU-minutes (user 33,454 s and system 139 s; the rows 4,518 s and the
faults 510 s in its report), run J at commit cbbaaf3 39.8 minutes and
266 CPU-minutes (user 15,912 s and system 73 s; the rows 2,122 s and the
faults 242 s), and run K at commit 694c8a1 43.8 minutes and 291
CPU-minutes (user 17,357 s and system 82 s; the rows 2,344 s and the
faults 266 s): the spread between runs of the same benches on this
machine, not traced. J and K came within the fallback's 50 minutes and
300 CPU-minutes, G, H and I did not, and no run was made on two cores,
so the row stays open.

## On a fresh machine

The project needs the tools of this machine: ngspice 45 (with XSPICE and
its `ivlng` d_cosim library), xschem, KLayout, Magic and Netgen, Icarus
Verilog, Yosys and OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, Python 3 with NumPy and pytest (and matplotlib for the
plots), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and
`signoff`, the sign-off command,
which judges every figure against the specification's locked limits and
makes the DRC, LVS and extraction of the drawn core (the build's `make pex`
takes its extraction from `signoff extract`). Only `SIGNOFF PASS` on
the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that all
that failed is on `signoff/pending`.

    make         # netlists, the core's GDS and its extraction, the controller's Icarus image, then the whole ADC at tt: prints its codes
    make test    # installs the Python packages that the project imports (requirements.txt), then the tests (pytest: measurement code, model, benches' parsers) and the controller's logic bench, reset test and d_cosim deck

CI (`.ci/run`) builds everything from source, runs `make test`, then
`signoff run` whole on `signoff/lagaz.toml` and `signoff/lagaz_comp.toml`,
and prints `signoff/pending`. Outside CI, each run once by hand:
`make crossings` (the corners outside the locked four; writes
doc/crossings.md), `make offsets` (the comparator's offset before trim,
40 samples; writes doc/offsets.md), `make history` (the comparator's offset after
different histories of its code), `make flow` and `make flow-plot` (the
controller's flow in build/flow and its picture, doc/lagaz_sar_layout.png)
and, after a whole `signoff run signoff/lagaz.toml`, `make plots RUN=J`
(the datasheet's plots from its results, named after the run; `python3
doc/plots.py --run J --table` prints the datasheet's table; the histogram of
raw offsets reads the results of `make offsets`).
