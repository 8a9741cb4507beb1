# lagaz_comp: gm/Id of the main pair, the gm ratio r and the tap spacing delta

Design review D3: the trim range is capped by the nulling pair's large-signal
limit, not by the string. The order followed here: measure the main pair's
gm/Id at ss_cold in its evaluation operating point, then choose r and delta.
Reference: Enz and Temes, "Circuit Techniques for Reducing the Effects of
Op-Amp Imperfections", Section IV-E, eq. (31)-(33) (the nulling pair's
transconductance ratio and the bounds it puts on the correction).

## Where the numbers come from

- "op run": the operating point that `benches/trim_range.py` writes as
  `trim_range_noise.sp` (strobe on: clk=0, en=1; drains fn/fp held at
  VDD - 0.3 V through 1 H, i.e. mid-integration; inputs and trim gates at
  vcm +- delta/2; code 64). It prints gmid_main, gmid_null, gm_ratio,
  delta_mv. Run at each corner by `signoff sim signoff/lagaz.toml trim_range
  --corner C` (folders build/signoff/comp_tr_C, and
  build/signoff/lagaz.sim.trim_range for tt).
- "search run": the same bench's transient (vos*_mv, range_mv, step_max_mv).
- Before the final sizes, scratch runs of the same op deck on variants of the
  cell (not kept) gave gm/Id = 14.2 at ss_cold with a 4 um tail (pair in
  strong inversion, 73 uA a device) and 16.8 with the 2 um tail kept.

## Sizing

Main pair 4 x 2 um / 0.2 um (W*L = 1.6 um2, sigma(dVth) about 4.4 mV).
Nulling pair 3 x 1.87 um / 0.2 um on the same tail node, gates at vcm +-
trim: r = 5.6/8 = 0.70 by geometry. String 180 kohm, window segment 99.8 ohm
(rppd 2 um x 0.5 um): delta = 0.9 V x 99.8/180k = 0.50 mV, ratiometric.

Range and step, large-signal (tanh form of the pair, the bound that D3
names): at code k the nulling pair sees Vd = (2k - 127) delta, and

    Vos(0) - Vos(64) = r (2/(gm/Id)) [tanh((gm/Id) 127 delta / 2) + tanh((gm/Id) delta / 2)]
    step (centre)    = 2 delta r

With the ss_cold numbers (gm/Id = 16.66, r = 0.6915, delta = 0.5008 mV):
tanh(0.530) = 0.485, so the range is 0.6915 x 120 mV x 0.489 = 40.6 mV by
the tanh bound and 128 delta r = 44.3 mV linear; the step is 0.693 mV. The
pair is in moderate inversion, whose characteristic is straighter than tanh,
so the search finds more than the bound.

| corner | gmid_main | gm_ratio r | delta_mv | 2 delta r | tanh bound | linear 128 delta r | range_mv (search) | steps 63-64, 64-65 | noise_mv | run |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 16.66 | 0.692 | 0.5008 | 0.693 | 40.6 | 44.3 | 43.2 | 0.640, 0.816 | 0.198 | trim_range --corner ss_cold |
| tt | 11.71 | 0.694 | 0.5045 | 0.700 | 42.9 | 44.8 | 43.2 | 0.672, 0.688 | 0.247 | trim_range --corner tt |
| ss_hot | 10.93 | 0.718 | 0.4716 | 0.677 | 41.9 | 43.3 | 41.1 | 0.672, 0.688 | 0.300 | trim_range --corner ss_hot |
| ff_hot | 8.67 | 0.719 | 0.4999 | 0.719 | 44.9 | 46.0 | 44.2 | 0.672, 0.688 | 0.325 | trim_range --corner ff_hot |

r is 5.6/8 = 0.70 by geometry; the measured ratio rises to 0.72 at 125 C
(the two device types differ in finger count, 3 against 4). delta falls to
0.47 mV at ss_hot: the window segments are 35 % contact resistance
(tc1rc = -950 ppm/K) while the coarse units are mostly body (+170 ppm/K).
Every corner meets range >= 35 mV and step <= 1 mV; the step target of
0.5-0.75 mV is met except the 64-65 step at ss_cold (0.816 mV).

(The search brackets are 1 mV wide at codes 0 and 127 and 32 to 64 uV at
63, 64, 65. At ss_cold the two centre steps differ by 0.18 mV against a
symmetric expectation; searches of the same code with other histories moved
Vos(64) by about 50 uV, and the trim voltage itself steps by 1.00 mV each
way (trim_p - trim_n read from the waveforms), so the asymmetry sits in the
comparator, not the string: open.)

## Noise

The nulling pair adds its own noise (about sqrt(1 + r) on the pair's part)
and brings the trim nodes' kT/C: r sqrt(2 kT / C_trim) = 0.13 mV at 125 C
with 300 fF a side. The .noise estimate (trim_range noise_mv, table above:
density weighted by |sinc(pi f tint)|^2 of the integration, 1 kHz to
100 GHz, main and nulling pairs, trees and string included) meets the
0.3 mV target at ss_cold, tt and ss_hot (0.300) and misses it at ff_hot
(0.325 mV): there gm/Id is lowest (8.7) and the integration shortest
(tint 0.44 ns). The integration capacitance (9 um MIM a side) is the knob;
it costs power (2 C VDD a strobe).

## Re-measured with the sign-magnitude trim DAC and a tail for each pair

The trim voltages are those of the first cut (`trim_p` = tap[k], `trim_n` =
tap[127-k], now built from two 6-bit trees and a crossbar: a DC run of the
netlist read `trim_p` - `trim_n` = (2k - 127) x 0.5045 mV at tt for codes
0, 1, 31, 32, 62 to 65, 95, 96, 126 and 127). The main pair's tail is
1.2 um and the nulling pair's 0.84 um (ratio 0.70, the pairs' widths
5.6/8), so each pair's current is set by its own tail and r no longer
follows the input's common mode (design review T5).

Run: `signoff sim signoff/lagaz.toml trim_range --corner
tt,ss_cold,ss_hot,ff_hot -j 4` on commit 4754b2f. Steps are read at the
centre (63-64, across the crossbar's swap; 64-65) and at the ends (0-1,
126-127), each pair of codes searched alike with 64 uV brackets.

| corner | gmid_main | gm_ratio r | delta_mv | range_mv | steps 63-64, 64-65 | steps 0-1, 126-127 | noise_mv | settle_max_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 11.79 | 0.688 | 0.5045 | 42.30 | 0.704, 0.672 | 0.672, 0.672 | 0.237 | 49 |
| ss_cold | 16.84 | 0.684 | 0.5008 | 40.83 | 0.704, 0.672 | 0.224, 0.224 | 0.192 | 291 |
| ss_hot | 10.97 | 0.691 | 0.4720 | 39.74 | 0.704, 0.608 | 0.672, 0.672 | 0.282 | 69 |
| ff_hot | 8.66 | 0.698 | 0.5002 | 42.82 | 0.704, 0.672 | 0.672, 0.672 | 0.303 | 25 |

Every corner meets range >= 35 mV (the target; the limit is 25) and step
<= 0.75 mV (the target; the limit is 1). The centre is symmetric about the
swap: Vos(63) = +0.352 and Vos(64) = -0.352 mV at every corner. At ss_cold
the end steps shrink to 0.224 mV: at -40 C the nulling pair is in weak
inversion, whose large-signal slope at 64 mV of drive is sech^2(64 mV /
(2 n kT/q)), about 0.37 with n = 1.3, against 0.76 for the tanh of gm/Id
16.8; the range (40.8 mV) still covers the target. The .noise estimate
misses the 0.3 mV budget by 1 % at ff_hot (0.303 mV), as in the first cut.
