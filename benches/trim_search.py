#!/usr/bin/env python3
"""Bench trim_search (cell lagaz_comp; row residual_offset, 10 mismatch
samples at each corner): the power-up calibration as lagaz_sar runs it, then
the offset left, in one transient (bench sequencer compbench_seq.v).

Sequence, from the operating point at code 64 with az=1 (the state that the
controller's WAIT of 48 cycles reaches from 0 V; that settling is shown by
trim_range's power-up run at each corner: vcm_settle_ns, trim_settle_ns):
  1. raw offset at code 64: binary search on the input, strobe every clock,
     +-65 mV, 1 mV resolution (az=0, input through 1 kohm): a figure for the
     datasheet's histogram, which needs no finer bracket;
  2. calibration as the controller: 8 cycles with az=1 and code 64, then 7
     trials of 8 cycles MSB first (trial bit set, az=1 for 7 cycles, az=0
     from the rising edge before the strobe, one strobe in the low half of
     the 8th cycle, the bit kept when cmp=1); the top plates float on vcm;
  3. conversion frames with the code held (cycle 0 az=1; cycles 1-5 the
     input through 1 kohm; the first strobe in cycle 6, as b9): a binary
     search on the input on the first strobe of seven frames, +-8 mV, 128 uV
     resolution (the first six frames end after their first strobe: it
     follows six cycles without strobes whatever came before); in the
     seventh, whole frame the nine strobes of cycles 7-15 (b8..b0, one a
     clock, the trim nodes kicked by each) carry a second binary search, one
     step a strobe, +-8 mV, 32 uV resolution (design review R2: the worse
     of the first and the later strobes).
Vos = -(v(inp) - v(inn) at the flip); Vos > 0 says 1 at zero input.
Printed: residual_mv (the larger magnitude of the two), residual_first_mv,
residual_last_mv (signed; the later strobes), residual_res_mv (half the final bracket),
raw_offset_mv (signed), code.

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
RAW, FIRST, LAST = 100, 1, 2
PLAN = [
    "W 2", "A 0", "C 1",
    f"S {RAW} 0 32768 7 1",
    "K 8",
    f"Q {FIRST} 0 4096 {LAST} 0 4096 7",
]


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    netlist = None
    extra = os.environ.get("LAGAZ_TRIM_VOS_MV")
    if extra:
        netlist = cb.netlist_with_offset(env["netlist"], float(extra), run_dir)
    _, decisions, codes = cb.run_plan(env, run_dir, BENCH, PLAN, netlist=netlist)
    if len(codes) != 1:
        raise cb.BenchError(f"expected one calibration code, got {codes}")
    for ident in (RAW, FIRST, LAST):
        if ident not in decisions:
            raise cb.BenchError(f"no decisions for search {ident}")
    raw, _ = cm.offset_mv(decisions[RAW])
    first, res_f = cm.offset_mv(decisions[FIRST])
    last, res_l = cm.offset_mv(decisions[LAST])
    print(f"residual_mv = {cm.worse_magnitude(first, last):.4f}")
    print(f"residual_first_mv = {first:.4f}")
    print(f"residual_last_mv = {last:.4f}")
    print(f"residual_res_mv = {max(res_f, res_l):.4f}")
    print(f"raw_offset_mv = {raw:.3f}")
    print(f"code = {codes[0]}")
    if extra:
        print(f"extra_offset_mv = {float(extra):.3f}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
