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
