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
between ground and the reference; the comparator is a double-tail dynamic
comparator with main and nulling pairs on one tail, an SR latch, and an
rppd string with two 7-bit T-gate trees as the trim DAC. One SystemVerilog
controller runs the conversion, and at start-up reuses its SAR register for
the offset search.

This is a first cut on transistors (schematics, not yet drawn); see the
table for what is met and what is still open.

## Block diagram

```
 clk ──[kit buffer]──┬───────────────────────────────► lagaz_sar (rtl/lagaz_sar.sv, d_cosim)
                     │      strobe = NOT clk AND en       │  smp az en hi[8:0] lo[8:0]
                     └──────────────┐                     │  t[6:0] cal_done dout[9:0] dvalid
 vinp ──[lagaz_boot]── topp ─┬─[lagaz_cdac P: dn=hi up=lo]│  (each through a kit buffer)
                             │                            │
                             ├──► inp ┌───────────────────┴────────────────┐
                             │        │ lagaz_comp                          │
 vinn ──[lagaz_boot]── topn ─┼──► inn │  double-tail comparator, main and   │── outp ─[kit buffer]─► cmp
                             │        │  nulling pairs on one tail, NOR SR  │
                             │        │  latch; rppd string, two 7-bit      │
                             │        │  trees -> trim_p/trim_n; vcm tap;   │
                             │        │  az switches inp/inn -> vcm         │
                             │        └─────────────────────────────────────┘
                             └─[lagaz_cdac N: dn=lo up=hi]
 vref ── 20 pF on chip (behind 4.6 ohm of damping)
```

Sources: `xschem/` (one schematic and symbol a block; `lagaz_adc.sch` is
the top, written from the table in `xschem/mk_lagaz_adc.py`, and
`lagaz_boot.sch` and `lagaz_cdac.sch` are written by the scripts in
`xschem/gen/`, with their symbols; the schematics say so), `rtl/` (the
controller, its d_cosim wrapper), `benches/` (ngspice decks and command
benches), `model/` (measurement code), `signoff/` (configuration, the
locked limits, the pending list), `tests/`, `doc/` (design review, notes).

## Results

Every figure is from the schematics (no block is drawn yet), simulated in
ngspice with the kit's models; "met" and "open" are signoff's verdicts on
the specification's locked limits, and every open row is listed with its
reason in `signoff/pending`. No whole `signoff run` has been run to its
end for this commit (it needs about an hour and a half of 8 cores); the
figures come from the runs named under the table, of the same benches and
cells.

| row | figure | limit | corner | value | verdict | run |
|---|---|---|---|---|---|---|
| dc_fit_typ | adc.fit_err_lsb | <= 2 LSB | tt | 0.006 | met | A |
| dc_fit | adc.fit_err_lsb | <= 2 LSB | tt, ss_cold, ss_hot, ff_hot | 0.006, not measured, 0.46, 1.29 | met where run | A, B |
| gain_error (stretch) | adc.gain_err_pct | reported | tt, ss_hot, ff_hot | 1.64, 1.53, 1.56 % | printed | A |
| power | adc.power_uw | <= 250 uW | tt | 16.0 | met | A |
| residual_offset | trim_search.residual_mv | <= 1.5 mV, 10 samples a corner | tt | 0.70 to 1.86 (4 samples), one sample stopped | open | C |
| trim_range | trim_range.range_mv | >= 25 mV | tt, ss_cold, ss_hot, ff_hot | 43.2, 43.2, 41.1, not measured | met where run | D, E |
| trim_step | trim_range.step_max_mv | <= 1 mV | tt, ss_cold, ss_hot, ff_hot | 0.69, 0.82, 0.70, not measured | met where run | D, E |
| decision_time | comp_tdec.tdec_ns | <= 20 ns | ss_cold, ss_hot | 0.97, 0.96 | met | F |
| sndr | model.sndr_db | >= 57 dB | all | not built | open | |
| model_agreement | adc.model_diff_lsb | <= 1 LSB | all | not built | open | |
| dnl (stretch) | model.dnl_lsb | <= 0.5 LSB | all | not built | printed | |
| residual_hot (stretch) | trim_drift.residual_hot_mv | <= 3 mV | tt | not run here | printed | |
| logic_bench, logic_reset | logic.* | 0 | tt | not built (tests/sar_tb.sv: 64 passed, 0 failed) | open | G |
| flow_setup, flow_hold, flow_drc | flow.* | >= 0 ns, 0 | tt | not built | open | |
| cdac_dn8_sign, cdac_up8_sign (project) | cdac_step.dn8_step_mv, up8_step_mv | <= -150, >= 150 mV | all four | -222.0, +222.0 | met | H |
| cdac_settle (project) | cdac_step.settle_lsb | <= 0.25 LSB | all four | 0.0011 to 0.0056 | met | H |
| boot_oxide (project) | boot_stress.vmax_v | <= 1.65 V | all four | 1.40 to 1.49 | met | H |

Runs (all `signoff sim` of `signoff/lagaz.toml` on this machine, one thread
a run):
- A: `adc -j 4` at commit 9baf91b (the bench and cells as committed now,
  but for comments and `minutes`): tt, ss_hot, ff_hot.
- B: `adc --corner ss_cold` at commit 5472e3e: still running after 61
  minutes of one thread when this table was written (the bench's `minutes`
  is 110).
- C: the first samples of `trim_search` at tt in a `.ci/run` of commit
  6b40faf, stopped after its whole-ADC run failed (doc/notes/trim_search_trtol.md).
- D: `trim_range` at tt and at ss_cold (the comparator's design runs, cell
  and bench as committed).
- E: `trim_range --corner ss_hot,ff_hot` at commit 6b40faf; at ff_hot the
  bench had not finished after its 30 minutes, which are now 60.
- F: `comp_tdec --corner ss_cold,ss_hot` at commit 5472e3e.
- G: `make test` on a clean clone.
- H: `cdac_step` and `boot_stress` at each corner (the blocks' design runs,
  cells and benches as committed).

The whole ADC at tt (run A): VDD and VREF ramp from 0 V, the calibration
ends on trim code 63, and the eight inputs -800.7, -572.2, -343.7, -115.1,
+115.1, +343.7, +572.2 and +800.7 mV read 49, 181, 313, 445, 578, 710, 842
and 974; the fitted line gives a full scale of +-0.886 V (gain error
+1.64 %) and its 511/512 transition at 0.0 mV; VDD and VREF draw 16.0 uW.
The controller's own power (design review D11) is not in that figure and
is not estimated yet (the flow's issue).

## CPU time of the benches

One thread of this machine, at tt unless said; `minutes` in
`signoff/lagaz.toml` is set from these.

| bench | CPU time | source of the figure |
|---|---|---|
| adc (whole ADC, 15.4 us) | 38 min with truncation tolerance 1 (d_cosim's), about half of that with 7 as CI runs it; ss_cold is slower | a hand run of the bench's deck at tt (doc/notes/adc_cpu_time.md); CI_ADC_TIMES |
| trim_search (one sample) | 16.5 min at truncation tolerance 1, about 8 at 7 as CI runs it | doc/notes/comp_cpu_time.md; CI_SEARCH_TIMES |
| trim_range | 9.5 min (tt), 8.4 min (ss_cold) | doc/notes/comp_cpu_time.md |
| comp_tdec | 45 to 50 s | doc/notes/comp_cpu_time.md |
| cdac_step | 50 s (52 to 55 s at the other corners) | `signoff sim signoff/lagaz.toml cdac_step`, each corner |
| boot_stress | 30 s | `signoff sim signoff/lagaz.toml boot_stress`, each corner |

The whole-ADC run is far over the ten minutes a corner of design review D9,
and the comparator benches over their one to three: both stand open in
`signoff/pending` (doc/notes/adc_cpu_time.md, doc/notes/comp_cpu_time.md).

## On a fresh machine

The project needs the tools of this machine: ngspice 45 (with XSPICE and
its `ivlng` d_cosim library), xschem, Icarus Verilog, Python 3 with NumPy
and pytest, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and
`signoff`, the sign-off command, which judges every figure against the
specification's locked limits. Only `SIGNOFF PASS` on the last line of
`signoff run` is signed off; `SIGNOFF OPEN` means that all that failed is
on `signoff/pending`.

    make         # netlists, the controller's Icarus image, then the whole ADC at tt: prints its codes
    make test    # the tests: measurement code (pytest) and the controller's Icarus bench

CI (`.ci/run`) builds everything from source, runs `make test`, then
`signoff run signoff/lagaz.toml` whole, and prints `signoff/pending`.
