"""Tests of the Lagaz model (model/lagaz_model.py) and of the sampling
switch's fit (benches/modelbench.py), with known answers; no simulator runs.
Inputs: tests/cases/cdac_small.spice and cdac_small_swapped.spice (written by
tests/cases/make_cdac_netlists.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import lagaz_model as lm  # noqa: E402
import measure  # noqa: E402
import modelbench  # noqa: E402

CASES = ROOT / "tests" / "cases"
VREF, VCM = 0.9, 0.6


def ideal_array(top_bit=8):
    """Two halves of 2^top_bit .. 1 units and a dummy each, drivers as lagaz_cdac's."""
    groups = []
    for k in range(top_bit, -1, -1):
        groups.append(lm.Group(f"ba{k}", ("dn", k), 1, [1.3225] * 2 ** k, [4.6] * 2 ** k))
        groups.append(lm.Group(f"bb{k}", ("up", k), 0, [1.3225] * 2 ** k, [4.6] * 2 ** k))
    groups.append(lm.Group("vref", None, 1, [1.3225], [4.6]))
    groups.append(lm.Group("vss", None, 0, [1.3225], [4.6]))
    return lm.ArrayNetlist(groups, 2 ** (top_bit + 2))


def nominal(array):
    return lm.draw_side(array), lm.draw_side(array)


def test_ideal_array_gives_ideal_codes():
    array = ideal_array()
    params = lm.Params(VREF, VCM, cp_f=0.0)
    lsb = 2 * VREF / 1024
    k = np.arange(-512, 512)
    codes = lm.convert((k + 0.5) * lsb, 0.0, array, nominal(array), params)
    assert list(codes) == list(k + 512)
    # just below and just above each transition (511/512 at 0 V)
    t = np.arange(-511, 512) * lsb
    assert list(lm.convert(t - 1e-6, 0.0, array, nominal(array), params)) == list(np.arange(0, 1023))
    assert list(lm.convert(t + 1e-6, 0.0, array, nominal(array), params)) == list(np.arange(1, 1024))


def test_ideal_array_sndr_through_measure():
    array = ideal_array()
    params = lm.Params(VREF, VCM, cp_f=0.0)
    fs = lm.full_scale_v(array, params)
    assert fs == pytest.approx(0.9, rel=1e-12)
    vin, slope = lm.coherent_sine(4096, 2039, fs * 10 ** (-0.09 / 20), 1e6)
    figs = measure.sine_figures(lm.convert(vin, slope, array, nominal(array), params), bits=10, cycles=2039)
    assert 61.9 <= figs["sndr_db"] <= 62.0


def test_known_cp_gives_known_full_scale():
    array = ideal_array()
    c_side = lm.draw_side(array).c_side_f
    params = lm.Params(VREF, VCM, cp_f=0.015 * c_side)
    fs = lm.full_scale_v(array, params)
    assert fs == pytest.approx(0.9 / 1.015, rel=1e-12)
    # the transitions follow: +-511 LSB of that full scale are the last ones
    lsb = fs / 512
    assert lm.convert([511 * lsb - 1e-6, 511 * lsb + 1e-6], 0.0, array, nominal(array), params).tolist() == [1022, 1023]
    assert lm.convert([-511 * lsb - 1e-6, -511 * lsb + 1e-6], 0.0, array, nominal(array), params).tolist() == [0, 1]
    # an input at the ideal (Cp = 0) 1000th transition reads about 1.5 % lower
    code = int(lm.convert([488 * 2 * VREF / 1024 + 1e-6], 0.0, array, nominal(array), params)[0])
    assert code == 512 + math.floor(488 * 1.015)


def test_ktc_rms_known_value():
    assert lm.ktc_rms_v(1e-12, 27.0) == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=1e-12)
    assert lm.ktc_rms_v(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)


def test_ktc_noise_in_the_conversion():
    """An input one rms of the differential kT/C noise above a transition reads
    the upper code with probability Phi(1) = 0.841 (each side sqrt(kT/C))."""
    array = ideal_array()
    params = lm.Params(VREF, VCM, cp_f=0.0, temp_c=27.0)
    sigma = math.sqrt(2) * lm.ktc_rms_v(lm.draw_side(array).c_side_f, 27.0)
    lsb = 2 * VREF / 1024
    vin = np.full(40000, 100 * lsb + sigma)
    codes = lm.convert(vin, 0.0, array, nominal(array), params, np.random.default_rng(5))
    assert set(codes.tolist()) <= {611, 612}
    assert np.mean(codes == 612) == pytest.approx(0.8413, abs=0.006)


def test_comparator_offset_moves_transitions():
    array = ideal_array()
    lsb = 2 * VREF / 1024
    params = lm.Params(VREF, VCM, cp_f=0.0, vos_v=0.3 * lsb)
    # the comparator adds vos to its input: the 0 V transition moves to -0.3 LSB
    assert lm.convert([-0.2 * lsb, -0.4 * lsb], 0.0, array, nominal(array), params).tolist() == [512, 511]


def test_read_array_small_netlist():
    array = lm.read_array((CASES / "cdac_small.spice").read_text(), "cdac_small")
    assert array.units == 64 and array.bits == 6
    for k in range(5):
        (a,), (b,) = array.by_pin("dn", k), array.by_pin("up", k)
        assert (a.net, a.start, len(a.areas_um2)) == (f"ba{k}", 1, 2 ** k)
        assert (b.net, b.start, len(b.areas_um2)) == (f"bb{k}", 0, 2 ** k)
    assert sorted((g.net, g.start) for g in array.groups if g.pin is None) == [("vref", 1), ("vss", 0)]
    assert array.groups[0].areas_um2[0] == pytest.approx(1.3225)


def test_swapped_weights_read_and_hurt():
    good = lm.read_array((CASES / "cdac_small.spice").read_text(), "cdac_small")
    bad = lm.read_array((CASES / "cdac_small_swapped.spice").read_text(), "cdac_small")
    assert len(bad.by_pin("dn", 3)[0].areas_um2) == 4
    assert len(bad.by_pin("dn", 2)[0].areas_um2) == 8
    assert len(bad.by_pin("up", 3)[0].areas_um2) == 8
    params = lm.Params(VREF, VCM, cp_f=0.0)
    fs = lm.full_scale_v(good, params)
    assert lm.full_scale_v(bad, params) == pytest.approx(fs)
    out = {}
    for name, array in (("good", good), ("bad", bad)):
        ramp, zero = lm.ramp(fs, 64, bits=6)
        dnl, _ = measure.histogram_dnl_inl(lm.convert(ramp, zero, array, nominal(array), params), bits=6, kind="ramp")
        vin, slope = lm.coherent_sine(1024, 509, fs * 10 ** (-0.09 / 20), 1e6)
        sndr = measure.sine_figures(lm.convert(vin, slope, array, nominal(array), params), bits=6, cycles=509)["sndr_db"]
        out[name] = (float(np.max(np.abs(dnl))), sndr)
    assert out["good"][0] < 0.05
    assert out["bad"][0] > 0.9
    assert out["good"][1] == pytest.approx(6.02 * 6 + 1.76, abs=0.5)
    assert out["bad"][1] < out["good"][1] - 3


def test_mismatch_draws_have_the_kit_sigma():
    """Each unit its own draw: a group of n units of area A has a relative
    sigma of 1 %/sqrt(A)/sqrt(n)."""
    array = ideal_array()
    rng = np.random.default_rng(11)
    msb = [i for i, g in enumerate(array.groups) if g.pin == ("dn", 8)][0]
    lsb = [i for i, g in enumerate(array.groups) if g.pin == ("dn", 0)][0]
    c_u = lm.unit_capacitance_f(1.3225, 4.6)
    draws = [lm.draw_side(array, rng) for _ in range(3000)]
    rel_msb = np.std([d.caps_f[msb] for d in draws]) / (256 * c_u)
    rel_lsb = np.std([d.caps_f[lsb] for d in draws]) / c_u
    assert rel_lsb == pytest.approx(0.01 / math.sqrt(1.3225), rel=0.06)
    assert rel_msb == pytest.approx(0.01 / math.sqrt(1.3225) / 16, rel=0.06)


def test_held_value_of_the_switch_fit():
    params = lm.Params(VREF, VCM, cp_f=0.0, boot=(1e-3, 0.99, 0.02, -0.05, 2e-9))
    assert lm.held_v(0.2, 1e5, params) == pytest.approx(1e-3 + 0.198 + 0.02 * 0.04 - 0.05 * 0.008 + 2e-4)


def test_boot_fit_recovers_known_terms():
    t = np.arange(32) * 1e-6 + 375e-9
    w = 2 * math.pi * 15 / 32e-6
    u, du = 0.44 * np.sin(w * t), 0.44 * w * np.cos(w * t)
    truth = (-3e-3, 0.9989, 1.3e-3, -1.2e-3, -1.0e-9)
    held = truth[0] + truth[1] * u + truth[2] * u ** 2 + truth[3] * u ** 3 + truth[4] * du
    coef, rms = modelbench.boot_fit(u, du, held)
    assert coef == pytest.approx(truth, rel=1e-6, abs=1e-12)
    assert rms < 1e-12


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no complete .subckt"),
    (".subckt cdac_small top dn[0] up[0] vref vdd vss\nXC0 top b0 cap_cmim w=1.15u l=1.15u m=2\n.ends\n", "m=2"),
    (".subckt cdac_small top dn[0] up[0] vref vdd vss\nXC0 top b0 cap_cmim w=1.15u l=1.15u m=1\n.ends\n", "not driven by one inverter"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(lm.ModelError, match=message.replace("[", r"\[")):
        lm.read_array(text, "cdac_small")


def test_one_pin_on_two_nets_fails():
    text = (CASES / "cdac_small.spice").read_text().replace("XMPA2 ba2 dn[2]", "XMPA2 ba2 dn[3]").replace(
        "XMNA2 ba2 dn[2]", "XMNA2 ba2 dn[3]")
    with pytest.raises(lm.ModelError, match="drives two nets"):
        lm.read_array(text, "cdac_small")


def test_code_centres_of_the_ideal_array():
    """Code k spans [(k-512), (k-511)] LSB (511/512 at 0 V): its centre is at k-511.5 LSB."""
    array = ideal_array()
    params = lm.Params(VREF, VCM, cp_f=0.0)
    lsb = 2 * VREF / 1024
    for k, near in ((44, -467.3), (511, -0.2), (512, 0.3), (980, 468.9)):
        code, centre, lower, upper = lm.code_centre(near * lsb, array, nominal(array), params)
        assert code == k
        assert lower == pytest.approx((k - 512) * lsb, abs=1e-12)
        assert upper == pytest.approx((k - 511) * lsb, abs=1e-12)
        assert centre == pytest.approx((k - 511.5) * lsb, abs=1e-12)
        assert lm.transition_margin_lsb(centre, lower, upper) == pytest.approx(0.5, abs=1e-9)


def test_code_centres_follow_cp():
    """With Cp = 1.5 % of C_side the codes are fs/512 wide, fs = 0.9 V/1.015."""
    array = ideal_array()
    c_side = lm.draw_side(array).c_side_f
    params = lm.Params(VREF, VCM, cp_f=0.015 * c_side)
    lsb = 0.9 / 1.015 / 512
    code, centre, lower, upper = lm.code_centre(0.8, array, nominal(array), params)
    assert code == 512 + math.floor(0.8 / lsb)
    assert centre == pytest.approx((code - 511.5) * lsb, abs=1e-12)
    assert upper - lower == pytest.approx(lsb, rel=1e-9)


def test_transition_margin_is_the_nearer_side():
    # 0.1 LSB above the lower transition, and 0.1 LSB below the upper one: both 0.1
    assert lm.transition_margin_lsb(1.1, 1.0, 2.0) == pytest.approx(0.1)
    assert lm.transition_margin_lsb(1.9, 1.0, 2.0) == pytest.approx(0.1)
    assert lm.transition_margin_lsb(1.3, 1.0, 2.0) == pytest.approx(0.3)
    assert lm.transition_margin_lsb(1.7, 1.0, 2.0) == pytest.approx(0.3)


@pytest.mark.parametrize("args", [(2.1, 1.0, 2.0), (0.9, 1.0, 2.0), (1.5, 2.0, 1.0), (float("nan"), 1.0, 2.0)])
def test_transition_margin_outside_its_code_fails(args):
    with pytest.raises(lm.ModelError):
        lm.transition_margin_lsb(*args)


def test_code_centre_fails_on_end_codes_and_garbled_inputs():
    array = ideal_array()
    params = lm.Params(VREF, VCM, cp_f=0.0)
    with pytest.raises(lm.ModelError, match="end code"):
        lm.code_centre(0.95, array, nominal(array), params)
    with pytest.raises(lm.ModelError, match="finite"):
        lm.code_centre(float("nan"), array, nominal(array), params)


def _deck_times(deck, name):
    for line in deck.splitlines():
        if line.startswith(f"meas tran {name} "):
            return float(line.split("at=")[1])
    raise AssertionError(f"no meas {name}")


def test_cp_deck_reads_the_tops_at_the_strobes_around_the_msb_step():
    """The tops are read just before the b9 and the b8 strobes (the clock's
    falls in cycles 6 and 7, strobe = NOT clk AND en), and hi[8] moves between
    the two reads, on the rising edge of cycle 7, after en has risen."""
    env = {"vdd": "1.2", "vref": "0.9", "vcm": "0.6", "corner": "tt", "header": "h.spice", "netlist": "n.spice"}
    deck = modelbench.cp_deck(env)
    period = modelbench.PERIOD
    t0, t1 = _deck_times(deck, "r0_9p"), _deck_times(deck, "r0_8p")
    assert (t0, t1) == (_deck_times(deck, "r0_9n"), _deck_times(deck, "r0_8n"))
    assert t0 == pytest.approx(6.5 * period - 0.1e-9, abs=1e-12)
    assert t1 == pytest.approx(7.5 * period - 0.1e-9, abs=1e-12)
    assert _deck_times(deck, "v0_9p") == pytest.approx(6.5 * period + modelbench.CP_KICK_S, abs=1e-12)
    assert _deck_times(deck, "r1_8n") == pytest.approx(modelbench.FRAME + 7.5 * period - 0.1e-9, abs=1e-12)
    pulse = next(line for line in deck.splitlines() if line.startswith("Vclk "))
    words = pulse.split("PULSE(")[1].rstrip(")").split()
    v_high, delay, width, per = float(words[1]), float(words[2]), float(words[5]), float(words[6])
    assert (v_high, delay, per) == (1.2, 0.0, pytest.approx(period))
    assert delay + 0.1e-9 + width == pytest.approx(period / 2, abs=1e-12)   # high in the first half

    def first_rise(source):
        line = next(item for item in deck.splitlines() if item.startswith(f"{source} "))
        nums = [float(x) for x in line.split("PWL(")[1].rstrip(")").split()]
        points = list(zip(nums[::2], nums[1::2]))
        return next(t for (t, v), (_, w) in zip(points, points[1:]) if w > v) if points[0][1] == 0 else None

    t_hi8, t_en = first_rise("Vhi8"), first_rise("Ven")
    assert t0 < t_hi8 < t1 and t_hi8 == pytest.approx(7 * period, abs=0.2e-9)
    assert t_en == pytest.approx(6 * period, abs=0.2e-9)
    t_lo8 = first_rise("Vlo8")
    assert t_lo8 == pytest.approx(modelbench.FRAME + 7 * period, abs=0.2e-9)
    # +vin in frame 0 (b9 = 1 with hi[8]), -vin in frame 1 (b9 = 0 with lo[8])
    assert "Vinp vinp_s 0 PWL(0.000000e+00 0.82 " in deck and "Vinn vinn_s 0 PWL(0.000000e+00 0.38 " in deck


def _cp_reads(ratio, s, k, c, vin=0.8, vref=0.9, moved=512, units=1024, held_gain=0.999):
    step = vref * moved / (units * (1 + ratio))
    h = held_gain * vin
    r = {"r0_9": h, "r0_8": h - step, "r1_9": -h, "r1_8": -h + step}
    for f, sign in ((0, 1), (1, -1)):
        for b in (9, 8):
            r[f"v{f}_{b}"] = s * r[f"r{f}_{b}"] + sign * k * vin + c
    return r


def test_cp_solve_recovers_cp_scale_and_kick():
    reads = _cp_reads(0.0273, 0.991, 1.1e-3, 2e-4)
    ratio, hi8, lo8, s, k = modelbench.cp_solve(reads, 0.9, 512, 512, 1024, 0.8)
    assert ratio == pytest.approx(0.0273, rel=1e-9)
    assert (hi8, lo8) == (pytest.approx(-0.9 * 0.5 / 1.0273), pytest.approx(0.9 * 0.5 / 1.0273))
    assert s == pytest.approx(0.991, rel=1e-9)
    assert k == pytest.approx(1.1e-3, rel=1e-6)      # the comparator's own kick (c) drops out
    # a kick against the input reads negative
    assert modelbench.cp_solve(_cp_reads(0.0273, 0.991, -1.1e-3, 0.0), 0.9, 512, 512, 1024, 0.8)[4] == pytest.approx(-1.1e-3, rel=1e-6)


def test_cp_solve_fails_on_swapped_steps_and_garbled_reads():
    reads = _cp_reads(0.0273, 0.991, 1.1e-3, 0.0)
    # hi[8] and lo[8] swapped: each frame's step moves the other way
    swapped = dict(reads, r0_8=2 * reads["r0_9"] - reads["r0_8"], r1_8=2 * reads["r1_9"] - reads["r1_8"])
    with pytest.raises(modelbench.cb.BenchError, match="must move"):
        modelbench.cp_solve(swapped, 0.9, 512, 512, 1024, 0.8)
    with pytest.raises(modelbench.cb.BenchError, match="Cp/C_side"):
        modelbench.cp_solve(dict(reads, r1_8=reads["r1_8"] * 0.5), 0.9, 512, 512, 1024, 0.8)
    with pytest.raises(KeyError):
        modelbench.cp_solve({k: v for k, v in reads.items() if k != "v1_9"}, 0.9, 512, 512, 1024, 0.8)
