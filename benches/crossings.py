#!/usr/bin/env python3
"""Crossings of Lagaz: the corners outside the locked four (architecture,
section "Corners (locked)"), run once outside CI by `make crossings`.

Runs, each a `signoff sim` of benches/crossings.toml (the project's
configuration with the crossings' corners added) into a folder of its own
under build/crossings/:
  comp_tdec, blocks comp_tdec, and boot_stress and cdac_step (each block's
                    shortest bench) at the seven crossings of supply,
                    temperature, skew and passives;
  trim_search       ten fixed-seed mismatch samples (residual_offset's) at
                    ss_cold with the input common mode at 0.57 V and 0.63 V;
  trim_range_cm057, trim_range_cm063
                    the same samples, and the nominal circuit, at each of
                    those two;
  trim_range_wide   mismatch samples 7 (raw offset +14.8 mV on the
                    schematic, where trim_range's centre search once spanned
                    only +-7.7 mV: design review G11) and 8 at those two,
                    through the bench trim_range_s7 of benches/crossings.toml:
                    a run of two samples whose headers draw samples 7 and 8
                    (--skip-samples 6; signoff runs two samples at least).
Beside each folder, NAME.run.json records the command, its start and end,
the commit and the files of the tree that differed from it, and NAME.out
what signoff sim printed (its summary of every run, failures included).

Then it writes doc/crossings.md from those folders: every figure of every
run, against the limit of the row of signoff/lagaz.toml or
signoff/lagaz.limits.toml that judges it, where there is one. A run that is
missing, failed or lacks a row's figure is a failure in the table.

    python3 benches/crossings.py            # run everything (hours), then write the table
    python3 benches/crossings.py --report   # write the table from the runs there are
    python3 benches/crossings.py --only trim_search --no-report   # one run
    python3 benches/crossings.py --only trim_range_wide --report-run   # one run, and its own section

--skip-samples K COMMAND... runs a command bench on mismatch sample k + K
where signoff runs its sample k: signoff's header of sample k (seed k)
becomes sample k + K's (seed k + K, the seed that `--samples N` gives its
sample k + K; the headers of signoff's samples differ in that line and their
title only).
"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
LIMIT_FILES = ("signoff/lagaz.limits.toml", "signoff/lagaz.toml")
CROSSINGS = ["ff_hot_1v08", "ss_cold_1v32", "ff_cold_1v32", "sf", "fs", "ss_bcs", "ff_wcs"]
COMMON_MODE = ["ss_cold_cm057", "ss_cold_cm063"]
SAMPLES = 10
# Sources that the runs read: a difference from the commit here is named in the record.
SOURCES = ["benches", "xschem", "rtl", "signoff", "model", "Makefile"]
# Benches of benches/crossings.toml that run another bench's command: shown,
# and judged by the project's rows, as that bench.
ALIAS = {"trim_range_cm": "trim_range", "trim_range_s7": "trim_range"}


@dataclass
class Run:
    name: str
    benches: list
    corners: list
    samples: int = 0
    skip: int = 0           # its samples k draw samples k + skip (--skip-samples)

    def command(self, jobs):
        words = ["signoff", "sim", CONFIG, *self.benches, "--corner", ",".join(self.corners)]
        if self.samples:
            words += ["--samples", str(self.samples)]
        return words + ["-j", str(jobs), "--out", str(OUT / self.name)]


# The long runs first.
RUNS = [
    Run("trim_search", ["trim_search"], COMMON_MODE, SAMPLES),
    Run("trim_range_cm057", ["trim_range_cm"], ["ss_cold_cm057"], SAMPLES),
    Run("trim_range_cm063", ["trim_range_cm"], ["ss_cold_cm063"], SAMPLES),
    Run("comp_tdec", ["comp_tdec"], CROSSINGS),
    Run("blocks", ["boot_stress", "cdac_step"], CROSSINGS),
    Run("trim_range_wide", ["trim_range_s7"], COMMON_MODE, 2, skip=6),
]

# What each crossing is (for the table's head).
def corner_words():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    words = {}
    for corner in config.get("corner", []):
        passives = {corner.get(k, "typ") for k in ("res", "cap", "hbt")}
        passive = passives.pop() if len(passives) == 1 else "/".join(corner.get(k, "typ") for k in ("res", "cap", "hbt"))
        vcm = corner.get("params", {}).get("vcm")
        words[corner["name"]] = (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, "
                                 f"passives {passive}, input common mode {vcm:g} V")
    return words


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()


def record_path(run):
    return ROOT / OUT / f"{run.name}.run.json"


def start_record(run, words):
    """What a run is, written before signoff sim starts (it empties its folder)."""
    dirty = [line[3:] for line in git("status", "--porcelain", "--", *SOURCES).splitlines()]
    record = {"command": " ".join(words), "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
              "commit": git("rev-parse", "--short", "HEAD").strip(), "uncommitted": dirty}
    record_path(run).parent.mkdir(parents=True, exist_ok=True)
    record_path(run).write_text(json.dumps(record, indent=1) + "\n")
    return record


def finish_record(run, record, code):
    record |= {"ended": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()), "exit": code}
    record_path(run).write_text(json.dumps(record, indent=1) + "\n")


def simulate(run, jobs):
    words = run.command(jobs)
    record = start_record(run, words)
    print(" ".join(words), flush=True)
    with open(ROOT / OUT / f"{run.name}.out", "w") as out:
        code = subprocess.run(words, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    finish_record(run, record, code)
    return code


# ---------------------------------------------------------------- reading

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# "name = number", alone or followed by a measure's window (targ= from= at=);
# not ngspice's own statistics ("Stack = 0 bytes.").
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|\w+\s*=)")
# Lines of a log that say why a run stopped.
CAUSE = re.compile(r"error|fail|abort|timestep too small|singular|not set|no such|missing|traceback", re.I)


def limits():
    """figure -> [(row, min, max, unit, stretch, corners)] from the project's rows."""
    rows = {}
    for name in LIMIT_FILES:
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            rows.setdefault(spec["figure"], []).append(
                (spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                 spec.get("stretch", False), spec.get("corners")))
    return rows


def figures(log):
    """Every 'name = number' line of a run's log, the last value of each name."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cause(log):
    lines = [line.strip() for line in log.splitlines() if CAUSE.search(line)]
    if not lines:
        lines = [line.strip() for line in log.splitlines() if line.strip()][-1:] or ["empty log"]
    return "; ".join(lines[-2:])


@dataclass
class Point:
    run: str
    bench: str
    corner: str
    sample: int            # 0: the nominal circuit
    values: dict
    log: str               # path, from the project's root
    fault: str = ""        # signoff's, or this script's when a row's figure is missing


def summary_faults(run):
    """signoff sim's summary lines for runs that failed: {(bench, corner, mismatch): text}."""
    out = ROOT / OUT / f"{run.name}.out"
    faults = {}
    if not out.exists():
        return faults
    for line in out.read_text().splitlines():
        match = re.match(r"^(\w+) (\S+)( mismatch)?: (.*)$", line)
        if match and match.group(1) in run.benches and not re.match(r"^\w+=", match.group(4)):
            if not match.group(4).startswith("no line"):
                faults[(match.group(1), match.group(2), bool(match.group(3)))] = match.group(4)
    return faults


def read_run(run, rows):
    """The points of one run, and the problems of the run as a whole."""
    folder = ROOT / OUT / run.name / "spec"
    problems = []
    if not record_path(run).exists() or not folder.exists():
        return [], [f"{run.name}: not run ({' '.join(run.command(3))})"]
    record = json.loads(record_path(run).read_text())
    if "exit" not in record:
        problems.append(f"{run.name}: no end recorded (still running, or stopped)")
    faults = summary_faults(run)
    points = []
    for bench in run.benches:
        shown = ALIAS.get(bench, bench)
        if run.samples:
            wanted = [(corner, s) for corner in run.corners for s in range(1, run.samples + 1)]
        else:
            wanted = [(corner, 0) for corner in run.corners]
        needed = sorted(figure.split(".", 1)[1] for figure in rows if figure.startswith(shown + "."))
        for corner, sample in wanted:
            place = folder / bench / (f"{corner}_sample_{sample}" if sample else corner)
            logs = [place / "command.log", place / "run.log"]
            log = next((p for p in logs if p.exists()), None)
            if log is None:
                points.append(Point(run.name, shown, corner, sample, {}, str(place.relative_to(ROOT)),
                                    "no run folder or log"))
                continue
            text = log.read_text(errors="replace")
            values = figures(text)
            if run.skip:
                drawn = values.pop("drawn_sample", None)
                if drawn != sample + run.skip:
                    points.append(Point(run.name, shown, corner, sample + run.skip, {}, str(log.relative_to(ROOT)),
                                        f"the run says it drew sample {drawn}, not {sample + run.skip}: {cause(text)}"))
                    continue
                sample += run.skip
            point = Point(run.name, shown, corner, sample, values, str(log.relative_to(ROOT)))
            fault = faults.get((bench, corner, bool(sample)))
            missing = [name for name in needed if name not in values]
            if missing:
                point.fault = f"no {', '.join(missing)}: {cause(text)}"
                point.values = {}
            elif fault and (not sample or str(log.relative_to(ROOT)) in fault):
                # signoff's summary of a group of samples names the first failed run's log
                point.fault = fault
            points.append(point)
    return points, problems


# ---------------------------------------------------------------- writing

def fmt(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:.0f}"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3f}".rstrip("0").rstrip(".") if magnitude >= 10 else f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{value:.4g}"


def limit_text(row):
    name, low, high, unit, stretch, _ = row
    parts = ([f">= {fmt(low)}"] if low is not None else []) + ([f"<= {fmt(high)}"] if high is not None else [])
    bar = " and ".join(parts) or "reported"
    return f"{bar} {unit}".strip() + f" ({name}{', stretch' if stretch else ''})"


def judged(row, value):
    """'met', 'FAIL' or '' for a row with no bar."""
    _, low, high, _, stretch, _ = row
    if low is None and high is None:
        return ""
    ok = (low is None or value >= low) and (high is None or value <= high)
    if stretch:
        return "met (stretch)" if ok else "not met (stretch)"
    return "met" if ok else "FAIL"


def binding(row):
    return row[1] is not None or row[2] is not None


def main_table(points, rows):
    """One table a bench: a line a figure, a column a crossing; sampled
    figures as the least to the greatest of the samples."""
    order = CROSSINGS + COMMON_MODE
    lines = []
    for bench in ("boot_stress", "cdac_step", "comp_tdec", "trim_search", "trim_range"):
        chosen = [p for p in points if p.bench == bench]
        if not chosen:
            continue
        corners = [c for c in order if any(p.corner == c for p in chosen)]
        sampled = any(p.sample for p in chosen)
        count = len({p.sample for p in chosen if p.sample})
        lines += ["", f"### {bench}" + (f" ({count} mismatch samples a crossing)" if sampled else ""), ""]
        lines += ["| figure | " + " | ".join(corners) + " | limit (row) | verdict |",
                  "|---|" + "---|" * len(corners) + "---|---|"]
        names = []
        for point in chosen:
            names += [n for n in point.values if n not in names]
        for point in chosen:
            if point.fault:
                where = f"sample {point.sample}" if point.sample else "the run"
                names_row = [f"FAIL ({where})" if c == point.corner else "" for c in corners]
                lines.append(f"| (run) | " + " | ".join(names_row) + f" | | FAIL: {esc(point.fault)} ({point.log}) |")
        for name in names:
            row_list = [r for r in rows.get(f"{bench}.{name}", [])]
            cells, failures, judged_count = [], [], 0
            for corner in corners:
                numbers = [(p.sample, p.values[name]) for p in chosen if p.corner == corner and name in p.values]
                if not numbers:
                    cells.append("missing")
                    if any(binding(r) for r in row_list):
                        failures.append(f"{corner} (missing)")
                    continue
                values = [v for _, v in numbers]
                text = fmt(values[0]) if len(values) == 1 else f"{fmt(min(values))} to {fmt(max(values))}"
                bad = []
                for r in row_list:
                    if binding(r) and not r[4]:
                        judged_count += len(numbers)
                        bad += [s for s, v in numbers if judged(r, v) == "FAIL"]
                if bad:
                    text = f"**{text} FAIL**"
                    failures.append(corner + (f" (sample {', '.join(map(str, sorted(set(bad))))})" if sampled else ""))
                cells.append(text)
            limit = "; ".join(limit_text(r) for r in row_list)
            if failures:
                verdict = "FAIL at " + ", ".join(failures)
            elif judged_count:
                broken = sum(1 for p in chosen if p.fault)
                verdict = (f"met ({judged_count} of {judged_count})" if sampled else "met") + (
                    f"; FAIL: {broken} run{'s' * (broken > 1)} printed no figures (above)" if broken else "")
            elif any(r[4] for r in row_list):
                verdict = "printed (stretch)"
            else:
                verdict = ""
            lines.append(f"| {name} | " + " | ".join(cells) + f" | {limit} | {verdict} |")
    return lines


def sample_table(points, bench, names, rows):
    chosen = [p for p in points if p.bench == bench and p.sample]
    if not chosen:
        return []
    head = "| crossing | sample | " + " | ".join(names) + " |"
    lines = [head, "|---|---|" + "---|" * len(names)]
    for point in sorted(chosen, key=lambda p: (p.corner, p.sample)):
        if point.fault:
            lines.append(f"| {point.corner} | {point.sample} | FAIL: {esc(point.fault)} |" + " |" * (len(names) - 1))
            continue
        cells = []
        for name in names:
            value = point.values.get(name)
            text = fmt(value) if value is not None else "missing"
            for r in rows.get(f"{bench}.{name}", []):
                if value is not None and judged(r, value) == "FAIL":
                    text = f"**{text} FAIL**"
            cells.append(text)
        lines.append(f"| {point.corner} | {point.sample} | " + " | ".join(cells) + " |")
    return lines


def esc(text):
    return text.replace("|", "/").replace("\n", " ")


def report():
    rows = limits()
    words = corner_words()
    points, problems, records = [], [], []
    for run in RUNS:
        got, trouble = read_run(run, rows)
        points += got
        problems += trouble
        if record_path(run).exists():
            records.append((run, json.loads(record_path(run).read_text())))
    failed = [p for p in points if p.fault]
    lines = [
        "# Crossings",
        "",
        f"Generated by benches/crossings.py (`make crossings`) on "
        f"{time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} at commit {git('rev-parse', '--short', 'HEAD')}, "
        "from the runs below; do not edit it by hand. Every figure is from the schematics, simulated in ngspice "
        "with the kit's models through `signoff sim` of benches/crossings.toml, which is the project's "
        "configuration with the crossings' corners added. Not a sign-off: the crossings stand outside CI "
        "(architecture, section \"Corners (locked)\").",
        "",
        "## Runs",
        "",
        "| run | command | started | ended | commit | sources that differed from it | note |",
        "|---|---|---|---|---|---|---|",
    ]
    for run, record in records:
        lines.append(f"| {run.name} | `{record['command']}` | {record['started']} | {record.get('ended', 'not recorded')} "
                     f"| {record['commit']} | {', '.join(record['uncommitted']) or 'none'} | {esc(record.get('note', ''))} |")
    for run in RUNS:
        if run not in [r for r, _ in records]:
            lines.append(f"| {run.name} | `{' '.join(run.command(3))}` | not run | | | | |")
    lines += ["", "## Crossings", "", "| crossing | what |", "|---|---|"]
    for name in CROSSINGS + COMMON_MODE:
        lines.append(f"| {name} | {words.get(name, 'not in ' + CONFIG)} |")
    lines += [
        "",
        "The passives of ff_hot_1v08, ss_cold_1v32 and ff_cold_1v32 follow the locked corner of the same "
        "transistors (ss with wcs, ff with bcs); ss_bcs and ff_wcs cross them. At ss_cold_cm057 and "
        "ss_cold_cm063 only the comparator benches' input source moves: the comparator calibrates on its "
        "own vcm tap, which stays at 0.6 V.",
        "",
        "## Verdicts",
        "",
        f"{len(points)} runs of a bench at a crossing (a mismatch sample is a run); "
        f"{len(failed)} failed or lacked a row's figure"
        + (": " + "; ".join(f"{p.bench} at {p.corner}" + (f" sample {p.sample}" if p.sample else "") for p in failed) if failed else "")
        + "."
        + (" Runs missing or unfinished: " + "; ".join(problems) + "." if problems else ""),
        "",
        "A row's limit is shown, and judged, at every crossing, whatever corners the row itself names. "
        "Sampled figures are given as the least to the greatest of the samples that printed them.",
        "",
    ]
    lines += main_table(points, rows)
    lines += ["", "## Each mismatch sample", "",
              "trim_search (row residual_offset: residual_mv <= 1.5 mV), in mV but code:", ""]
    lines += sample_table(points, "trim_search", ["residual_mv", "residual_first_mv", "residual_last_mv",
                                                  "residual_res_mv", "code"], rows)
    lines += ["", "trim_range (rows trim_range: range_mv >= 25 mV; trim_step: step_max_mv <= 1 mV; "
                  "trim_settle: settle_max_ns <= 437 ns; powerup_settle: powerup_trim_settle_ns <= 3000 ns):", ""]
    lines += sample_table(points, "trim_range", ["range_mv", "step_max_mv", "step_end_mv", "vos0_mv", "vos64_mv",
                                                 "vos127_mv", "settle_max_ns", "powerup_trim_settle_ns"], rows)
    lines += ["", "## signoff sim's verdicts", "",
              "The lines 'row ...' that each run printed (NAME.out beside its folder); the rows named cm_* are "
              "benches/crossings.toml's, on trim_range's command at the common-mode crossings.", ""]
    for run in RUNS:
        out = ROOT / OUT / f"{run.name}.out"
        said = [line for line in out.read_text().splitlines() if line.startswith("row ")] if out.exists() else []
        lines += [f"- {run.name}: {esc(line)}" for line in said] or [f"- {run.name}: nothing (no output kept)"]
    if failed:
        lines += ["", "## Failed runs", ""]
        for p in failed:
            where = f"sample {p.sample}" if p.sample else "nominal"
            lines.append(f"- {p.bench} at {p.corner}, {where}: {p.fault} (log {p.log})")
    DOC.parent.mkdir(parents=True, exist_ok=True)
    (ROOT / DOC).write_text("\n".join(lines) + "\n")
    print(f"wrote {DOC}: {len(points)} runs, {len(failed)} failed" + (f"; {len(problems)} problems" if problems else ""))
    return 1 if failed or problems else 0


def skip_samples(skip, command):
    """Runs a command bench on mismatch sample k + skip where signoff runs
    its sample k: the run's header (seed k) is copied with sample k + skip's
    seed and title into the run folder, and the command gets that copy as
    SIGNOFF_HEADER (and SIGNOFF_SEED). Prints drawn_sample = k + skip after
    the command's own output; exits with the command's code. Refuses a
    header that is not of a mismatch sample in signoff's form."""
    import os
    if skip < 1 or not command:
        sys.exit("--skip-samples K COMMAND...: K >= 1 and a command")
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit() or not header.is_file():
        sys.exit(f"--skip-samples: not a run of a mismatch sample (SIGNOFF_SEED={seed!r}, header {header})")
    lines = header.read_text().splitlines()
    seeds = [i for i, line in enumerate(lines) if line.startswith(f".option seed={seed} ")]
    if (len(seeds) != 1 or not re.match(rf"^\* \S+ sample {seed}$", lines[0])
            or not any("_mismatch" in line for line in lines)):
        sys.exit(f"--skip-samples: {header} is not signoff's header of mismatch sample {seed}")
    drawn = int(seed) + skip
    lines[seeds[0]] = lines[seeds[0]].replace(f"seed={seed} ", f"seed={drawn} ", 1)
    lines[0] = lines[0][:-len(f"sample {seed}")] + f"sample {drawn}"
    copy = Path(os.environ["SIGNOFF_DIR"]) / f"header_sample_{drawn}.spice"
    copy.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(copy), SIGNOFF_SEED=str(drawn))
    code = subprocess.run(command, env=env).returncode
    if code == 0:
        print(f"drawn_sample = {drawn}")
    return code


def run_section(run):
    """The section of doc/crossings.md for one run alone: its record, its
    table and each sample, and signoff sim's verdicts."""
    rows = limits()
    points, problems = read_run(run, rows)
    record = json.loads(record_path(run).read_text()) if record_path(run).exists() else {}
    lines = [f"## Re-run: {run.name}", "",
             "Written by `benches/crossings.py --only " + run.name + " --report-run` from this run alone; the "
             "tables below this section are those of the runs listed above it. Its cells are as "
             "signoff/lagaz.toml gives them at its commit (lagaz_comp: the extracted core, once it has its "
             "layout key), which may differ from theirs.", "",
             "| run | command | started | ended | commit | sources that differed from it |",
             "|---|---|---|---|---|---|",
             f"| {run.name} | `{record.get('command', 'not run')}` | {record.get('started', '')} | "
             f"{record.get('ended', 'not recorded')} | {record.get('commit', '')} | "
             f"{', '.join(record.get('uncommitted', [])) or 'none'} |", ""]
    failed = [p for p in points if p.fault]
    lines.append(f"{len(points)} runs; {len(failed)} failed or lacked a row's figure"
                 + (": " + "; ".join(f"{p.bench} at {p.corner} sample {p.sample}: {esc(p.fault)}" for p in failed)
                    if failed else "") + "." + (" " + "; ".join(problems) + "." if problems else ""))
    lines += main_table(points, rows)
    bench = ALIAS.get(run.benches[0], run.benches[0])
    if bench == "trim_range":
        lines += ["", "Each sample:", ""]
        lines += sample_table(points, "trim_range", ["range_mv", "step_max_mv", "step_end_mv", "vos0_mv", "vos64_mv",
                                                     "vos127_mv", "settle_max_ns", "powerup_trim_settle_ns"], rows)
    out = ROOT / OUT / f"{run.name}.out"
    said = [line for line in out.read_text().splitlines() if line.startswith("row ")] if out.exists() else []
    lines += ["", "signoff sim's verdicts" + (f" (its samples k are the samples k + {run.skip} above)" if run.skip else "")
              + ":", ""]
    lines += [f"- {esc(line)}" for line in said] or ["- nothing (no output kept)"]
    return lines, 1 if failed or problems else 0


def write_section(run):
    """Puts run_section(run) into doc/crossings.md before its '## Crossings',
    in place of an earlier section of the same run."""
    path = ROOT / DOC
    if not path.exists():
        sys.exit(f"{DOC} does not exist: write it whole first (--report)")
    lines, code = run_section(run)
    old = path.read_text().splitlines()
    head = f"## Re-run: {run.name}"
    if head in old:
        start = old.index(head)
        end = next((i for i in range(start + 1, len(old)) if old[i].startswith("## ")), len(old))
        old[start:end] = lines + [""]
    else:
        at = old.index("## Crossings")
        old[at:at] = lines + [""]
    path.write_text("\n".join(old) + "\n")
    print(f"wrote the section {head} of {DOC}")
    return code


def main():
    if len(sys.argv) > 2 and sys.argv[1] == "--skip-samples":
        return skip_samples(int(sys.argv[2]), sys.argv[3:])
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("-j", type=int, default=3, help="cores for each signoff sim (default 3)")
    parser.add_argument("--report", action="store_true", help="only write doc/crossings.md from the runs there are")
    parser.add_argument("--only", action="append", default=[], help="run only this run (repeatable)")
    parser.add_argument("--no-report", action="store_true", help="run, and write no table")
    parser.add_argument("--report-run", action="store_true",
                        help="with --only: write only those runs' sections into doc/crossings.md")
    args = parser.parse_args()
    code = 0
    if args.report_run and not args.only:
        sys.exit("--report-run needs --only RUN")
    if not args.report:
        unknown = [name for name in args.only if name not in [r.name for r in RUNS]]
        if unknown:
            sys.exit(f"no run {', '.join(unknown)}; there are {', '.join(r.name for r in RUNS)}")
        for run in RUNS:
            if not args.only or run.name in args.only:
                code |= simulate(run, args.j) != 0
    if args.report_run:
        for run in RUNS:
            if run.name in args.only:
                code |= write_section(run)
    elif not args.no_report:
        code |= report()
    return code


if __name__ == "__main__":
    sys.exit(main())
