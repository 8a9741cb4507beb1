#!/usr/bin/env python3
"""Bench trim_drift (cell lagaz_comp; stretch row residual_hot, 10 mismatch
samples at tt): the power-up calibration at 27 C, then the offset at 125 C
with the code held.

Two ngspice processes on the same deck and seed (the bench sequencer runs
once a process): the first at 27 C runs trim_search's calibration (from the
operating point at code 64, 7 trials, 49 cycles); the second, at 125 C,
starts from the operating point at that code with az=1 (the state of a
frame's cycle 0) and runs trim_search's residual searches (its RESIDUAL,
command F: the first frame starts tracking at once) over spans that hold the
drift: the first strobe of 5 frames from -3.6 to +3.6 mV (240 uV brackets,
0.12 mV against the 3 mV limit, as 0.06 mV against residual_offset's 1.5),
the nine later strobes of the last frame from -4.08 to +4.08 mV (16 uV).
The 27 C bracket of trim_search does not hold here: the drift moves the
offset by up to about 1.4 mV. A flip outside a span fails the bench (its
magnitude is then over the limit anyway). Both runs print the drawn
threshold shifts of the main and nulling devices, which must agree (the
same mismatch sample).
Vos = -(v(inp) - v(inn) at the flip). Printed: residual_hot_mv (the larger
magnitude), residual_hot_first_mv, residual_hot_last_mv (signed),
residual_hot_res_mv (half the larger final bracket), code, strobes and
timepoints (both runs).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402
import trim_search as ts  # noqa: E402

BENCH = "trim_drift"
FIRST, LAST = ts.FIRST, ts.LAST
T_CAL, T_HOT = 27.0, 125.0
FRAMES = 5
HOT = f"F {FIRST} 0 1920 {LAST} 0 2048 {FRAMES}"     # first strobe: steps 1920 .. 240 uV; train: 2048 .. 16 uV
# Simulator settings of both runs, measured on this bench's own decks (samples 1 and 2 at
# tt, its corner): the same as trim_search's (doc/notes/comp_search_cost.md).
OPTIONS, MAX_STEP = "klu", 2e-9


def run(env, label, temp, plan, code):
    """One of the two runs at temp, from the operating point at code."""
    out = cb.run_plan(dict(env, temp=str(temp)), env["dir"], f"trim_drift_{label}", plan,
                      control_pre=f"option temp={temp}", control_extra=cb.mismatch_print(env["netlist"]),
                      code=code, options=OPTIONS, max_step=MAX_STEP)
    if f"TEMP = {temp:.6f}" not in out[0]:
        raise cb.BenchError(f"the {label} run did not run at {temp} C")
    return out


def main():
    env = cb.environment(BENCH)
    runs = {"cal": run(env, "cal", T_CAL, ["J"], 64)}
    codes = runs["cal"][2]
    if len(codes) != 1:
        raise cb.BenchError(f"expected one calibration code, got {codes}")
    code = codes[0]
    runs["hot"] = run(env, "hot", T_HOT, [HOT], code)
    if cb.mismatch_tags(runs["cal"][0]) != cb.mismatch_tags(runs["hot"][0]):
        raise cb.BenchError("the two runs drew different mismatch samples")
    first, last, res = ts.residuals(runs["hot"][1], FRAMES)
    points = sum(cb.statistics(runs[label][0])["timepoints"] for label in runs)
    print(f"residual_hot_mv = {cm.worse_magnitude(first, last):.4f}")
    print(f"residual_hot_first_mv = {first:.4f}")
    print(f"residual_hot_last_mv = {last:.4f}")
    print(f"residual_hot_res_mv = {res:.4f}")
    print(f"code = {code}")
    print(f"strobes = {7 + FRAMES + 9}")
    print(f"timepoints = {points:.0f}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
