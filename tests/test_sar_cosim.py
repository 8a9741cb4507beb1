"""Smoke test of the d_cosim controller (rtl/lagaz_sar.spice) in ngspice.

Runs tests/cases/sar_cosim_smoke.sp in build/sar_cosim_smoke/ (which holds
the link lagaz_sar.vvp -> ../lagaz_sar.vvp, as any deck using the controller
must) and checks, from the written waveforms, that the wrapper starts, that
calibration ends at code 127 with cmp held at 1 and at code 0 with cmp held
at 0, and that smp, en, az and dvalid move at the right clock edges.
A missing tool, a failed run or a missing output file fails the test.
"""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"
RUN = ROOT / "build" / "sar_cosim_smoke"
DATA = RUN / "sar_cosim_smoke.txt"

VDD = 1.2
TCLK = 62.5e-9
T0 = 0.5e-9            # first clock crossing of vdd/2 (deck: pulse from 0, 1 ns rise)
WAIT = 48              # as in rtl/lagaz_sar.sv
CAL_END = WAIT + 56    # n-th edge after rst_n rises that raises cal_done


def edge_time(k):
    """Time of the k-th rising clock edge of the deck (k = 0 at t = 0.5 ns)."""
    return T0 + k * TCLK


def run_deck():
    subprocess.run(["make", "-s", "build/lagaz_sar.vvp"], cwd=ROOT, check=True)
    RUN.mkdir(parents=True, exist_ok=True)
    link = RUN / "lagaz_sar.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path("..") / "lagaz_sar.vvp")
    if DATA.exists():
        DATA.unlink()
    res = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN,
                         capture_output=True, text=True, timeout=300)
    (RUN / "ngspice.log").write_text(res.stdout + res.stderr)
    assert res.returncode == 0, f"ngspice exited {res.returncode}"
    text = (res.stdout + res.stderr).lower()
    assert "error" not in text, "ngspice reported an error (see ngspice.log)"
    assert "warning" not in text, "ngspice reported a warning (see ngspice.log)"
    assert DATA.exists(), "no waveform file written"
    names = DATA.read_text().splitlines()[0].split()
    data = np.loadtxt(DATA, skiprows=1)
    assert data.ndim == 2 and data.shape[0] > 1000, "waveform file too short"
    return {n.removeprefix("v(").removesuffix(")"): data[:, i]
            for i, n in enumerate(names)}


def test_sar_cosim_smoke():
    w = run_deck()
    t = w["time"]
    assert t[-1] > 14.9e-6, "run ended early"
    outs = ["smp", "az", "en", "cal_done", "dvalid"] + \
        [f"t{k}" for k in range(7)] + [f"dout{k}" for k in range(10)] + \
        ["hi8p", "hi0p", "lo8", "lo0"]
    logic = {n: w[n] > VDD / 2 for n in outs + ["rst_n"]}
    fails = []

    # No X (dac_bridge out_undef = vdd/2) and no level between the rails,
    # except on the points of a transition (a run of points between the
    # rails with different levels before and after it).
    for n in outs:
        v = w[n]
        mid = np.concatenate(([False], (v > 0.05) & (v < VDD - 0.05), [False]))
        starts = np.nonzero(~mid[:-1] & mid[1:])[0]      # first mid point
        ends = np.nonzero(mid[:-1] & ~mid[1:])[0]        # one past the last
        for i, j in zip(starts, ends):
            if i == 0 or j >= len(v) or logic[n][i - 1] == logic[n][j]:
                fails.append(f"{n} at {v[i]:.3f} V at {t[i]*1e9:.2f} ns")
                break

    def at(n, time):
        return bool(logic[n][np.searchsorted(t, time)])

    def code(prefix, bits, time):
        return sum(at(f"{prefix}{k}", time) << k for k in range(bits))

    def rises(n, t1, t2):
        x = logic[n]
        i = np.nonzero(~x[:-1] & x[1:])[0] + 1
        return [ti for ti in t[i] if t1 <= ti < t2]

    def near(ta, tb, what):
        # the written point follows the crossing by up to one time step
        if not (0 <= ta - tb <= 1.5e-9):
            fails.append(f"{what} at {ta*1e9:.2f} ns, expected {tb*1e9:.2f} ns")

    # Two calibrations: rst_n rises at 100 ns (first edge after it k=2) and
    # at 8.15 us (k=131); cmp is 1 in the first and 0 in the second.
    for k1, tend, cmp, want in [(2, 8.02e-6, 1, 127), (131, 15e-6, 0, 0)]:
        tr = edge_time(k1 - 1) + 1e-9          # just after the last edge in reset
        tcal = edge_time(k1 - 1 + CAL_END)
        # cal_done rises at the CAL_END-th edge after rst_n rises
        r = rises("cal_done", tr, tend)
        if len(r) != 1:
            fails.append(f"cmp={cmp}: cal_done rose {len(r)} times")
            continue
        near(r[0], tcal, f"cmp={cmp}: cal_done")
        # throughout calibration: smp, dvalid, hi, lo at 0
        sel = (t > tr) & (t < tcal)
        for n in ["smp", "dvalid", "hi8p", "hi0p", "lo8", "lo0"]:
            if logic[n][sel].any():
                fails.append(f"cmp={cmp}: {n} high during calibration")
        # code 64 during the wait, one strobe (en, az=0) in each of 7 trials
        c = code("t", 7, edge_time(k1 - 1 + WAIT // 2))
        if c != 64:
            fails.append(f"cmp={cmp}: t={c} during the wait, expected 64")
        r = rises("en", tr, tcal)
        if len(r) != 7:
            fails.append(f"cmp={cmp}: {len(r)} strobes in calibration, expected 7")
        for j, ti in enumerate(r):
            near(ti, edge_time(k1 - 1 + WAIT + 8 * j + 7), f"cmp={cmp}: strobe {j}")
            if at("az", ti + 30e-9):
                fails.append(f"cmp={cmp}: az high during strobe {j}")
        # the search result
        c = code("t", 7, tcal + 30e-9)
        if c != want:
            fails.append(f"cmp={cmp}: calibration code {c}, expected {want}")

    # First conversions after the first calibration (cmp=1: every bit 1).
    kc = 1 + CAL_END                       # edge k of the first cycle 0
    if at("dvalid", edge_time(kc) + 30e-9):
        fails.append("dvalid in the first cycle 0 after cal_done (review D1)")
    for n, k_rise, k_fall in [("smp", 1, 6), ("en", 6, 16), ("dvalid", 16, 17)]:
        r = rises(n, edge_time(kc) + 1e-9, edge_time(kc + 17))
        if len(r) != 1:
            fails.append(f"{n} rose {len(r)} times in the first conversion")
            continue
        near(r[0], edge_time(kc + k_rise), f"{n} rise")
        if not at(n, edge_time(kc + k_fall) - 30e-9) or at(n, edge_time(kc + k_fall) + 30e-9):
            fails.append(f"{n} does not fall at cycle {k_fall % 16}")
    if at("az", edge_time(kc + 1) + 30e-9) or not at("az", edge_time(kc + 16) + 30e-9):
        fails.append("az not 1 in cycle 0 only")
    d = code("dout", 10, edge_time(kc + 16) + 30e-9)
    if d != 1023:
        fails.append(f"dout {d} with cmp held at 1, expected 1023")

    # rst_n low at 8.02 us: at once back to the start of calibration.
    ta = 8.02e-6 + 5e-9
    state = {n: at(n, ta) for n in ["cal_done", "smp", "en", "dvalid"]}
    if any(state.values()) or not at("az", ta) or code("t", 7, ta) != 64:
        fails.append(f"rst_n low: outputs {state}, az={at('az', ta)}, t={code('t', 7, ta)}")

    assert not fails, "\n".join(fails)


SYM_SCH = ROOT / "tests" / "cases" / "sar_sym_netlist.sch"
SYM_OUT = ROOT / "build" / "sar_sym"


def test_sar_symbol_netlists():
    """xschem/lagaz_sar.sym: an instance netlists as one line that calls the
    subcircuit lagaz_sar, pins in the .subckt's order, buses expanded, and
    xschem does not descend into it (it is a primitive)."""
    SYM_OUT.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    out = SYM_OUT / "sar_sym_netlist.spice"
    if out.exists():
        out.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2")   # the kit's xschemrc reads PDK
    res = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         "-o", str(SYM_OUT), "-N", out.name, str(SYM_SCH)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, f"xschem exited {res.returncode}: {res.stderr}"
    assert out.exists(), "xschem wrote no netlist"
    # join continuation lines, then find the instance
    lines = []
    for ln in out.read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.strip())
    inst = [ln.split() for ln in lines if ln.lower().startswith("x1 ")]
    assert len(inst) == 1, "no single x1 line"
    # the subcircuit's own pin order, from rtl/lagaz_sar.spice
    sub = []
    for ln in (ROOT / "rtl" / "lagaz_sar.spice").read_text().splitlines():
        if ln.startswith(".subckt lagaz_sar"):
            sub = ln.split()[2:]
        elif sub and ln.startswith("+"):
            sub += ln[1:].split()
        elif sub:
            break
    assert len(sub) == 45, f"{len(sub)} pins in .subckt lagaz_sar"
    assert inst[0][1:-1] == sub, "x1 nets are not the subcircuit's pins in order"
    assert inst[0][-1] == "lagaz_sar"
    assert not any(ln.startswith(".subckt lagaz_sar") for ln in lines), \
        "xschem descended into lagaz_sar"
