#!/usr/bin/env python3
"""Bench trim_drift (cell lagaz_comp; stretch row residual_hot, 10 mismatch
samples at tt): the power-up calibration at 27 C, then the offset at 125 C
with the code held.

Two ngspice processes on the same deck and seed (the bench sequencer runs
once a process): the first at 27 C runs the calibration as trim_search does
(8 cycles with az=1 and code 64 from the operating point, then the 7 trials
of lagaz_sar); the second, at 125 C, holds that code and runs the conversion
frames of trim_search (a binary search on the first strobe of seven frames,
+-8 mV, 128 uV resolution, and one on the nine later strobes of the last
frame, +-8 mV, 32 uV resolution). Both print the drawn threshold shifts of the main
and nulling devices, which must agree (the same mismatch sample).
Vos = -(v(inp) - v(inn) at the flip). Printed: residual_hot_mv (the larger
magnitude), residual_hot_first_mv, residual_hot_last_mv (signed), code.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402

BENCH = "trim_drift"
FIRST, LAST = 1, 2
T_CAL, T_HOT = 27.0, 125.0


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    cold_env = dict(env, temp=str(T_CAL))
    text, _, codes = cb.run_plan(cold_env, run_dir, "trim_drift_cal", ["W 2", "K 8"],
                                 control_pre=f"option temp={T_CAL}",
                                 control_extra=cb.mismatch_print(env["netlist"]))
    if len(codes) != 1:
        raise cb.BenchError(f"expected one calibration code, got {codes}")
    code = codes[0]
    plan = [f"T {code}", "W 4", f"Q {FIRST} 0 4096 {LAST} 0 4096 7"]
    hot_env = dict(env, temp=str(T_HOT))
    text_hot, decisions, _ = cb.run_plan(hot_env, run_dir, "trim_drift_hot", plan,
                                         control_pre=f"option temp={T_HOT}",
                                         control_extra=cb.mismatch_print(env["netlist"]))
    for label, out, temp in (("calibration", text, T_CAL), ("hot", text_hot, T_HOT)):
        if f"TEMP = {temp:.6f}" not in out:
            raise cb.BenchError(f"the {label} run did not run at {temp} C")
    if cb.mismatch_tags(text) != cb.mismatch_tags(text_hot):
        raise cb.BenchError("the two runs drew different mismatch samples")
    for ident in (FIRST, LAST):
        if ident not in decisions:
            raise cb.BenchError(f"no decisions for search {ident}")
    first, _ = cm.offset_mv(decisions[FIRST])
    last, _ = cm.offset_mv(decisions[LAST])
    print(f"residual_hot_mv = {cm.worse_magnitude(first, last):.4f}")
    print(f"residual_hot_first_mv = {first:.4f}")
    print(f"residual_hot_last_mv = {last:.4f}")
    print(f"code = {code}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
