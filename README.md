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
DRC and matched by LVS); the rest is schematics on transistors. See the
table for what is met and what is still open.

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
script of its picture, doc/lagaz_comp_layout.png), `benches/` (ngspice
decks and command benches), `model/` (measurement code), `signoff/`
(configurations, the locked limits, the pending list), `tests/` (tests,
planted faults), `doc/` (design review, notes, crossings).

## Results

Every figure is from the schematics (no block is drawn yet), simulated in
ngspice with the kit's models; "met" and "open" are signoff's verdicts on
the specification's locked limits, and every open row is listed with its
reason in `signoff/pending`. Runs:
- W: the whole `signoff run signoff/lagaz.toml -j 8` of commit 1bd01cf on
  this machine (65 minutes); its verdict was FAIL on trim_step alone among
  the rows not listed as open. After it the comparator benches changed
  (below), so their rows cite the runs of the changed benches:
- S: `signoff sim signoff/lagaz.toml trim_search --corner tt --samples 2`
  with the searches at truncation tolerance 1 (run W had 7, and one ff_hot
  sample stopped with "timestep too small": doc/notes/trim_search_trtol.md);
- T: `signoff sim signoff/lagaz.toml trim_range --corner tt,ss_hot` with
  the code-64 search made like its neighbours' (doc/notes/trim_step_centre.md),
  and the ss_cold and ff_hot figures of the same bench with eight-cycle
  waits but the old code-64 search.
- G: `make test` on a clean clone.
- C: `.ci/run` on a clean clone of commit ee2d4ac with an empty HOME (85
  minutes on 8 cores; `signoff run` ended SIGNOFF OPEN, every failure on
  `signoff/pending`): the rows residual_offset and trim_step below are its.

| row | figure | limit | corner | value | verdict | run |
|---|---|---|---|---|---|---|
| dc_fit_typ | adc.fit_err_lsb | <= 2 LSB | tt | 0.006 | met | W |
| dc_fit | adc.fit_err_lsb | <= 2 LSB | tt, ss_cold, ss_hot, ff_hot | 0.006, 0.461, 0.461, 0.006 | met | W |
| gain_error (stretch) | adc.gain_err_pct | reported | all four | 1.53 to 1.64 % | printed | W |
| power | adc.power_uw | <= 250 uW | tt | 16.9 | met | W |
| residual_offset | trim_search.residual_mv | <= 1.5 mV, 10 samples a corner | all four | 0.064 to 0.816 (40 samples, truncation tolerance 1) | met | C |
| trim_range | trim_range.range_mv | >= 25 mV | all four | 41.1 to 43.2 | met | T |
| trim_step | trim_range.step_max_mv | <= 1 mV | all four | 0.688 (tt), 0.688 (ss_cold), 0.672 (ss_hot), 0.688 (ff_hot) | met | C |
| decision_time | comp_tdec.tdec_ns | <= 20 ns | ss_cold, ss_hot | 1.84, 1.75 (latch at L 0.3 um: doc/notes/comp_offset_drift.md) | met | W |
| sndr | model.sndr_db | >= 57 dB | all | not built | open | |
| model_agreement | adc.model_diff_lsb | <= 1 LSB | all | not built | open | |
| dnl (stretch) | model.dnl_lsb | <= 0.5 LSB | all | not built | printed | |
| residual_hot (stretch) | trim_drift.residual_hot_mv | <= 3 mV | tt | 0.19 to 1.73 (9 of 10 samples at tolerance 7; sample 8 stopped) | printed | W |
| logic_bench, logic_reset | logic.* | 0 | tt | not built (tests/sar_tb.sv: 64 passed, 0 failed) | open | G |
| flow_setup, flow_hold, flow_drc | flow.* | >= 0 ns, 0 | tt | not built | open | |
| r1_zero_pos, r1_zero_neg (project) | adc_vos_pos/neg.zero_abs_mv | <= 2.38 mV | tt | 0.00 (code 82), 0.65 (code 46) | met | W |
| cdac_dn8_sign, cdac_up8_sign (project) | cdac_step.dn8_step_mv, up8_step_mv | <= -150, >= 150 mV | all four | about -222, +222 | met | W |
| cdac_settle (project) | cdac_step.settle_lsb | <= 0.25 LSB | all four | under 0.01 | met | W |
| boot_oxide (project) | boot_stress.vmax_v | <= 1.65 V | all four | 1.40 to 1.49 | met | W |

The whole ADC at tt (run W): VDD and VREF ramp from 0 V, the calibration
ends on trim code 63, and the eight inputs -800.7, -572.2, -343.7, -115.1,
+115.1, +343.7, +572.2 and +800.7 mV read 49, 181, 313, 445, 578, 710, 842
and 974; the fitted line gives a full scale of +-0.886 V (gain error
+1.64 %) and its 511/512 transition at 0.0 mV; VDD and VREF draw 16.9 uW.
With +12 and -12 mV of raw comparator offset added (second review case R1)
the calibration ends on codes 82 and 46 and the transition stays within
0.65 mV. The controller's own power (design review D11) is not in that
figure and is not estimated yet (the controller's flow is not built).

## CPU time of the benches

Wall time of one-thread runs on this machine with other runs beside them
(so an upper figure); `minutes` in `signoff/lagaz.toml` is set from these.

| bench | time | run |
|---|---|---|
| adc (whole ADC, 15.4 us) | 20 to 23 min a corner | W |
| adc_vos_pos, adc_vos_neg | 22 min each | `signoff sim` of each at tt |
| trim_search (one sample) | 4.7 min at tolerance 7 (run W's setting), 7.5 min at 1 | S |
| trim_drift (one sample, two ngspice runs) | about 8 min at tolerance 7 | W |
| trim_range | 8.5 to 9.5 min | T |
| comp_tdec | under a minute | W |
| cdac_step, boot_stress | under a minute each | W |

The whole-ADC run is over the ten minutes a corner of design review D9,
and the comparator benches over their one to three: both stand open in
`signoff/pending` (doc/notes/adc_vdd_inductor.md, doc/notes/comp_cpu_time.md).

## On a fresh machine

The project needs the tools of this machine: ngspice 45 (with XSPICE and
its `ivlng` d_cosim library), xschem, KLayout, Magic and Netgen, Icarus
Verilog, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command,
which judges every figure against the specification's locked limits and
makes the DRC, LVS and extraction of the drawn core. Only `SIGNOFF PASS` on
the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that all
that failed is on `signoff/pending`.

    make         # netlists, the core's GDS, the controller's Icarus image, then the whole ADC at tt: prints its codes
    make test    # the tests: measurement code (pytest) and the controller's Icarus bench

CI (`.ci/run`) builds everything from source, runs `make test`, then
`signoff run` whole on `signoff/lagaz.toml` and `signoff/lagaz_comp.toml`,
and prints `signoff/pending`. Outside CI, each run once by hand:
`make crossings` (the corners outside the locked four; writes
doc/crossings.md) and `make history` (the comparator's offset after
different histories of its code).
