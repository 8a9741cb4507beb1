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
the top, written from the table in `xschem/mk_lagaz_adc.py`), `rtl/` (the
controller, its d_cosim wrapper), `benches/` (ngspice decks and command
benches), `model/` (measurement code), `signoff/` (configuration, the
locked limits, the pending list), `tests/`, `doc/` (design review, notes).

## Results

RESULTS_TABLE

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
