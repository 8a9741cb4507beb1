# Where the whole-ADC run's CPU goes, and the simulator settings tried on it

Measured on the `adc` deck as `benches/adc.py` writes it (ramp from 0 V,
48-cycle wait, 7 trials, 8 conversions; the eight inputs of commit
c277423, `dcfit.dc_inputs()`), hand-run from a signoff run folder, one
thread, `rusage all` after the transient and `/usr/bin/time -v` around
ngspice. Up to eight other one-thread simulations ran on the 8 cores
beside every run here, so each CPU figure is an upper bound.

## Where it goes (tt, reltol 1e-3, the deck as it was)

- The command (`signoff sim signoff/lagaz.toml adc --corner tt -j 1`):
  1,374 CPU-s, of which the model's block runs about 97 s of wall time
  (model_cp 20 s, the comparator's integration time 36 s and .noise 7 s,
  the switch's 32-sample fit 34 s) and the whole-ADC deck the rest.
- The deck: 1,328 CPU-s, 32,561 accepted and 10,487 rejected time points,
  138,072 iterations (9.6 ms each: device load 1,052 s, 79 %; factoring
  227 s, 17 %; solving 34 s).
- Accepted time points by phase: ramp and reset 429, the 48-cycle wait
  4,064 (83 a cycle), the 7 trials 5,844 (104 a cycle), the conversions
  22,223 (163 a cycle, 2,614 a conversion; 180 to 220 in the ten cycles
  with a strobe, 88 in the cycles of sampling).
- Within an idle cycle of the wait (no output of the controller changes):
  33.5 points in the 1.25 ns after the rising clock edge and 33.3 after the
  falling one, 6 in the next 4 ns, 10.7 in the rest (steps of about 6 ns
  under the 5 ns cap). So an idle edge costs 33 points with no d_cosim
  event behind it: they go to the clock's edge itself (0.2 ns at the
  source, the sg13g2_buf_4, the 40 fF of wire and the comparator's strobe
  gate) under the truncation tolerance of 1 that ngspice sets for XSPICE
  ("Reducing trtol to 1 for xspice 'A' devices"). In a conversion cycle
  the rising edge (DAC lines, their buffers and drivers) takes 59 + 18 and
  the strobe's falling edge 44 + 25.

## Settings

Same deck, same inputs; codes are the eight words read on dvalid.

| setting | corner | codes | trim | fit_err_lsb | gain_err_pct | power_uw | accepted / rejected points | iterations | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| gear, reltol 1e-4, trtol 1, 5 ns (reference) | tt | 44 177 311 444 579 713 846 980 | 63 | 0.4412 | 2.862 | 20.460 | 62,560 / 21,172 | 259,471 | 2,387 |
| gear, reltol 1e-3, trtol 1, 5 ns (the deck) | tt | equal | 63 | 0.4412 | 2.862 | 20.406 | 32,561 / 10,487 | 138,072 | 1,328 |
| reltol 1e-3, xtrtol 3, 5 ns | tt | 712 and 979 at +343.7 and +800.7 mV: differ | 63 | 0.3088 | 2.770 | 20.331 | 24,212 / 7,229 | 105,983 | 883 |
| gear, reltol 1e-4, trtol 1, 5 ns (reference) | ss_cold | 45 178 311 444 579 712 845 979 | 63 | 0.4779 | 2.615 | 18.033 | 63,528 / 21,012 | 263,044 | 3,787 |

First cuts to 1.5 us (ramp and 17 idle cycles, tt, reltol 1e-3): the deck
66 CPU-s and 1,914 accepted points; xtrtol 3 49.6 s and 1,523; xtrtol 7
53.5 s and 1,307 (fewer points, more iterations each); a 20 ns largest
step 64.0 s and 1,782.

Read:
- reltol 1e-3 against the reference at tt: the same codes and trim code,
  power 20.406 against 20.460 uW (0.26 % lower, against a 250 uW limit);
  44 % less CPU. At ss_cold the deck at reltol 1e-3 was
  not run by hand here; run F (the CI run of 3344a6c, reltol 1e-3) printed
  the reference's fit_err_lsb (0.478) and gain_err_pct (2.615) there, but
  its codes were not compared one by one.
- xtrtol 3 saves a third of the CPU but changes two decisions at tt: b0 of
  +343.7 mV and b2 of +800.7 mV, whose residues plus the strobe's kick
  (doc/notes/model_gain.md) came within about 0.2 mV of the comparator's
  threshold. It does not count, and was not run at ss_cold (that run was
  stopped). A larger truncation tolerance moves such marginal decisions;
  the inputs at the model's code centres do not make them rarer, since
  every bit below the last is decided on whatever residue the input leaves.
- The 20 ns step saves about 3 % on the idle part; not run whole.
- At ss_cold the reference spends 1,609 s of its 3,787 in factoring
  (42 %, against 16 % at tt) for the same number of iterations. KLU
  (`.options klu`, reltol 1e-3, trtol 1, 5 ns) at ss_cold was stopped
  unfinished after 2,408 CPU-s, past the about 2,310 s that the deck with the
  default solver took in the bench's own ss_cold run below: no gain.

No setting tried keeps the codes and cuts the CPU beyond the reltol 1e-3
that the deck already has. The bench's own cut is in what it runs beside
the deck: the comparator's integration-time and .noise runs (43 s) left
the bench; the Cp run grew from 20 s to about 80 s (two strobing frames,
which the model's agreement needs: doc/notes/model_gain.md).

## The bench after these changes (commit be17176)

`signoff sim signoff/lagaz.toml BENCH --corner C -j 1` under
`/usr/bin/time -v`, with up to seven other one-thread runs on the machine:

| bench, corner | CPU of the command | deck: accepted / rejected points, iterations, load / factor s | figures |
|---|---|---|---|
| adc, tt | 1,209 s (1,374 s for the bench before, heavier load) | 32,542 / 10,479, 137,881, 837 / 172 | codes 44 177 311 444 579 712 846 979 = the model's; margin 0.5; fit 0.0247 LSB, gain 2.825 %, power 20.392 uW, trim 63 |
| adc, ss_cold | 2,425 s | 32,667 / 11,106, 142,648, 954 / 1,160 | codes 44 178 311 444 579 712 845 979 = the model's; margin 0.5; fit 0.0219 LSB, gain 2.652 %, power 17.979 uW, trim 63 |
| adc_vos_pos, tt | 727 s (874 s before, heavier load) | 21,877 / 6,809, 91,472, 550 / 116 | the same as before: trim 82, codes 311 444 579 712, zero 0 mV |

The whole-ADC deck's time points are unchanged (32,542 against 32,561):
the command's CPU differs from the run before by the machine's load, and
by its block runs (model_cp about 85 s and the switch's fit 30 s, against
97 s for the four block runs before). At ss_cold the factoring is 48 % of
the deck's time.
