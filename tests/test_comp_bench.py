"""Tests of the parsing parts of benches/compbench.py (the sequencer's
lines, printed figures, the plan's length, mismatch tags)."""

import pytest

import compbench as cb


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
