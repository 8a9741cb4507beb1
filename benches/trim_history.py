#!/usr/bin/env python3
"""Bench trim_history (cell lagaz_comp; mismatch samples at tt, outside CI,
`make history`): how much the comparator's residual offset at the first
strobe of conversion frames depends on what the comparator did before the
frames (design review F8).

Four ngspice processes on the same deck and seed (one mismatch sample; the
drawn threshold shifts of the main and nulling devices, printed by each,
must agree), each ending in the same conversion frames (FRAMES, command Q
of the bench sequencer: a binary search on the first strobe of seven frames,
+-8 mV, 128 uV resolution, and one on the nine later strobes of the last
frame, +-8 mV, 32 uV resolution: wider than trim_search's bracketed
searches, since a history may move the offset further), after one of these
histories:
  b  trim_search's calibration, imported from it (from the operating point
     at code 64), then the frames; its code is the calibrated code of the
     sample;
  a  the operating point at the calibrated code (the sequencer starts there
     and never sets the code), the frames at once;
  p  as a, then a train of strobes, one a clock, with the input held at
     +TRAIN_MV through 1 kohm, then the frames;
  n  the same with the input at -TRAIN_MV.
Vos = -(v(inp) - v(inn) at the flip); Vos > 0 says 1 at zero input.
Printed (mV, signed, but code): first_<h>_mv and last_<h>_mv for each
history h, spread_mv (the largest minus the smallest of the four first-strobe
residuals), spread_last_mv (the same for the later strobes), res_mv (half
the first-strobe search's final bracket), code.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402
import trim_search as ts  # noqa: E402

BENCH = "trim_history"
TRAIN_MV = 400.0          # within the sequencer's +-524 mV; a b9 strobe sees up to 900 mV
TRAIN_STROBES = 32        # one a clock, as b8..b0 strobe (2 us)
TRAIN = 11                # the train's search id (its decisions are only checked)
FIRST, LAST = ts.FIRST, ts.LAST
FRAMES = f"Q {FIRST} 0 4096 {LAST} 0 4096 7"
CALIBRATION = [line for line in ts.PLAN if line.split()[0] in ("J", "K")]
HISTORIES = ("b", "a", "p", "n")


def run_fixed(env, run_dir, name, plan, code):
    """One transient of the bench deck from the operating point at code, the
    sequencer running plan (which must not set the code)."""
    if any(line.split()[0] in ("T", "K", "J") for line in plan):
        raise cb.BenchError(f"{name}: a plan with the code held sets no code")
    out, decisions, _ = cb.run_plan(env, run_dir, name, plan, code=code,
                                    control_extra=cb.mismatch_print(env["netlist"]))
    return out, decisions


def train(sign):
    x = int(round(sign * TRAIN_MV * 1e3))
    return ["A 0", "C 1", f"S {TRAIN} {x} 0 {TRAIN_STROBES} 1"]


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    text_b, dec_b, codes = cb.run_plan(env, run_dir, "history_b", CALIBRATION + [FRAMES],
                                        control_extra=cb.mismatch_print(env["netlist"]))
    if len(codes) != 1:
        raise cb.BenchError(f"expected one calibration code, got {codes}")
    code = codes[0]
    runs = {"b": (text_b, dec_b)}
    runs["a"] = run_fixed(env, run_dir, "history_a", [FRAMES], code)
    runs["p"] = run_fixed(env, run_dir, "history_p", train(+1) + [FRAMES], code)
    runs["n"] = run_fixed(env, run_dir, "history_n", train(-1) + [FRAMES], code)
    tags = cb.mismatch_tags(text_b)
    for h in HISTORIES:
        if cb.mismatch_tags(runs[h][0]) != tags:
            raise cb.BenchError(f"history {h} drew another mismatch sample than history b")
    for h, sign in (("p", 1), ("n", -1)):
        train_decisions = [c for _, c in runs[h][1].get(TRAIN, [])]
        if len(train_decisions) != TRAIN_STROBES or set(train_decisions) != {1 if sign > 0 else 0}:
            raise cb.BenchError(f"history {h}: the train's decisions are {train_decisions}")
    first, last, res = {}, {}, []
    for h in HISTORIES:
        decisions = runs[h][1]
        for ident in (FIRST, LAST):
            if ident not in decisions:
                raise cb.BenchError(f"history {h}: no decisions for search {ident}")
        first[h], r = cm.offset_mv(decisions[FIRST])
        last[h], _ = cm.offset_mv(decisions[LAST])
        res.append(r)
    for h in HISTORIES:
        print(f"first_{h}_mv = {first[h]:.4f}")
        print(f"last_{h}_mv = {last[h]:.4f}")
    print(f"spread_mv = {max(first.values()) - min(first.values()):.4f}")
    print(f"spread_last_mv = {max(last.values()) - min(last.values()):.4f}")
    print(f"res_mv = {max(res):.4f}")
    print(f"code = {code}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
