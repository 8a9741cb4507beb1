#!/usr/bin/env python3
"""Bench trim_search (cell lagaz_comp; row residual_offset, 10 mismatch
samples at each corner): the power-up calibration as lagaz_sar runs it, then
the offset left, in one transient (bench sequencer compbench_seq.v).

Sequence (PLAN), from the operating point at code 64 with az=1 (the state
that the controller's wait of 48 cycles and trial 0's 7 az cycles reach;
that settling is shown by trim_range's power-up run at each corner):
  1. calibration as the controller: 7 trials MSB first (trial bit set, az=1
     for 7 cycles, az=0 from the rising edge before the strobe, one strobe in
     the low half of the 8th cycle, the bit kept when cmp=1), trial 0 at once
     (its az cycles change nothing after that operating point); the top
     plates float on vcm;
  2. conversion frames with the code held (cycle 0 az=1; cycles 1-5 the
     input through 1 kohm; the first strobe in cycle 6, as b9), the residual
     searches of RESIDUAL.
The calibration leaves the residual within one trim step (at most 1 mV) of
zero on the positive side: it kept the code at which a trial said 1 and the
next code said 0. So the first strobe's search spans Vos from -0.34 to
+1.34 mV in 4 frames (120 uV brackets: about 0.06 mV against the 1.5 mV
limit, with a margin of 0.34 mV for the offset's history between the trials
and the frames, design review F8); the nine strobes of cycles 7-15 of the
last frame (b8..b0, one a clock, the trim nodes kicked by each) carry a
second search, one step a strobe, from -3.58 to +4.58 mV (16 uV brackets).
A flip outside either span fails the bench (flip_bracket), never passes.
Vos = -(v(inp) - v(inn) at the flip); Vos > 0 says 1 at zero input.
Printed: residual_mv (the larger magnitude of the two), residual_first_mv,
residual_last_mv (signed), residual_res_mv (half the larger final bracket),
code, strobes (simulated strobes), timepoints (ngspice's).
The raw offsets before trim are benches/raw_offset.py's (`make offsets`).

Test hook (not used by signoff): LAGAZ_TRIM_VOS_MV=x adds x mV in series
with the gate of the main device on inp, to check the search on a large
offset of either sign.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402

BENCH = "trim_search"
FIRST, LAST = 1, 2
# Sequencer commands (compbench_seq.v), in uV of v(inp) - v(inn):
#   first strobe: x0 = -500 (Vos 0.5 mV, the bracket's middle), steps 480, 240,
#   120 over 4 frames: flips from -1340 to +340 uV found to 120 uV;
#   train: x0 = -500, steps 2048 .. 16 over its 9 strobes: -4580 to +3580 uV, 16 uV.
RESIDUAL = f"Q {FIRST} -500 480 {LAST} -500 2048 4"
PLAN = [
    "J",            # calibration from the operating point at code 64: 1 + 6 x 8 cycles, 7 strobes
    RESIDUAL,       # 3 frames of 7 cycles and one of 16: 4 + 9 strobes
]
# Simulator settings of this deck, kept because they gave the reference's decisions,
# codes and figures on samples 1 and 2 at tt and ss_cold (doc/notes/comp_search_cost.md):
# KLU. The largest step stays 2 ns (with 10 ns the sequencer's Icarus saw time reversals
# at clock edges, doc/notes/comp_cosim_time_reversal.md), and the truncation tolerance
# XSPICE's 1 (xtrtol 3 or 7 moved a decision of the train).
OPTIONS, MAX_STEP = "klu", 2e-9


def residuals(decisions, frames, train=9):
    """(first, last, half bracket) in mV from the decisions of RESIDUAL's two
    searches; raises when a search is missing or has another strobe count."""
    for ident, count in ((FIRST, frames), (LAST, train)):
        got = len(decisions.get(ident, []))
        if got != count:
            raise cb.BenchError(f"search {ident}: {got} decisions, not {count}")
    first, res_f = cm.offset_mv(decisions[FIRST])
    last, res_l = cm.offset_mv(decisions[LAST])
    return first, last, max(res_f, res_l)


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    netlist = None
    extra = os.environ.get("LAGAZ_TRIM_VOS_MV")
    if extra:
        netlist = cb.netlist_with_offset(env["netlist"], float(extra), run_dir)
    text, decisions, codes = cb.run_plan(env, run_dir, BENCH, PLAN, netlist=netlist,
                                         options=OPTIONS, max_step=MAX_STEP)
    if len(codes) != 1:
        raise cb.BenchError(f"expected one calibration code, got {codes}")
    first, last, res = residuals(decisions, int(RESIDUAL.split()[-1]))
    stats = cb.statistics(text)
    print(f"residual_mv = {cm.worse_magnitude(first, last):.4f}")
    print(f"residual_first_mv = {first:.4f}")
    print(f"residual_last_mv = {last:.4f}")
    print(f"residual_res_mv = {res:.4f}")
    print(f"code = {codes[0]}")
    print(f"strobes = {7 + sum(len(d) for d in decisions.values())}")
    print(f"timepoints = {stats['timepoints']:.0f}")
    if extra:
        print(f"extra_offset_mv = {float(extra):.3f}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
