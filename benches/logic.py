"""Controller's logic bench (signoff command bench `logic`, no corners).

Compiles rtl/lagaz_sar.sv with Icarus (-g2012) into two images and runs them
in the run folder ($SIGNOFF_DIR, else build/logic):
  tests/sar_tb.sv        self-checking bench around the model of the analog
                         side (tests/sar_analog.sv)
  tests/sar_reset_tb.sv  reset test: output bits X or Z after reset
Prints
  checks = M
  failures = N
  reset_unknown = K
Exits non-zero when a compile fails, a simulation exits non-zero without
its closing line, crashes or runs past its own cycle count, or a figure
cannot be read. With --strict (make test) it also exits 1 when N or K is
not 0; signoff judges them as figures. With --netlist FILE the benches run
on that gate-level netlist of lagaz_sar, with the kit's cell models, in
place of the RTL (the flow bench runs them on the routed netlist).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lagaz_sar.sv"
TESTS = ROOT / "tests"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
# the kit's cell models, for a gate-level netlist
CELL_MODELS = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]

BENCH_END = re.compile(r"^logic bench: checks = (\d+), failures = (\d+)$", re.M)
RESET_FIG = re.compile(r"^reset_unknown = (\d+)$", re.M)
RESET_END = re.compile(r"^reset test: done$", re.M)


def fail(msg):
    print(f"logic: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, cwd, log):
    try:
        res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    except OSError as err:
        fail(f"cannot run {cmd[0]}: {err}")
    (cwd / log).write_text(res.stdout + res.stderr)
    return res


def build(top, sources, out, cwd):
    cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", out] + [str(s) for s in sources]
    res = run(cmd, cwd, f"{top}.compile.log")
    if res.returncode != 0:
        print(res.stdout + res.stderr, file=sys.stderr)
        fail(f"iverilog failed on {top} (exit {res.returncode})")


def simulate(image, cwd, log):
    res = run(["vvp", "-n", image], cwd, log)
    text = res.stdout + res.stderr
    return res.returncode, text


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 when a check failed or an output was X or Z")
    ap.add_argument("--netlist", type=Path,
                    help="gate-level netlist of lagaz_sar in place of the RTL")
    ap.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = ap.parse_args()

    run_dir = args.dir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    run_dir.mkdir(parents=True, exist_ok=True)
    dut = [RTL]
    if args.netlist:
        for f in [args.netlist] + CELL_MODELS:
            if not f.is_file():
                fail(f"no file {f}")
        dut = [args.netlist.resolve()] + CELL_MODELS

    build("sar_tb", dut + [TESTS / "sar_analog.sv", TESTS / "sar_tb.sv"], "sar_tb.vvp", run_dir)
    build("sar_reset_tb", dut + [TESTS / "sar_reset_tb.sv"], "sar_reset_tb.vvp", run_dir)

    rc, text = simulate("sar_tb.vvp", run_dir, "sar_tb.log")
    for line in text.splitlines():
        if line.startswith("FAIL") or "timed out" in line:
            print(line)
    m = BENCH_END.findall(text)
    if rc != 0 or len(m) != 1:
        fail(f"sar_tb exited {rc} with {len(m)} closing lines (see {run_dir / 'sar_tb.log'})")
    checks, failures = (int(x) for x in m[0])
    if checks == 0:
        fail("sar_tb made no checks")

    rc, rtext = simulate("sar_reset_tb.vvp", run_dir, "sar_reset_tb.log")
    for line in rtext.splitlines():
        if line.startswith("X or Z"):
            print(line)
    k = RESET_FIG.findall(rtext)
    if rc != 0 or len(k) != 1 or not RESET_END.search(rtext):
        fail(f"sar_reset_tb exited {rc} without its figure and closing line "
             f"(see {run_dir / 'sar_reset_tb.log'})")
    reset_unknown = int(k[0])

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknown = {reset_unknown}")
    if args.strict and (failures or reset_unknown):
        sys.exit(1)


if __name__ == "__main__":
    main()
