#!/usr/bin/env python3
"""Bench trim_history (cell lagaz_comp; mismatch samples at tt, outside CI,
`make history`): how much the comparator's residual offset at the first
strobe of conversion frames depends on what the comparator did before the
frames (design review F8).

Four ngspice processes on the same deck and seed (one mismatch sample; the
drawn threshold shifts of the main and nulling devices, printed by each,
must agree), each ending in the conversion frames of trim_search (command Q
of the bench sequencer: a binary search on the first strobe of seven frames,
+-8 mV, 128 uV resolution, and one on the nine later strobes of the last
frame, +-8 mV, 32 uV resolution), after one of these histories:
  b  trim_search's own sequence, imported from it: from the operating point
     at code 64, the raw-offset search, the calibration as lagaz_sar runs it,
     then the frames; its code is the calibrated code of the sample;
  a  the calibrated code from the operating point on (t held at that code
     for the whole run, the sequencer's t ignored), the frames at once;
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
FRAMES = next(line for line in ts.PLAN if line.startswith("Q "))
HISTORIES = ("b", "a", "p", "n")


def fixed_code_deck(text, code, run_dir):
    """The bench deck with t[6:0] held at code from the operating point on:
    each bit's hold gate is tied to a constant in place of the 1 ns hold."""
    Path(run_dir, "const.txt").write_text("0.0 1s 0s\n1.0e-09 1s 0s\n")
    for k in range(7):
        start = "hold1" if k == 6 else "hold0"
        gate = "hor" if k == 6 else "hand"
        old = f"Ah_td{k} [tq{k} {start}] td{k} {gate}"
        new = f"Ah_td{k} [tq{k} one_d] td{k} hor" if (code >> k) & 1 else f"Ah_td{k} [tq{k} zero_d] td{k} hand"
        if text.count(old) != 1:
            raise cb.BenchError(f"the bench deck has no single hold gate {old!r}")
        text = text.replace(old, new)
    const = 'Aconst [one_d zero_d] constsrc\n.model constsrc d_source input_file="const.txt"\n'
    return text.replace("Ahold [hold1 hold0] holdsrc\n", "Ahold [hold1 hold0] holdsrc\n" + const, 1)


def run_fixed(env, run_dir, name, plan, code):
    """One transient of the bench deck with the code held and the sequencer
    running plan (which must not set T)."""
    if any(line.split()[0] in ("T", "K") for line in plan):
        raise cb.BenchError(f"{name}: a plan with the code held sets no code")
    cb.compile_sequencer(run_dir)
    cb.write_plan(run_dir, plan)
    text = cb.deck(env, cb.stop_time(plan), control_extra=cb.mismatch_print(env["netlist"]), title=name)
    text = fixed_code_deck(text, code, run_dir)
    out = cb.run_ngspice(text, run_dir, name)
    decisions, codes, ended = cb.parse_sequencer(out)
    if not ended:
        raise cb.BenchError(f"{name}: the sequencer did not reach the end of its plan")
    return out, decisions


def train(sign):
    x = int(round(sign * TRAIN_MV * 1e3))
    return ["A 0", "C 1", f"S {TRAIN} {x} 0 {TRAIN_STROBES} 1"]


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    text_b, dec_b, codes = cb.run_plan(env, run_dir, "history_b", ts.PLAN, control_extra=cb.mismatch_print(env["netlist"]))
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
