"""Tests of the parsing parts of benches/compbench.py (the sequencer's
lines, printed figures, the plan's length, mismatch tags)."""

from pathlib import Path

import pytest

import compbench as cb
import compmeasure as cm


def test_parse_sequencer():
    text = "\n".join([
        "noise line", "SEQ DEC 64 0 0 1", "SEQ DEC 64 1 -65536 0",
        "SEQ CAL 70", "SEQ DEC 2 0 1024 1", "SEQ END 123"])
    dec, codes, ended = cb.parse_sequencer(text)
    assert dec == {64: [(0, 1), (-65536, 0)], 2: [(1024, 1)]}
    assert codes == [70]
    assert ended


def test_parse_sequencer_garbled_and_unfinished():
    with pytest.raises(cb.BenchError):
        cb.parse_sequencer("SEQ DEC 64 0 0")
    with pytest.raises(cb.BenchError):
        cb.parse_sequencer("SEQ DEC 64 0 0 3")
    _, _, ended = cb.parse_sequencer("SEQ DEC 64 0 0 1")
    assert not ended


def test_figure_last_value_and_missing():
    text = "tint = 1.0e-09\nother = 2\ntint = 2.5e-09\n"
    assert cb.figure(text, "tint") == pytest.approx(2.5e-9)
    assert cb.figure("v(xdut.trim_p) = 6.0e-01", "v(xdut.trim_p)") == pytest.approx(0.6)
    with pytest.raises(cb.BenchError):
        cb.figure(text, "tdec")
    with pytest.raises(cb.BenchError):
        cb.figure("tint = garbage", "tint")


def test_plan_edges():
    # first edge, W 2, a search of 14 every cycle, calibration of 8 + 56,
    # six short frames of 7 and a whole one of 16, then a search of 3 every
    # 4 cycles
    plan = ["A 0", "C 1", "W 2", "S 64 0 65536 14 1", "K 8",
            "Q 3 0 4096 4 0 4096 7", "R 65 0 1024 3 4", "T 3"]
    assert cb.plan_edges(plan) == 1 + 2 + 14 + 64 + 6 * 7 + 16 + 12
    with pytest.raises(cb.BenchError):
        cb.plan_edges(["Z 1"])
    assert cb.stop_time(["W 2"]) == pytest.approx(cb.T_EDGE0 + 2.5 * cb.PERIOD)


def test_mismatch_tags():
    text = ("@n.xdut.xm1.nsg13_lv_nmos[delvto] = 1.5e-03\n"
            "@n.xdut.xm2.nsg13_lv_nmos[delvto] = -2.0e-03\n")
    tags = cb.mismatch_tags(text)
    assert tags["@n.xdut.xm2.nsg13_lv_nmos[delvto]"] == pytest.approx(-2e-3)
    with pytest.raises(cb.BenchError):
        cb.mismatch_tags("nothing here")


def test_netlist_with_offset_finds_main_device_by_nets(tmp_path):
    """The offset source goes on every MOS whose channel joins fn and tail,
    under any name (extracted netlists split fingers and rename), and
    nowhere else; a netlist without such a device fails."""
    net = tmp_path / "cells.spice"
    net.write_text("\n".join([
        ".subckt lagaz_comp inp inn fn_port vdd vss",
        "XM1 fn inp tail vss sg13_lv_nmos w=2u l=0.2u",
        "X12 tail inp fn vss sg13_lv_nmos w=2u l=0.2u",
        "XM2 fp inn tail vss sg13_lv_nmos w=8u l=0.2u",
        "XMAZ inp az vcm vss sg13_lv_nmos w=2u l=0.13u",
        ".ends lagaz_comp", ""]))
    out = cb.netlist_with_offset(net, 12.0, tmp_path).read_text().splitlines()
    assert "XM1 fn inp_os tail vss sg13_lv_nmos w=2u l=0.2u" in out
    assert "X12 tail inp_os fn vss sg13_lv_nmos w=2u l=0.2u" in out
    assert "XM2 fp inn tail vss sg13_lv_nmos w=8u l=0.2u" in out
    assert "XMAZ inp az vcm vss sg13_lv_nmos w=2u l=0.13u" in out
    assert "Vos_extra inp_os inp DC 0.012" in out
    assert out.index("Vos_extra inp_os inp DC 0.012") < out.index(".ends lagaz_comp")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt lagaz_comp inp inn\nXM2 fp inn tail vss sg13_lv_nmos\n.ends lagaz_comp\n")
    with pytest.raises(cb.BenchError):
        cb.netlist_with_offset(bad, 12.0, tmp_path)


def test_first_stage_devices_sums_units(tmp_path):
    """The noise deck's gm and Id, and the mismatch tags, cover every unit of
    a first-stage device, found by its channel's nets (an extracted core's
    units, drain and source in either order)."""
    net = tmp_path / "cells.spice"
    net.write_text("\n".join([
        ".subckt lagaz_comp inp inn",
        "X5 fn inp tail vss sg13_lv_nmos w=2u l=0.2u",
        "X144 tail inp fn vss sg13_lv_nmos w=2u l=0.2u",
        "X16 tailn trim_p fp vss sg13_lv_nmos w=1.4u l=0.2u",
        "X80 fn trim_n tailn vss sg13_lv_nmos w=1.4u l=0.2u",
        "X406 tail inn fp vss sg13_lv_nmos w=2u l=0.2u",
        "X9 fn az vcm vss sg13_lv_nmos w=2u l=0.13u",
        ".ends lagaz_comp", ""]))
    assert cb.first_stage_devices(net, "fn", "tail") == ["x5", "x144"]
    assert cb.device_sum(net, "fp", "tailn", "gm") == "abs(@n.xdut.x16.nsg13_lv_nmos[gm])"
    line = cb.mismatch_print(net)
    assert line.split()[1:] == [f"@n.xdut.{n}.nsg13_lv_nmos[delvto]" for n in ("x5", "x144", "x406", "x16", "x80")]
    with pytest.raises(cb.BenchError):
        cb.first_stage_devices(net, "fp", "vcm")


def test_offset_hook_refuses_a_main_device_off_inp(tmp_path):
    """The offset source goes only where the main device's gate is inp."""
    net = tmp_path / "cells.spice"
    net.write_text(".subckt lagaz_comp inp inn\nX5 fn inn tail vss sg13_lv_nmos w=2u l=0.2u\n.ends lagaz_comp\n")
    with pytest.raises(cb.BenchError):
        cb.netlist_with_offset(net, 12.0, tmp_path)


def run_sequencer(tmp_path, plan, code=64, vos_uv=3300, k_uv=700):
    """The bench sequencer in Icarus against an ideal comparator of offset
    vos_uv - k_uv * (code - 64) (tests/cases/seq_tb.sv); returns its lines."""
    import shutil
    import subprocess
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    cases = Path(__file__).resolve().parent / "cases"
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", f"seq_tb.VOS_UV={vos_uv}", "-P", f"seq_tb.K_UV={k_uv}",
                    "-o", str(vvp), str(cases / "seq_tb.sv"), str(cb.SEQ_SOURCE)], check=True)
    cb.write_plan(tmp_path, plan, code)
    return subprocess.run(["vvp", "-n", str(vvp)], cwd=tmp_path, capture_output=True, text=True, check=True).stdout


def end_edge(text):
    """The rising edge (0 = the first) at which the sequencer printed END."""
    ps = int(next(line.split()[2] for line in text.splitlines() if line.startswith("SEQ END")))
    edge = (ps * 1e-12 - cb.T_EDGE0) / cb.PERIOD
    assert edge == pytest.approx(round(edge))
    return round(edge)


def test_sequencer_calibration_and_frames(tmp_path):
    """J calibrates from the operating point at code 64 to the largest code
    whose offset is positive (3300 - 700 * 4 = +500 uV at code 68, -200 at
    69); the frames then find that 500 uV on the first strobes and the train;
    the plan's length is the sequencer's."""
    plan = ["J", "Q 1 -500 480 2 -500 2048 4"]
    text = run_sequencer(tmp_path, plan)
    dec, codes, ended = cb.parse_sequencer(text)
    assert ended and codes == [68]
    assert end_edge(text) == cb.plan_edges(plan) - 1
    assert [len(dec[1]), len(dec[2])] == [4, 9]
    first, _ = cm.offset_mv(dec[1])
    last, res = cm.offset_mv(dec[2])
    assert first == pytest.approx(0.44) and last == pytest.approx(0.492) and res == pytest.approx(0.008)
    # K 8, the controller's whole calibration, lands on the same code 15 cycles later
    text = run_sequencer(tmp_path, ["K 8"])
    assert cb.parse_sequencer(text)[1] == [68]
    assert end_edge(text) == cb.plan_edges(["K 8"]) - 1 == cb.plan_edges(["J"]) - 1 + 15


def test_sequencer_start_code_and_frames_from_tracking(tmp_path):
    """The sequencer starts at start.txt's code; F is Q less the first
    frame's cycle 0. At code 60 the ideal offset is 1100 + 2800 = 3900 uV,
    past the first strobe's span (3.6 mV), inside the train's (4.08 mV)."""
    for op in ("Q", "F"):
        plan = [f"{op} 1 0 1920 2 0 2048 5"]
        text = run_sequencer(tmp_path, plan, code=60, vos_uv=1100)
        dec, codes, ended = cb.parse_sequencer(text)
        assert ended and codes == []
        assert end_edge(text) == cb.plan_edges(plan) - 1
        with pytest.raises(cm.MeasureError):      # past the first strobe's span
            cm.offset_mv(dec[1])
        assert cm.offset_mv(dec[2])[0] == pytest.approx(3.9, abs=0.016)
    assert cb.plan_edges(["F 1 0 1920 2 0 2048 5"]) == cb.plan_edges(["Q 1 0 1920 2 0 2048 5"]) - 1
    (tmp_path / "start.txt").unlink()
    out = subprocess_lines(tmp_path)
    assert "SEQ ERROR no start.txt" in out


def subprocess_lines(folder):
    import subprocess
    return subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], cwd=folder, capture_output=True, text=True).stdout


def test_deck_holds_the_start_code():
    """The hold gates give the operating point the code that the sequencer
    starts at: bit k of code 70 (1000110) through OR (1) or AND (0)."""
    env = {"vdd": "1.2", "vref": "0.9", "vcm": "0.6", "corner": "tt", "header": "h", "netlist": "n"}
    text = cb.deck(env, 1e-6, code=70)
    for k in range(7):
        gate = "hor" if (70 >> k) & 1 else "hand"
        assert f"] td{k} {gate}\n" in text
    assert "] td6 hor\n" in cb.deck(env, 1e-6) and "] td1 hand\n" in cb.deck(env, 1e-6)


def test_trim_search_residuals_counts_and_worse():
    """residuals() reads both searches, each of its own strobe count, and
    fails on a missing search, a short one, or a flip outside its span."""
    import trim_search as ts
    first = [(-500, 0), (-20, 1), (-260, 0), (-140, 1)]            # flip in (-260, -140) uV
    train = [(-500, 0), (1548, 1), (524, 1), (12, 1), (-244, 1), (-372, 0), (-308, 1), (-340, 0), (-324, 0)]
    f, last, res = ts.residuals({ts.FIRST: first, ts.LAST: train}, 4)
    assert (f, last, res) == (pytest.approx(0.2), pytest.approx(0.316), pytest.approx(0.06))
    with pytest.raises(cb.BenchError):
        ts.residuals({ts.FIRST: first[:3], ts.LAST: train}, 4)
    with pytest.raises(cb.BenchError):
        ts.residuals({ts.FIRST: first}, 4)
    with pytest.raises(cm.MeasureError):
        ts.residuals({ts.FIRST: [(x, 1) for x, _ in first], ts.LAST: train}, 4)
