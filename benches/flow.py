"""Controller's flow bench (signoff command bench `flow`, no corners).

In the run folder ($SIGNOFF_DIR, else build/flow_bench):
 1. flow/run.sh: the kit's stock OpenROAD flow on lagaz_sar (work in flow/),
    to the routed, filled and extracted 6_final.odb, .spef, .v and .gds;
 2. route_violations: the violations left by the detailed router, from its
    report (5_route_drc.rpt), which must agree with the router's metric;
 3. the logic bench (benches/logic.py) on the routed netlist 6_final.v
    with the kit's cell models: gate_failures, gate_reset_unknown;
 4. the switching activity of the routed netlist in use (Icarus,
    benches/sar_activity_tb.sv: 64 conversions after a calibration, VCD);
 5. flow/report.tcl in OpenROAD: setup and hold slack at the slow and fast
    corners with the 5 % derate (setup_slack_ns, hold_slack_ns the worst of
    both), sdc_warnings (lines of check_setup: unconstrained endpoints,
    ports without delays, unclocked registers, loops), core_area_um2 (the rows' box; die_area_um2 and cell_area_um2
    beside it), and power_uw, the controller's power at the typical Liberty
    corner (1p20V 25C) with that activity (design review D11).
Exits non-zero when a step fails, a file is missing or a figure cannot be
read.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FIG = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$", re.M)


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, cwd, log, env=None):
    """Run cmd in cwd, keep its output in log; fail on a non-zero exit."""
    try:
        res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True,
                             env={**os.environ, **(env or {})})
    except OSError as err:
        fail(f"cannot run {cmd[0]}: {err}")
    (cwd / log).write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        fail(f"{' '.join(str(c) for c in cmd[:3])} exited {res.returncode} (see {cwd / log})")
    return res.stdout


def figures(text, names, where):
    found = dict(FIG.findall(text))
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"no {', '.join(missing)} in {where}")
    return {n: float(found[n]) for n in names}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    # 1. the flow
    work = run_dir / "flow"
    run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], run_dir, "flow.log")
    res = work / "results/ihp-sg13g2/lagaz_sar/base"
    logs = work / "logs/ihp-sg13g2/lagaz_sar/base"
    reps = work / "reports/ihp-sg13g2/lagaz_sar/base"
    for f in ["6_final.odb", "6_final.spef", "6_final.v", "6_final.gds"]:
        if not (res / f).is_file():
            fail(f"the flow wrote no {f}")

    # 2. the detailed router's violations
    drc = reps / "5_route_drc.rpt"
    metric = logs / "5_2_route.json"
    if not drc.is_file() or not metric.is_file():
        fail("no detailed-routing report or metrics")
    in_report = len(re.findall(r"^\s*violation type:", drc.read_text(), re.M))
    try:
        in_metric = int(json.loads(metric.read_text())["detailedroute__route__drc_errors"])
    except (KeyError, ValueError) as err:
        fail(f"no violation count in {metric}: {err}")
    if in_report != in_metric:
        fail(f"{drc.name} lists {in_report} violations, the router's metric {in_metric}")

    # 3. the logic bench on the routed netlist
    out = run([sys.executable, str(ROOT / "benches" / "logic.py"), "--netlist",
               str(res / "6_final.v"), "--dir", str(run_dir / "gate")], run_dir, "gate.log")
    gate = figures(out, ["failures", "reset_unknown"], "the gate-level logic bench")

    # 4. activity of the routed netlist in use
    act = run_dir / "activity"
    act.mkdir(exist_ok=True)
    run(["iverilog", "-g2012", "-s", "sar_activity_tb", "-o", "activity.vvp",
         str(res / "6_final.v"), str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v"),
         str(ROOT / "tests" / "sar_analog.sv"), str(ROOT / "benches" / "sar_activity_tb.sv")],
        act, "compile.log")
    out = run(["vvp", "-n", "activity.vvp"], act, "activity.log")
    if "activity: done" not in out or not (act / "activity.vcd").is_file():
        fail("the activity run did not finish")

    # 5. timing, areas, power
    env = {"LAGAZ_RESULTS": str(res), "LAGAZ_SDC": str(ROOT / "flow" / "constraint.sdc"),
           "LAGAZ_VCD": str(act / "activity.vcd"),
           "LAGAZ_LIB": str(Path(flow_home) / "platforms/ihp-sg13g2/lib")}
    cmd = ["openroad", "-exit", "-no_splash", "-threads", "1", str(ROOT / "flow" / "report.tcl")]
    out = run(cmd, run_dir, "timing.log", {**env, "LAGAZ_PART": "timing"})
    timing = figures(out, ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                           "hold_slack_fast_ns", "setup_slack_ns", "hold_slack_ns",
                           "core_area_um2", "die_area_um2", "cell_area_um2"], "timing.log")
    checks = re.search(r"^setup checks:\n(.*?)^end of setup checks", out, re.M | re.S)
    if not checks:
        fail("no setup checks in timing.log")
    sdc_warnings = len([ln for ln in checks.group(1).splitlines() if ln.strip()])
    out = run(cmd, run_dir, "power.log", {**env, "LAGAZ_PART": "power"})
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", out, re.M)
    if not m or "Annotated" not in out:
        fail("no total power or no annotated activity in power.log")
    power = [float(x) * 1e6 for x in m.groups()]

    for name, value in timing.items():
        print(f"{name} = {value:.4f}")
    print(f"sdc_warnings = {sdc_warnings}")
    print(f"route_violations = {in_metric}")
    print(f"gate_failures = {gate['failures']:.0f}")
    print(f"gate_reset_unknown = {gate['reset_unknown']:.0f}")
    print(f"power_internal_uw = {power[0]:.3f}")
    print(f"power_switching_uw = {power[1]:.3f}")
    print(f"power_leakage_uw = {power[2]:.4f}")
    print(f"power_uw = {power[3]:.3f}")


if __name__ == "__main__":
    main()
