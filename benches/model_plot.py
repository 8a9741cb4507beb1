#!/usr/bin/env python3
"""Datasheet curve: the model's SNDR against the sine's amplitude at one
corner (design review D2), from the block figures that a `model` run printed.

    python3 benches/model_plot.py RUN_FOLDER PNG

RUN_FOLDER is a `signoff sim ... model` run's folder (command.log with the
block figures, header.spice with the temperature). The model converts the
near-Nyquist coherent sine of the bench (2039 cycles in 4096 samples) at
amplitudes from -60 to +0.3 dB of that corner's own full scale, for the first
DRAWS of the bench's fixed-seed sequence of capacitor draws with their noise
and residual offsets; the curve is the lowest SNDR at each amplitude. A
dashed line marks +-0.9 V, which clips (design review D2). `make model-plot`
runs it at tt (outside CI).
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import lagaz_model as lm  # noqa: E402
import measure  # noqa: E402
import model as bench  # noqa: E402

DRAWS = 5
NAMES = ("cp_ff", "noise_comp_uv", "step_mv", "boot_offset_mv", "boot_gain", "boot_a2_per_v",
         "boot_a3_per_v2", "boot_tau_ps", "fs_v")


def read_figures(folder):
    text = (folder / "command.log").read_text()
    figs = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"model_plot: {folder}/command.log gives {name} {len(found)} times")
        figs[name] = float(found[0])
    header = (folder / "header.spice").read_text()
    for name, pattern in (("temp", r"^\.temp\s+([-+0-9.eE]+)"), ("vref", r"^\.param vref=([-+0-9.eE]+)"),
                          ("vcm", r"^\.param vcm=([-+0-9.eE]+)")):
        found = re.findall(pattern, header, re.M)
        if len(found) != 1:
            sys.exit(f"model_plot: {folder}/header.spice gives {name} {len(found)} times")
        figs[name] = float(found[0])
    return figs


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, png = Path(sys.argv[1]), Path(sys.argv[2])
    figs = read_figures(folder)
    array = lm.read_array((folder / "cells.spice").read_text())
    params = lm.Params(vref_v=figs["vref"], vcm_v=figs["vcm"], cp_f=figs["cp_ff"] * 1e-15, temp_c=figs["temp"],
                       noise_cmp_v=figs["noise_comp_uv"] * 1e-6,
                       boot=(figs["boot_offset_mv"] * 1e-3, figs["boot_gain"], figs["boot_a2_per_v"],
                             figs["boot_a3_per_v2"], figs["boot_tau_ps"] * 1e-12))
    fs = lm.full_scale_v(array, params)
    if abs(fs - figs["fs_v"]) > 2e-5:
        sys.exit(f"model_plot: full scale {fs:.5f} V here, {figs['fs_v']:.5f} V in the run")
    rng = np.random.default_rng(bench.SEED)
    draws = []
    for _ in range(DRAWS):
        draws.append((lm.draw_side(array, rng), lm.draw_side(array, rng),
                      rng.uniform(-figs["step_mv"] / 2e3, figs["step_mv"] / 2e3)))
    amps_db = np.concatenate([np.arange(-60, -5, 5.0), np.arange(-5, 0, 1.0), [-0.5, -0.09, 0.1, 0.2, 0.3]])
    lowest = []
    for a_db in amps_db:
        vin, slope = lm.coherent_sine(bench.SINE_SAMPLES, bench.SINE_CYCLES, fs * 10 ** (a_db / 20), bench.F_SAMPLE)
        sndr = []
        for p_side, n_side, vos in draws:
            params.vos_v = vos
            codes = lm.convert(vin, slope, array, (p_side, n_side), params, np.random.default_rng(bench.SEED + 1))
            sndr.append(measure.sine_figures(codes, bits=array.bits, cycles=bench.SINE_CYCLES)["sndr_db"])
        lowest.append(measure.lowest(sndr))
        print(f"amp_db = {a_db:.2f}  sndr_db = {lowest[-1]:.2f}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(amps_db, lowest, "o-", ms=3)
    ax.axvline(20 * np.log10(figs["vref"] / fs), ls="--", color="grey")
    ax.text(20 * np.log10(figs["vref"] / fs), min(lowest), f" +-{figs['vref']:g} V", color="grey", va="bottom")
    ax.axhline(57, ls=":", color="red")
    ax.set_xlabel(f"sine amplitude, dB of the full scale (+-{fs:.4f} V)")
    ax.set_ylabel("SNDR, dB (lowest of the draws)")
    ax.set_title(f"Lagaz model, {folder.name}: {bench.SINE_CYCLES / bench.SINE_SAMPLES * 1e3:.1f} kHz at 1 MS/s, {DRAWS} draws")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
