#!/usr/bin/env python3
"""Bench model (rows sndr and dnl): the Lagaz model at one corner, with its
parameters from block runs made here at that corner (benches/modelbench.py:
top-plate parasitic, comparator noise and trim step, sampling switch).

Then DRAWS fixed-seed draws of the two arrays (one numpy Generator, seed
SEED; every unit its own draw), each with a residual offset drawn uniformly
within +-half the trim step (the binary search leaves the offset within half
a step of zero), converting
  - a coherent sine of SINE_CYCLES cycles in SINE_SAMPLES samples at 1 MS/s
    (a prime number of cycles just under Nyquist) at -0.09 dB of the corner's
    own full scale (design review D2), with kT/C and comparator noise: SNDR,
    SFDR and ENOB by measure.sine_figures;
  - a slow ramp over the full scale and 4 LSB past each end, 64 samples a
    code, with the same noise: DNL and INL by measure.histogram_dnl_inl.
Printed:
  sndr_db        the lowest SNDR of the draws
  enob, sfdr_db  of that lowest-SNDR draw (worst_draw says which)
  dnl_lsb        95th percentile over the draws of each draw's max |DNL|
  inl_lsb        95th percentile over the draws of each draw's max |INL|
  fs_v, amp_v    the corner's full scale (+-512 LSB) and the sine's amplitude
  cp_pct, noise_comp_uv (a .noise estimate), step_mv, ktc_uv, boot_*, kick_gain
  and sampling_gain (boot_gain plus kick_gain, the model's a1), and the other
  block figures (modelbench.block_parameters).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import compbench as cb  # noqa: E402
import lagaz_model as lm  # noqa: E402
import measure  # noqa: E402
import modelbench  # noqa: E402

BENCH = "model"
SEED = 20250101
DRAWS = 100
SINE_SAMPLES = 4096
SINE_CYCLES = lm.largest_prime_below(SINE_SAMPLES // 2)   # 2039
AMP_DB = -0.09
F_SAMPLE = 1e6
HITS_PER_CODE = 64


def run_draws(array, params, trim_step_v, draws=DRAWS, seed=SEED):
    """Per draw: (sndr, sfdr, enob, max|DNL|, max|INL|)."""
    rng = np.random.default_rng(seed)
    fs = lm.full_scale_v(array, params)
    amp = fs * 10 ** (AMP_DB / 20)
    sine, sine_slope = lm.coherent_sine(SINE_SAMPLES, SINE_CYCLES, amp, F_SAMPLE)
    ramp, ramp_slope = lm.ramp(fs, HITS_PER_CODE, array.bits)
    out = []
    for _ in range(draws):
        sides = (lm.draw_side(array, rng), lm.draw_side(array, rng))
        params.vos_v = rng.uniform(-trim_step_v / 2, trim_step_v / 2)
        codes = lm.convert(sine, sine_slope, array, sides, params, rng)
        figs = measure.sine_figures(codes, bits=array.bits, cycles=SINE_CYCLES)
        dnl, inl = measure.histogram_dnl_inl(lm.convert(ramp, ramp_slope, array, sides, params, rng),
                                             bits=array.bits, kind="ramp")
        out.append((figs["sndr_db"], figs["sfdr_db"], figs["enob"],
                    float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))))
    return fs, amp, out


def main():
    env = cb.environment(BENCH)
    array, params, figures = modelbench.block_parameters(env, env["dir"])
    fs, amp, draws = run_draws(array, params, figures["step_mv"] * 1e-3)
    sndr = [d[0] for d in draws]
    worst = sndr.index(measure.lowest(sndr))
    print(f"sndr_db = {measure.lowest(sndr):.3f}")
    print(f"sndr_median_db = {measure.percentile(sndr, 50):.3f}")
    print(f"worst_draw = {worst}")
    print(f"sfdr_db = {draws[worst][1]:.3f}")
    print(f"enob = {draws[worst][2]:.3f}")
    print(f"dnl_lsb = {measure.percentile([d[3] for d in draws], 95):.4f}")
    print(f"inl_lsb = {measure.percentile([d[4] for d in draws], 95):.4f}")
    print(f"fs_v = {fs:.5f}")
    print(f"amp_v = {amp:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
