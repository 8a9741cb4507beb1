# Lagaz

Lagaz is a 10-bit, 1 MS/s differential SAR ADC hard macro in IHP SG13G2
whose comparator removes its own offset at every power-up: autozeroing with
digital offset storage (Enz and Temes, "Circuit Techniques for Reducing the
Effects of Op-Amp Imperfections: Autozeroing, Correlated Double Sampling,
and Chopper Stabilization", Section II-A, Fig. 1(b), and Section IV-E). At
power-up the comparator's inputs are shorted to the common mode, a binary
search sets a code on the comparator's auxiliary nulling pair, and a
register holds that code while the converter runs.

It converts +-0.9 V differential around 0.6 V against a 0.9 V reference,
from 1.08 to 1.32 V and -40 to 125 C, with a 16 MHz clock (16 clocks a
sample). Inputs are sampled by bootstrapped NMOS top-plate switches onto a
split-MSB array of 1024 `cap_cmim` units a side, whose bottom plates swing
between ground and the reference. The comparator is a double-tail dynamic
comparator whose first stage carries a nulling pair beside the main pair,
each pair on a clocked tail of its own in the pairs' width ratio (so the
correction's scale does not follow the input's common mode), then an SR
latch. Its trim DAC is an rppd string with a 128-tap window, built as sign
and magnitude: two 6-bit T-gate trees (upper and lower half of the window)
and a crossbar, giving `trim_p` = tap[k] and `trim_n` = tap[127-k]. One
SystemVerilog controller runs the conversion, and at start-up reuses its
SAR register for the offset search.

The comparator core is drawn (one KLayout script, clean under the kit's
DRC and matched by LVS), and every bench that places it, the whole ADC's
included, simulates its extracted netlist (Magic, capacitance, with the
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
distance of the worst figure from its limit. Runs:
- F: `.ci/run` on a clean clone of commit 3344a6c with an empty HOME, on
  this machine's 8 cores: passed (exit 0) in 101.2 minutes and
  615 CPU-minutes. Its `signoff run signoff/lagaz.toml -j 8` ended
  SIGNOFF PASS (spec 22 of 22 with the comparator extracted, the three
  planted faults caught), and `signoff run signoff/lagaz_comp.toml -j 2`
  SIGNOFF PASS (DRC clean, LVS matched, the decision time, the layout
  fault caught). Its `signoff/pending` lists what stays open.
- D: the same at commit 4a4d7bf, with the comparator's schematic in
  `signoff/lagaz.toml` (100.7 minutes, 608 CPU-minutes, both SIGNOFF
  PASS); named where a figure is compared with the schematic's.
- X: `make crossings`, outside CI (doc/crossings.md, commit be9edde).

| row | figure | limit | corners | worst (where) | margin | source | verdict | run |
|---|---|---|---|---|---|---|---|---|
| dc_fit_typ | adc.fit_err_lsb | <= 2 LSB | tt | 0.441 | 1.559 LSB | schematic, comparator extracted | met | F |
| dc_fit | adc.fit_err_lsb | <= 2 LSB | all four | 0.478 (ss_cold); 0.441 tt, 0.394 ss_hot, 0.422 ff_hot | 1.522 LSB | schematic, comparator extracted | met | F |
| gain_error (stretch) | adc.gain_err_pct | reported | all four | 2.615 to 2.954 % (full scale 0.875 to 0.878 V) | | schematic, comparator extracted | printed | F |
| power | adc.power_uw | <= 250 uW | tt | 20.41 (VDD 13.95, VREF 6.46; the controller apart, below) | 229.6 uW | schematic, comparator extracted | met | F |
| residual_offset | trim_search.residual_mv | <= 1.5 mV, 10 samples a corner | all four | 0.704 (ff_hot samples 3 and 6); corner worsts 0.368 tt, 0.592 ss_cold, 0.592 ss_hot, 0.704 ff_hot | 0.796 mV | extracted | met | F |
| trim_range | trim_range.range_mv | >= 25 mV | all four | 36.74 (ss_hot); 39.74 tt, 38.34 ss_cold, 40.38 ff_hot | 11.7 mV | extracted | met | F |
| trim_step | trim_range.step_max_mv | <= 1 mV | all four | 0.768 (tt, ff_hot); 0.672 ss_cold, 0.704 ss_hot; end steps at most 0.672 | 0.232 mV | extracted | met | F |
| decision_time | comp_tdec.tdec_ns | <= 20 ns | ss_cold, ss_hot | 2.883 (ss_cold), 2.824 (ss_hot), in both configurations | 17.1 ns | extracted | met | F |
| sndr | model.sndr_db | >= 57 dB | all four | 60.03 (ff_hot); 60.28 tt, 60.44 ss_cold, 60.06 ss_hot; lowest of 100 draws, 497.8 kHz at -0.09 dB of each corner's own full scale | 3.03 dB | model (blocks: schematic, comparator extracted) | met | F |
| model_agreement | adc.model_diff_lsb | <= 1 LSB | all four | 1 (every corner; at tt codes 713 and 980 against the model's 712 and 979, the other six equal) | 0 LSB | model vs schematic, comparator extracted | met | F |
| dnl (stretch) | model.dnl_lsb | <= 0.5 LSB | all four | 0.342 (ss_hot); 0.314 tt, 0.313 ss_cold, 0.326 ff_hot; 95th percentile of 100 draws | 0.158 LSB | model (blocks: schematic, comparator extracted) | met | F |
| residual_hot (stretch) | trim_drift.residual_hot_mv | <= 3 mV | tt, 10 samples | 1.392 (sample 1); least 0.192 | 1.608 mV | extracted | met | F |
| logic_bench | logic.failures | 0 | none (RTL) | 0 of 36,397 checks | 0 | RTL | met | F |
| logic_reset | logic.reset_unknown | 0 | none (RTL) | 0 | 0 | RTL | met | F |
| flow_setup | flow.setup_slack_ns | >= 0 ns | slow and fast, 5 % derate | 1.086 (slow); 2.051 fast | 1.086 ns | layout | met | F |
| flow_hold | flow.hold_slack_ns | >= 0 ns | slow and fast, 5 % derate | 0.091 (fast); 0.570 slow | 0.091 ns | layout | met | F |
| flow_drc | flow.route_violations | 0 | one layout | 0 (core 17,026 um^2, die 28,137 um^2, cells 8,158 um^2) | 0 | layout | met | F |
| r1_zero_pos (project) | adc_vos_pos.zero_abs_mv | <= 2.38 mV | tt | 0.00 (+12 mV raw, trim code 82; codes 311, 444, 579, 712) | 2.38 mV | schematic, comparator extracted | met | F |
| r1_zero_neg (project) | adc_vos_neg.zero_abs_mv | <= 2.38 mV | tt | 0.855 (-12 mV raw, trim code 44; codes 311, 445, 579, 713) | 1.52 mV | schematic, comparator extracted | met | F |
| trim_settle (project) | trim_range.settle_max_ns | <= 437 ns | all four | 350 (ss_cold, 64 to 32); 63 tt, 86 ss_hot, 29 ff_hot | 87 ns | extracted | met | F |
| powerup_settle (project) | trim_range.powerup_trim_settle_ns | <= 3000 ns | all four | 1472 (ss_cold); 837 ss_hot, 207 tt, 187 ff_hot | 1528 ns | extracted | met | F |
| cdac_dn8_sign, cdac_up8_sign (project) | cdac_step.dn8_step_mv, up8_step_mv | <= -150, >= 150 mV | all four | -222.02, +222.02 (ff_hot) | 72 mV | schematic | met | F |
| cdac_settle (project) | cdac_step.settle_lsb | <= 0.25 LSB | all four | 0.0056 (ss_cold) | 0.244 LSB | schematic | met | F |
| boot_oxide (project) | boot_stress.vmax_v | <= 1.65 V | all four | 1.487 (ss_cold) | 0.163 V | schematic | met | F |

The planted faults of run F, each caught: trim_gates_swapped (the nulling
pair's gates swapped in `lagaz_comp`'s schematic and drawing, whose
extraction the copy makes again: trim_range failed),
cdac_weights_swapped (two weights of `lagaz_cdac` exchanged: sndr failed
through the model), cal_wrong_decision (the calibration keeps the bit on
the wrong decision: the logic bench failed), and in
`signoff/lagaz_comp.toml` two string taps exchanged in the layout (lvs
failed).

The comparator's input common mode (run X, on the comparator's schematic,
before the benches took its extraction): at ss_cold with the inputs at 0.57
and 0.63 V (the calibration at 0.6 V on the comparator's own vcm tap),
`trim_search` read residuals of 0.176 to 1.472 mV and 0.064 to 1.296 mV
over its ten mismatch samples (met, 0.03 mV from the limit at 0.57 V), and
`trim_range` over nine of its ten samples ranges of 46.1 to 49.3 mV and
35.4 to 38.0 mV with steps of at most 0.864 and 0.704 mV; the range search
of sample 7 (raw offset +14.8 mV) ran past its inputs at both (run X; open
in `signoff/pending`).

The whole ADC at tt (run F, the comparator extracted): VDD and VREF ramp
from 0 V, the calibration ends on trim code 63, and the eight inputs
-800.7, -572.2, -343.7, -115.1, +115.1, +343.7, +572.2 and +800.7 mV read
44, 177, 311, 444, 579, 713, 846 and 980 (the model, with its parameters
from the same command's block runs: 44, 177, 311, 444, 579, 712, 846 and
979); the fitted line gives a full scale of +-0.876 V (gain error
+2.86 %; +-0.886 V with the comparator's schematic in run D: the extracted
comparator adds to the top plates' parasitic) and VDD and VREF draw
20.41 uW. The controller draws nothing in ngspice (d_cosim); routed, it
draws 89.6 uW at the typical Liberty corner with the SAR's activity (bench
`flow`, run F), over the architecture's 50 uW budget for it
(`signoff/pending`, controller_power), so the macro draws about 110.0 uW,
under the specification's 250 uW. The datasheet (doc/datasheet.md) has
the rest: timing, power-up sequence, characteristics, plots.

## CPU time

Targets (architecture, Budgets, CPU time): at tt, one thread, whole ADC
<= 12 min, `trim_search` <= 3 min a sample, `trim_range` and `trim_drift`
<= 4 min, `comp_tdec` <= 1 min, extracted netlists included; CI's whole
run <= 360 CPU-minutes and <= 45 minutes on 8 cores. Each figure below is
the user and system time of the command, measured by `/usr/bin/time` on
this machine, one thread a ngspice run, at tt, with other runs beside it
on the 8 cores (so an upper figure for a bench alone); the commit of each
is named (the 3344a6c figures were measured on the working tree before
that commit, whose last edits changed only how the benches pick out the
comparator's first-stage devices, which are the same devices). A sample's figure is the command's time over its two samples.
Met targets stand as met; the others are open in `signoff/pending` with
these figures.

| bench | command | commit | CPU time | target |
|---|---|---|---|---|
| adc (whole ADC, 8 inputs, power-up from 0 V, and the model's block runs) | `signoff sim signoff/lagaz.toml adc --corner tt -j 1` | 3344a6c | 22.4 min (16.3 at b52d1ec, before the model's block runs were added to it and with the comparator's schematic) | 12 min: open |
| adc_vos_pos (4 inputs) | `signoff sim signoff/lagaz.toml adc_vos_pos --corner tt -j 1` | 3344a6c | 11.4 min (10.7 at b52d1ec, schematic) | (no target) |
| trim_search | `signoff sim signoff/lagaz.toml trim_search --corner tt --samples 2 -j 2` | 3344a6c | 5.9 min a sample (4.6 on the schematic at b52d1ec; 34 on Magic's netlist with every coupling, a probe configuration at b52d1ec) | 3 min: open |
| trim_range | `signoff sim signoff/lagaz.toml trim_range --corner tt -j 1` | 3344a6c | 12.1 min (8.9 on the schematic at b52d1ec) | 4 min: open |
| trim_drift | `signoff sim signoff/lagaz.toml trim_drift --corner tt --samples 2 -j 2` | 3344a6c | 5.7 min a sample (4.5 on the schematic at b52d1ec) | 4 min: open |
| comp_tdec | `signoff sim signoff/lagaz_comp.toml comp_tdec --corner tt -j 1` | 3344a6c | 0.94 min (3.3 on Magic's netlist with every coupling at b52d1ec; 0.62 on the schematic) | 1 min: met |
| model (block runs and 100 draws) | `signoff sim signoff/lagaz.toml model --corner tt -j 1` | bca9ead | 2.2 min | (no target) |
| flow (synthesis to routing, both STA corners, power) | `signoff sim signoff/lagaz.toml flow -j 1` | 650ba01 | 4.1 min (3 min 23 s of wall time) | (no target) |
| logic (bench and reset test) | `signoff sim signoff/lagaz.toml logic -j 1` | 650ba01 | about 2 s | (no target) |

CI (run F of Results: `.ci/run` on a clean clone of commit 3344a6c, empty
HOME, 8 cores, the comparator's extraction in every bench that places it):
101.2 minutes of wall time and 615 CPU-minutes (user 36,762 s and system
157 s of the whole `.ci/run`, measured by `/usr/bin/time -v`); the report
of `signoff run signoff/lagaz.toml` gives 4,603 s to its rows and 1,450 s
to the planted faults. The runs' own wall times under that load, summed by
bench from the first deck each run wrote to its last log: `trim_search` 40
samples 307 minutes, `adc` 4 corners 102, `trim_drift` 10 samples 62,
`trim_range` 4 corners 49, `adc_vos_pos` and `adc_vos_neg` 13 each, `model`
7, `cdac_step` 4, `boot_stress` 3, `comp_tdec` 1.5, `flow` and `logic`
not counted so (no deck); the planted faults' reruns `trim_range` faulted
45 and `model` 6. Earlier clean-clone runs on the comparator's schematic:
run D (commit 4a4d7bf) 100.7 minutes and 608 CPU-minutes, commit 2de2ddf
88.7 and 525, commit 7accddf 75.8 and 474; the spread between runs of the
same benches on this machine is not traced. All over the binding budget
of 45 minutes and 360 CPU-minutes: open in `signoff/pending`
(ci_cpu_budget). The comparator benches' largest transient step went from
5 to 2 ns in commit b52d1ec (three searches had stopped with "timestep too
small" at a clock edge, doc/notes/comp_timestep_edge.md); its cost is not
separated from the machine's load.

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
    make test    # the tests (pytest: measurement code, model, benches' parsers) and the controller's logic bench, reset test and d_cosim deck

CI (`.ci/run`) builds everything from source, runs `make test`, then
`signoff run` whole on `signoff/lagaz.toml` and `signoff/lagaz_comp.toml`,
and prints `signoff/pending`. Outside CI, each run once by hand:
`make crossings` (the corners outside the locked four; writes
doc/crossings.md), `make history` (the comparator's offset after
different histories of its code), `make flow` and `make flow-plot` (the
controller's flow in build/flow and its picture, doc/lagaz_sar_layout.png)
and, after a whole `signoff run signoff/lagaz.toml`, `make plots RUN=F`
(the datasheet's plots from its results, named after the run; `python3
doc/plots.py --run F --table` prints the datasheet's table).
