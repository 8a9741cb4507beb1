#!/usr/bin/env python3
"""Bench trim_range (cell lagaz_comp, every corner): trim range, step and
trim-node settling.

One transient (the bench sequencer, compbench_seq.v, strobing every clock,
input through 1 kohm onto 2.2 pF a side) finds Vos by binary search on the
input at codes 64, 65, 63, 127, 126, 0 and 1, eight cycles (500 ns) after
each code change, as the controller's trials wait. A coarse search first
finds where Vos(64), Vos(127) and Vos(0) lie; every figure then comes from a
fine search that starts where the search before ended, so that the two codes
of each step are searched alike: the offset depends on the decisions before
it by a few tenths of a mV (a fine search after a wide one read Vos(64)
0.33 mV off, a 1.008 mV step at tt: doc/notes/trim_step_centre.md). Brackets
of 64 uV. The steps are read at the centre (63-64, the crossbar's swap, and
64-65) and at both ends (0-1, 126-127), where the nulling pair's drive is
largest (design review T2).
Vos = -(v(inp) - v(inn) at the flip), so Vos > 0 says 1 at zero input.
Printed:
  vos0_mv, vos1_mv, vos63_mv, vos64_mv, vos65_mv, vos126_mv, vos127_mv
  range_mv     min(Vos(0) - Vos(64), Vos(64) - Vos(127)), signed: a trim
               that runs the wrong way reads negative
  step_max_mv  max |Vos(k+1) - Vos(k)| for k = 0, 63, 64, 126
  step_end_mv  the larger of the two end steps
  tint_ns      first stage's integration time at the first strobe (strobe
               50 % to the common mode of fn/fp at VDD/2)
It also runs, in ngspice processes of their own:
  - the first stage in its evaluation operating point (strobe on, drains at
    VDD - 0.3 V): gmid_main, gmid_null, gm_ratio (r = gm_null/gm_main),
    delta_mv (tap spacing, trim_p - trim_n at code 64), string_uw;
    noise_mv: input-referred rms noise, a .noise estimate: the density
    weighted by the power response |sinc(pi f tint)|^2 of the integration,
    from 1 kHz to 100 GHz (ngspice has no periodic noise analysis; the
    estimate includes the main and nulling pairs, the trees and the string);
    string_noise_nv: the density at the vcm tap at 100 kHz, which must be
    near sqrt(4kT R) (rppd is an r3_cmc device: a silent string fails here);
  - code steps with the clock held and az=1, as in the calibration's trial
    cycles (64 -> 32 -> 64 -> 96 -> 64, the largest trial moves; 64 -> 63
    -> 64, one code across the crossbar's swap; 64 -> 65, one code): the
    time from the code's change at the comparator's pins until trim_p -
    trim_n stays within a quarter of one code's step of its end value,
    settle_<from>_<to>_ns, and the worst, settle_max_ns, which the trial's
    strobe 7 cycles (437 ns) after the code change needs (design review F1);
  - power-up with the clock stopped (VREF, vcm and top plates from 0 V, az=1,
    code 64, 2 x 2.2 pF on vcm): vcm_tau_ns, powerup_vcm_settle_ns (to
    0.1 mV), powerup_trim_settle_ns (trim_p - trim_n to 0.05 mV of its end
    value), against the controller's wait of 48 cycles (powerup_wait_ns,
    3,000 ns).
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402

BENCH = "trim_range"
# code, search command (S: from x0 = 0; R: from where the last search ended)
PLAN = [
    "A 0", "C 1", "W 2",
    "S 164 0 4096 4 1",                  # +-8 mV, 512 uV: where Vos(64) lies
    "R 64 0 1024 6 1",                   # +-2 mV about it, 64 uV, as at 65 and 63
    "T 65", "W 8", "R 65 0 1024 6 1",    # +-2 mV about Vos(64), 64 uV
    "T 63", "W 8", "R 63 0 2048 7 1",    # +-4 mV about Vos(65), 64 uV
    "T 127", "W 8", "S 227 0 32768 7 1",  # +-64 mV, 1 mV: where Vos(127) lies
    "R 127 0 1024 6 1",                  # +-2 mV about it, 64 uV
    "T 126", "W 8", "R 126 0 1024 6 1",  # +-2 mV about Vos(127), 64 uV
    "T 0", "W 8", "S 200 0 32768 7 1",   # the same at the other end
    "R 0 0 1024 6 1",
    "T 1", "W 8", "R 1 0 1024 6 1",
]
CODES = (0, 1, 63, 64, 65, 126, 127)
POWERUP_WAIT_NS = 48 * 62.5
K_BOLTZMANN = 1.380649e-23


def search_figures(env, run_dir):
    cb.compile_sequencer(run_dir)
    cb.write_plan(run_dir, PLAN)
    vdd = float(env["vdd"])
    ctl = "\n".join([
        "let cmfp = (v(xdut.fn) + v(xdut.fp)) / 2",
        f"meas tran t_strobe when v(xdut.strobe)={vdd / 2:.4f} rise=1",
        f"meas tran t_cm when cmfp={vdd / 2:.4f} fall=1",
        "let tint = t_cm - t_strobe",
        "print tint",
    ])
    text = cb.run_ngspice(cb.deck(env, cb.stop_time(PLAN), control_extra=ctl,
                                  save_extra="v(xdut.strobe) v(xdut.fn) v(xdut.fp)",
                                  title="trim_range search"), run_dir, "trim_range")
    decisions, _, ended = cb.parse_sequencer(text)
    if not ended:
        raise cb.BenchError("the sequencer did not reach the end of its plan")
    vos = {}
    for code in CODES:
        if code not in decisions:
            raise cb.BenchError(f"no decisions at code {code}")
        vos[code], _ = cm.offset_mv(decisions[code])
    tint = cb.figure(text, "tint")
    if not (0 < tint < 31e-9):
        raise cb.BenchError(f"integration time {tint} s out of the strobe window")
    return vos, tint


def noise_figures(env, run_dir, tint):
    text = cb.run_ngspice(cb.noise_deck(env), run_dir, "trim_range_noise")
    figs = {name: cb.figure(text, name) for name in ("gmid_main", "gmid_null", "gm_ratio", "i_string")}
    trim_p, trim_n = cb.figure(text, "v(xdut.trim_p)"), cb.figure(text, "v(xdut.trim_n)")
    spec = cb.read_columns(Path(run_dir, "noise_in.txt"), 2)
    noise = cm.integrated_noise(spec[:, 0], spec[:, 1], tint)
    vcm_spec = cb.read_columns(Path(run_dir, "noise_vcm.txt"), 2)
    e_vcm = float(vcm_spec[:, 1][abs(vcm_spec[:, 0] - 1e5).argmin()])
    # vcm sits at 2/3 of the string: Thevenin resistance 2/9 of the whole
    r_th = (2 / 9) * float(env["vref"]) / figs["i_string"]
    t_kelvin = float(env["temp"]) + 273.15
    e_expected = math.sqrt(4 * K_BOLTZMANN * t_kelvin * r_th)
    if not e_vcm > 0.5 * e_expected:
        raise cb.BenchError(f"the string is silent in .noise: {e_vcm:.3g} V/rtHz at vcm, "
                            f"{e_expected:.3g} expected from 4kTR")
    return figs, noise, trim_p - trim_n, e_vcm


def settle_figures(env, run_dir):
    cb.run_ngspice(cb.settle_deck(env), run_dir, "trim_range_settle")
    d = cb.read_columns(Path(run_dir, "settle.txt"), 10)
    codes = cb.SETTLE_CODES
    t_changes = [100e-9 + i * cb.SETTLE_SEGMENT for i in range(len(codes) - 1)]
    return cm.code_step_settling(d[:, 0], d[:, 1:8], d[:, 8] - d[:, 9], codes, t_changes,
                                 float(env["vdd"]))


def powerup_figures(env, run_dir):
    cb.run_ngspice(cb.powerup_deck(env), run_dir, "trim_range_powerup")
    d = cb.read_columns(Path(run_dir, "powerup.txt"), 6)
    t, vcm, trim_d = d[:, 0], d[:, 1], d[:, 2] - d[:, 3]
    tau = cm.time_constant(t, vcm, vcm[-1], 10e-3, 0.1e-3)
    vcm_settle = cm.settle_time(t, vcm, vcm[-1], 0.1e-3)
    trim_settle = cm.settle_time(t, trim_d, trim_d[-1], 0.05e-3)
    return tau, vcm_settle, trim_settle


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    vos, tint = search_figures(env, run_dir)
    range_mv, step_max = cm.trim_range_figures(vos)
    figs, noise, delta, e_vcm = noise_figures(env, run_dir, tint)
    settles = settle_figures(env, run_dir)
    tau, vcm_settle, trim_settle = powerup_figures(env, run_dir)
    for code in CODES:
        print(f"vos{code}_mv = {vos[code]:.4f}")
    print(f"range_mv = {range_mv:.3f}")
    print(f"step_max_mv = {step_max:.4f}")
    print(f"step_end_mv = {max(abs(vos[1] - vos[0]), abs(vos[127] - vos[126])):.4f}")
    print(f"tint_ns = {tint * 1e9:.4f}")
    print(f"gmid_main = {figs['gmid_main']:.3f}")
    print(f"gmid_null = {figs['gmid_null']:.3f}")
    print(f"gm_ratio = {figs['gm_ratio']:.4f}")
    print(f"delta_mv = {delta * 1e3:.4f}")
    print(f"string_uw = {figs['i_string'] * float(env['vref']) * 1e6:.3f}")
    print(f"noise_mv = {noise * 1e3:.4f}")
    print(f"string_noise_nv = {e_vcm * 1e9:.2f}")
    for a, b, s in settles:
        print(f"settle_{a}_{b}_ns = {s * 1e9:.1f}")
    print(f"settle_max_ns = {max(s for _, _, s in settles) * 1e9:.1f}")
    print(f"vcm_tau_ns = {tau * 1e9:.1f}")
    print(f"powerup_vcm_settle_ns = {vcm_settle * 1e9:.1f}")
    print(f"powerup_trim_settle_ns = {trim_settle * 1e9:.1f}")
    print(f"powerup_wait_ns = {POWERUP_WAIT_NS:.1f}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
