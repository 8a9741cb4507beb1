#!/usr/bin/env python3
"""Bench raw_offset (cell lagaz_comp; outside CI, `make offsets`): the
comparator's offset before trim, for the datasheet's histogram. No row reads
it, so it is no part of trim_search (architecture, Verification cost).

One transient from the operating point at code 64 with az=1: in the first
cycle az=0 and the input on through 1 kohm, then a binary search on the
input, a strobe every clock, 7 strobes over +-64.5 mV with 1 mV brackets (a
histogram's bin needs no finer). Vos = -(v(inp) - v(inn) at the flip).
Printed: raw_offset_mv, raw_res_mv (half the final bracket), strobes,
timepoints.

    python3 benches/raw_offset.py             # the bench, under signoff sim
    python3 benches/raw_offset.py --run -j 2  # signoff sim of the 40 samples, then --report
    python3 benches/raw_offset.py --report    # doc/offsets.md from build/offsets
"""

import argparse
import json
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import compbench as cb  # noqa: E402
import compmeasure as cm  # noqa: E402

BENCH = "raw_offset"
RAW = 100
PLAN = ["A 0", "C 1", f"S {RAW} 0 32768 7 1"]     # +-64.5 mV, steps 32768 .. 512 uV
CONFIG = "benches/raw_offset.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SAMPLES = 10
OUT = Path("build/offsets")
DOC = Path("doc/offsets.md")


def bench():
    env = cb.environment(BENCH)
    text, decisions, _ = cb.run_plan(env, env["dir"], BENCH, PLAN)
    if len(decisions.get(RAW, [])) != 7:
        raise cb.BenchError(f"raw search: {len(decisions.get(RAW, []))} decisions, not 7")
    raw, res = cm.offset_mv(decisions[RAW])
    print(f"raw_offset_mv = {raw:.3f}")
    print(f"raw_res_mv = {res:.3f}")
    print(f"strobes = {len(decisions[RAW])}")
    print(f"timepoints = {cb.statistics(text)['timepoints']:.0f}")


def git(*args):
    return subprocess.run(["git", *args], cwd=cb.ROOT, capture_output=True, text=True).stdout.strip()


def run(jobs):
    """signoff sim of the 40 samples into build/offsets, with a record of
    the command, its commit and its start and end beside it."""
    words = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
             "-j", str(jobs), "--out", str(OUT)]
    record = {"command": " ".join(words), "commit": git("rev-parse", "--short", "HEAD"),
              "uncommitted": git("status", "--porcelain", "--", "benches", "xschem", "signoff", "layout").splitlines(),
              "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    code = subprocess.run(words, cwd=cb.ROOT).returncode
    record |= {"ended": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "exit": code}
    (cb.ROOT / "build" / "offsets.run.json").write_text(json.dumps(record, indent=1) + "\n")
    return code


def read_sample(corner, sample):
    """(raw offset in mV, None) or (None, why it is missing)."""
    log = cb.ROOT / OUT / "spec" / BENCH / f"{corner}_sample_{sample}" / "command.log"
    if not log.exists():
        return None, "no log"
    values = re.findall(r"^raw_offset_mv = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M)
    if not values:
        return None, "no raw_offset_mv"
    return float(values[-1]), None


def report():
    """doc/offsets.md from the run; exits non-zero when a sample is missing."""
    path = cb.ROOT / "build" / "offsets.run.json"
    if not path.exists():
        sys.exit("raw_offset: no run recorded (build/offsets.run.json): make offsets")
    record = json.loads(path.read_text())
    lines = ["# Comparator offset before trim", "",
             "Raw input-referred offset of `lagaz_comp` (extracted core) at trim code 64, "
             "fixed-seed mismatch samples 1 to 10 at each corner, from the operating point "
             "(benches/raw_offset.py: 7 strobes, 1 mV brackets, so each value is the middle "
             "of a 1.024 mV bracket). No row reads it; it is the datasheet's histogram.", "",
             f"Run: `{record['command']}` (through `make offsets`), commit {record['commit']}"
             + (f" with uncommitted {', '.join(record['uncommitted'])}" if record["uncommitted"] else "")
             + f", {record['started']} to {record['ended']}, exit {record['exit']}.", "",
             "| corner | " + " | ".join(str(s) for s in range(1, SAMPLES + 1)) + " | mean | sigma | min | max |",
             "|---" * (SAMPLES + 5) + "|"]
    failed = []
    for corner in CORNERS:
        row = [read_sample(corner, s) for s in range(1, SAMPLES + 1)]
        values = [v for v, _ in row if v is not None]
        failed += [f"{corner} sample {s}: {why}" for s, (_, why) in enumerate(row, 1) if why]
        cells = [f"{v:+.3f}" if v is not None else f"failed ({why})" for v, why in row]
        if len(values) >= 2:
            cells += [f"{statistics.mean(values):+.3f}", f"{statistics.stdev(values):.3f}",
                      f"{min(values):+.3f}", f"{max(values):+.3f}"]
        else:
            cells += ["none"] * 4
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "Values in mV; Vos > 0 means the comparator says 1 at zero input."]
    (cb.ROOT / DOC).write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC}")
    if failed or record["exit"] != 0:
        sys.exit("raw_offset: " + ("; ".join(failed) or f"signoff sim exited {record['exit']}"))


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", action="store_true", help="signoff sim of the 40 samples, then the table")
    parser.add_argument("--report", action="store_true", help="the table from the last run")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    if args.run:
        run(args.j)
        report()
    elif args.report:
        report()
    else:
        cb.main_guard(BENCH, bench)


if __name__ == "__main__":
    main()
