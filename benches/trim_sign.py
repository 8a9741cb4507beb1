#!/usr/bin/env python3
"""Bench trim_sign (cell lagaz_comp, every corner; row trim_sign): the sign
and size of the trim in 21 strobes, the short bench of the planted fault
trim_gates_swapped (a fault reruns its row at every corner).

One transient (the bench sequencer, compbench_seq.v, strobing every clock,
input through 1 kohm onto 2.2 pF a side), from the operating point at code
64 with az=1, finds Vos by one binary search on the input at each code,
each to a 1 mV bracket (the row's limit is 25 mV):
  code 64   6 strobes, +-32 mV about 0 (any sample's raw offset);
  code 0    7 strobes, +-64 mV about where the search at 64 ended, so a
            trim of either sign is found; 4 idle cycles first, for the trim
            nodes to settle from the code change (64 codes);
  code 127  8 strobes, +-128 mV about 0; 6 idle cycles first (127 codes).
Vos = -(v(inp) - v(inn) at the flip), so Vos > 0 says 1 at zero input.
Printed:
  vos0_mv, vos64_mv, vos127_mv   each within half its bracket (res_mv)
  range_mv     min(Vos(0) - Vos(64), Vos(64) - Vos(127)), signed: a trim
               that runs the wrong way reads negative; within about 1 mV
  res_mv       half the widest bracket
  strobes, timepoints, cpu_s     the transient's strobes, and ngspice's
                                 time points and analysis time (rusage)
trim_range measures the same offsets to 64 uV with the steps beside them.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402

BENCH = "trim_sign"
# code, search command (S: from x0; R: from where the last search ended)
PLAN = [
    "A 0", "C 1", "W 1",
    "S 164 0 16384 6 1",                 # +-32 mV, 1 mV: Vos(64)
    "T 0", "W 4", "R 200 0 32768 7 1",   # +-64 mV about Vos(64), 1 mV: Vos(0)
    "T 127", "W 6", "S 227 0 65536 8 1",  # +-128 mV, 1 mV: Vos(127)
]
SEARCHES = {64: 164, 0: 200, 127: 227}
# Beyond signoff's [spice] options: KLU, with the reference's 2 ns largest step, gave the
# same decisions as the reference at tt and ss_cold (doc/notes/trim_range_cost.md; a 10 ns
# step can send the sequencer back in time, doc/notes/comp_cosim_time_reversal.md).
OPTIONS, MAX_STEP = "klu", 2e-9


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    cb.compile_sequencer(run_dir)
    cb.write_plan(run_dir, PLAN)
    text = cb.run_ngspice(cb.deck(env, cb.stop_time(PLAN), title="trim_sign", options=OPTIONS,
                                  max_step=MAX_STEP), run_dir, BENCH)
    decisions, _, ended = cb.parse_sequencer(text)
    if not ended:
        raise cb.BenchError("the sequencer did not reach the end of its plan")
    vos, res = {}, []
    for code, ident in SEARCHES.items():
        if ident not in decisions:
            raise cb.BenchError(f"no decisions at code {code}")
        vos[code], half = cm.offset_mv(decisions[ident])
        res.append(half)
    range_mv = cm.signed_range(vos)
    stats = cb.statistics(text)
    for code in (0, 64, 127):
        print(f"vos{code}_mv = {vos[code]:.3f}")
    print(f"range_mv = {range_mv:.3f}")
    print(f"res_mv = {max(res):.3f}")
    print(f"strobes = {sum(len(d) for d in decisions.values())}")
    print(f"timepoints = {stats['timepoints']:.0f}")
    print(f"cpu_s = {stats['analysis_s']:.1f}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
