#!/usr/bin/env python3
"""Bench trim_range (cell lagaz_comp, every corner): trim range, step and
trim-node settling.

One transient (the bench sequencer, compbench_seq.v, strobing every clock,
input through 1 kohm onto 2.2 pF a side), from the operating point at code
64, finds Vos by binary search on the input at codes 64, 65, 63, 127, 126, 0
and 1, 57 strobes in all. Every figure comes from a fine search of 5 strobes
(+-0.96 mV, a 64 uV bracket) that starts where the search before it ended
plus the offset's expected move, so that the two codes of each step are
searched alike: the offset depends on the decisions before it by a few
tenths of a mV (a fine search after a wide one read Vos(64) 0.33 mV off, a
1.008 mV step at tt: doc/notes/trim_step_centre.md). Coarse searches only
place the fine ones: at 64 +-32 mV about 0 (7 strobes, 512 uV), which spans
the raw offset of any mismatch sample met so far (+14.8 mV the largest,
design review G11); at 127 +-32 mV about Vos(63) - 43 mV (7 strobes); at 0
+-64 mV about Vos(126) + 84 mV (8 strobes). After a code change the
sequencer waits 5 cycles before the fine searches at 65 and 63 (one code:
trim_p - trim_n is then within 16 uV at ss_cold, where it takes 212 ns to
a quarter step), and at the ends as before, 8 cycles before the searches
at 127, 126 and 1 and 7 before the one at 0, so that each fine search
there starts 15 or 8 cycles after its code change: at ss_cold the end
codes' offsets move by tenths of a mV with how their searches are entered
(doc/notes/trim_end_step_start.md). The steps are
read at the centre (63-64, the crossbar's swap, and 64-65) and at both ends
(0-1, 126-127), where the nulling pair's drive is largest (design review
T2). A step of the trim outside 0 to 1.6 mV at the centre, or a range side
outside about 11 to 75 mV, puts the flip outside a search: the bench then
fails rather than print.
Vos = -(v(inp) - v(inn) at the flip), so Vos > 0 says 1 at zero input.
Printed:
  vos0_mv, vos1_mv, vos63_mv, vos64_mv, vos65_mv, vos126_mv, vos127_mv
  range_mv     min(Vos(0) - Vos(64), Vos(64) - Vos(127)), signed: a trim
               that runs the wrong way reads negative
  step_max_mv  max |Vos(k+1) - Vos(k)| for k = 0, 63, 64, 126
  step_end_mv  the larger of the two end steps
It also runs, in ngspice processes of their own:
  - code steps with the clock held and az=1, as in the calibration's trial
    cycles (64 -> 32 -> 64 -> 96 -> 64, the largest trial moves; 64 -> 63
    -> 64, one code across the crossbar's swap; 64 -> 65, one code), 1.6 us
    a step: the time from the code's change at the comparator's pins until
    trim_p - trim_n stays within a quarter of one code's step of its end
    value, settle_<from>_<to>_ns, and the worst, settle_max_ns, which the
    trial's strobe 7 cycles (437 ns) after the code change needs (design
    review F1);
  - power-up with the clock stopped (VREF, vcm and top plates from 0 V, az=1,
    code 64, 2 x 2.2 pF on vcm), 4 us: vcm_tau_ns, powerup_vcm_settle_ns (to
    0.1 mV), powerup_trim_settle_ns (trim_p - trim_n to 0.05 mV of its end
    value), against the controller's wait of 48 cycles (powerup_wait_ns,
    3,000 ns).
And the cost of each run: strobes, <run>_timepoints and <run>_cpu_s
(ngspice's own statistics, rusage) for search, settle and powerup.
The first stage's gm/Id, gm ratio, tap spacing and .noise estimate, which
no row reads, come from the model bench's comparator runs
(benches/modelbench.py); doc/notes/trim_range_cost.md.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402

BENCH = "trim_range"
# code, search command (S: from x0; R: from where the last search ended plus
# dx); x is -Vos at the flip, in uV
PLAN = [
    "A 0", "C 1", "W 1",
    "S 164 0 16384 7 1",                     # +-32 mV, 512 uV: where Vos(64) lies
    "R 64 0 512 5 1",                        # +-0.96 mV about it, 64 uV
    "T 65", "W 5", "R 65 700 512 5 1",       # about Vos(64) - 0.7 mV
    "T 63", "W 5", "R 63 -1400 512 5 1",     # about Vos(65) + 1.4 mV
    "T 127", "W 8", "R 227 42700 16384 7 1",  # +-32 mV about Vos(63) - 42.7 mV
    "R 127 0 512 5 1",
    "T 126", "W 8", "R 126 -450 512 5 1",    # about Vos(127) + 0.45 mV
    "T 0", "W 7", "R 200 -84000 32768 8 1",  # +-64 mV about Vos(126) + 84 mV
    "R 0 0 512 5 1",
    "T 1", "W 8", "R 1 450 512 5 1",         # about Vos(0) - 0.45 mV
]
CODES = (0, 1, 63, 64, 65, 126, 127)
# Simulator settings of each run beyond signoff's [spice] options (a
# `.options` line) and its largest step, each kept because it gave the same
# decisions and figures as the reference (gear, reltol 1e-4, truncation
# tolerance 1, 2 ns; the settling runs 5 ns) at tt and ss_cold:
# doc/notes/trim_range_cost.md. KLU's operating point needs gmin stepping
# (ngspice warns of a singular matrix first). Not kept: truncation tolerance
# 7 (other decisions), a 10 ns step in the code-step run (settling times
# 1.5 to 3 ns shorter), and in the search, although its decisions were the
# reference's: with a 10 ns step the sequencer's Icarus can be asked to go
# back in time at a clock edge (doc/notes/comp_cosim_time_reversal.md).
SEARCH_OPTIONS, SEARCH_MAX_STEP = "klu", 2e-9
SETTLE_OPTIONS = "klu"
SETTLE_SEGMENT = 1.6e-6     # the slowest step's tail (64 -> 32, ss_cold) moves its end value 1.2 ns
POWERUP_OPTIONS = "klu"
POWERUP_STOP = 4e-6         # vcm settles to 0.1 mV at 3.3 us at ss_cold
POWERUP_WAIT_NS = 48 * 62.5


def with_options(text, options):
    """A deck with a `.options` line before its control section."""
    if not options:
        return text
    if "\n.control\n" not in text:
        raise cb.BenchError("deck without a control section")
    return text.replace("\n.control\n", f"\n.options {options}\n.control\n", 1)


def search_figures(env, run_dir):
    cb.compile_sequencer(run_dir)
    cb.write_plan(run_dir, PLAN)
    text = cb.run_ngspice(cb.deck(env, cb.stop_time(PLAN), title="trim_range search",
                                  options=SEARCH_OPTIONS, max_step=SEARCH_MAX_STEP),
                          run_dir, "trim_range")
    decisions, _, ended = cb.parse_sequencer(text)
    if not ended:
        raise cb.BenchError("the sequencer did not reach the end of its plan")
    vos = {}
    for code in CODES:
        if code not in decisions:
            raise cb.BenchError(f"no decisions at code {code}")
        vos[code], _ = cm.offset_mv(decisions[code])
    strobes = sum(len(d) for d in decisions.values())
    return vos, strobes, cb.statistics(text)


def settle_figures(env, run_dir):
    text = cb.run_ngspice(with_options(cb.settle_deck(env, segment=SETTLE_SEGMENT), SETTLE_OPTIONS),
                          run_dir, "trim_range_settle")
    d = cb.read_columns(Path(run_dir, "settle.txt"), 10)
    codes = cb.SETTLE_CODES
    t_changes = [100e-9 + i * SETTLE_SEGMENT for i in range(len(codes) - 1)]
    return cm.code_step_settling(d[:, 0], d[:, 1:8], d[:, 8] - d[:, 9], codes, t_changes,
                                 float(env["vdd"])), cb.statistics(text)


def powerup_figures(env, run_dir):
    text = cb.run_ngspice(with_options(cb.powerup_deck(env, stop=POWERUP_STOP), POWERUP_OPTIONS),
                          run_dir, "trim_range_powerup")
    d = cb.read_columns(Path(run_dir, "powerup.txt"), 6)
    t, vcm, trim_d = d[:, 0], d[:, 1], d[:, 2] - d[:, 3]
    tau = cm.time_constant(t, vcm, vcm[-1], 10e-3, 0.1e-3)
    vcm_settle = cm.settle_time(t, vcm, vcm[-1], 0.1e-3)
    trim_settle = cm.settle_time(t, trim_d, trim_d[-1], 0.05e-3)
    return (tau, vcm_settle, trim_settle), cb.statistics(text)


def main():
    env = cb.environment(BENCH)
    run_dir = env["dir"]
    vos, strobes, search_stats = search_figures(env, run_dir)
    range_mv, step_max = cm.trim_range_figures(vos)
    settles, settle_stats = settle_figures(env, run_dir)
    (tau, vcm_settle, trim_settle), powerup_stats = powerup_figures(env, run_dir)
    for code in CODES:
        print(f"vos{code}_mv = {vos[code]:.4f}")
    print(f"range_mv = {range_mv:.3f}")
    print(f"step_max_mv = {step_max:.4f}")
    print(f"step_end_mv = {max(abs(vos[1] - vos[0]), abs(vos[127] - vos[126])):.4f}")
    for a, b, s in settles:
        print(f"settle_{a}_{b}_ns = {s * 1e9:.1f}")
    print(f"settle_max_ns = {max(s for _, _, s in settles) * 1e9:.1f}")
    print(f"vcm_tau_ns = {tau * 1e9:.1f}")
    print(f"powerup_vcm_settle_ns = {vcm_settle * 1e9:.1f}")
    print(f"powerup_trim_settle_ns = {trim_settle * 1e9:.1f}")
    print(f"powerup_wait_ns = {POWERUP_WAIT_NS:.1f}")
    print(f"strobes = {strobes}")
    for name, stats in (("search", search_stats), ("settle", settle_stats), ("powerup", powerup_stats)):
        print(f"{name}_timepoints = {stats['timepoints']:.0f}")
        print(f"{name}_cpu_s = {stats['analysis_s']:.1f}")


if __name__ == "__main__":
    cb.main_guard(BENCH, main)
