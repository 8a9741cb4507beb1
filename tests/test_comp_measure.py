"""Tests of benches/compmeasure.py: offsets from searches, trim range and
step, the worse of two residuals, integrated noise, settling and time
constants."""

import math

import numpy as np
import pytest

import compmeasure as cm


def search(vos_uv, x0, s0, n):
    """Decisions of an ideal comparator with offset vos_uv under the
    sequencer's binary search (cmp = 1 when x + vos > 0, x then steps down)."""
    pairs, x, s = [], x0, s0
    for _ in range(n):
        c = 1 if x + vos_uv > 0 else 0
        pairs.append((x, c))
        x = x - s if c else x + s
        s //= 2
    return pairs


@pytest.mark.parametrize("vos_uv", [1234, -1234, 40000, -40000, 7])
def test_offset_sign_and_size(vos_uv):
    vos_mv, half = cm.offset_mv(search(vos_uv, 0, 65536, 14))
    assert abs(vos_mv - vos_uv / 1e3) <= half + 1e-9
    assert half <= 0.0161
    assert math.copysign(1, vos_mv) == math.copysign(1, vos_uv)


def test_flip_bracket_known():
    assert cm.flip_bracket([(0, 1), (-100, 0), (-50, 1), (-75, 0)]) == (-75, -50)


def test_flip_outside_search_raises():
    with pytest.raises(cm.MeasureError, match="above"):
        cm.flip_bracket([(0, 0), (100, 0), (150, 0)])
    with pytest.raises(cm.MeasureError, match="below"):
        cm.flip_bracket([(0, 1), (-100, 1)])


def test_non_monotonic_and_garbled_raise():
    with pytest.raises(cm.MeasureError, match="monotonic"):
        cm.flip_bracket([(0, 1), (10, 0)])
    with pytest.raises(cm.MeasureError):
        cm.flip_bracket([(0, 2), (10, 0)])
    with pytest.raises(cm.MeasureError):
        cm.flip_bracket([])
    with pytest.raises(cm.MeasureError):
        cm.flip_bracket([(float("nan"), 1), (10, 0)])


def test_trim_range_signed_and_step():
    vos = {0: 40.0, 63: 0.7, 64: 0.0, 65: -0.6, 127: -38.0}
    rng, step = cm.trim_range_figures(vos)
    assert rng == pytest.approx(38.0)          # the smaller side
    assert step == pytest.approx(0.7)          # |Vos(64) - Vos(63)| beats 0.6
    rng2, _ = cm.trim_range_figures({0: 38.0, 63: 0.6, 64: 0.0, 65: -0.7, 127: -40.0})
    assert rng2 == pytest.approx(38.0)
    # a trim that runs the wrong way reads negative
    rev, _ = cm.trim_range_figures({0: -40.0, 63: -0.7, 64: 0.0, 65: 0.7, 127: 40.0})
    assert rev == pytest.approx(-40.0)
    # steps at the ends count, in both orders of size (design review T2)
    ends = {0: 40.0, 1: 38.9, 63: 0.6, 64: 0.0, 65: -0.6, 126: -39.2, 127: -40.0}
    assert cm.trim_range_figures(ends)[1] == pytest.approx(1.1)
    ends.update({1: 39.3, 126: -38.8})
    assert cm.trim_range_figures(ends)[1] == pytest.approx(1.2)


def test_trim_range_missing_raises():
    with pytest.raises(cm.MeasureError):
        cm.trim_range_figures({0: 40.0, 64: 0.0, 63: 0.7})
    with pytest.raises(cm.MeasureError):
        cm.trim_range_figures({0: 40.0, 64: 0.0, 127: -40.0})       # no neighbours
    with pytest.raises(cm.MeasureError):
        cm.trim_range_figures({0: float("nan"), 63: 1, 64: 0.0, 127: -40.0})


def test_worse_magnitude_both_orders():
    assert cm.worse_magnitude(0.3, -0.5) == pytest.approx(0.5)
    assert cm.worse_magnitude(-0.5, 0.3) == pytest.approx(0.5)
    assert cm.worse_magnitude(0.6, -0.2) == pytest.approx(0.6)
    with pytest.raises(cm.MeasureError):
        cm.worse_magnitude()
    with pytest.raises(cm.MeasureError):
        cm.worse_magnitude(0.1, None)


def test_integrated_noise_white():
    f = np.logspace(3, 13, 4001)
    e = np.full_like(f, 10e-9)                 # 10 nV/rtHz
    t = 1e-9
    got = cm.integrated_noise(f, e, t)
    assert got == pytest.approx(10e-9 / math.sqrt(2 * t), rel=0.02)
    # twice the integration time: sqrt(2) less noise
    assert cm.integrated_noise(f, e, 2 * t) == pytest.approx(got / math.sqrt(2), rel=0.02)


def test_integrated_noise_bad_input():
    f = np.logspace(3, 9, 10)
    with pytest.raises(cm.MeasureError):
        cm.integrated_noise(f, np.ones(9), 1e-9)
    with pytest.raises(cm.MeasureError):
        cm.integrated_noise(f[::-1], np.ones(10), 1e-9)
    with pytest.raises(cm.MeasureError):
        cm.integrated_noise(f, np.ones(10), 0.0)
    e = np.ones(10)
    e[3] = np.nan
    with pytest.raises(cm.MeasureError):
        cm.integrated_noise(f, e, 1e-9)


def test_settle_and_time_constant():
    t = np.linspace(0, 5e-6, 50001)
    tau = 300e-9
    v = 0.6 - 0.6 * np.exp(-t / tau)
    assert cm.time_constant(t, v, 0.6, 10e-3, 0.1e-3) == pytest.approx(tau, rel=1e-3)
    # |v - 0.6| = 0.6 exp(-t/tau) = 0.1 mV at t = tau ln(6000)
    assert cm.settle_time(t, v, 0.6, 0.1e-3) == pytest.approx(tau * math.log(6000), rel=1e-3)
    # a rising and a falling approach give the same time
    assert cm.settle_time(t, 1.2 - v, 0.6, 0.1e-3) == pytest.approx(tau * math.log(6000), rel=1e-3)


def test_settle_failures():
    t = np.linspace(0, 1e-6, 101)
    v = np.sin(t * 2e7)
    with pytest.raises(cm.MeasureError):
        cm.settle_time(t, v, 0.0, 1e-3)
    with pytest.raises(cm.MeasureError):
        cm.time_constant(t, np.full_like(t, 0.5), 0.0, 1e-2, 1e-3)   # no points between the bounds
    with pytest.raises(cm.MeasureError):
        cm.time_constant(t, 0.6 + 1e-3 * np.exp(t / 1e-7), 0.6, 1e-1, 1e-3)  # grows
    with pytest.raises(cm.MeasureError):
        cm.settle_time(t[:1], v[:1], 0.0, 1e-3)


def _code_record(codes, t_changes, taus, delta=0.5e-3, vdd=1.2, dt=1e-9, t_end=None, pin_delay=0.1e-9):
    """Pins and trim_p - trim_n for a code sequence: each step an exponential
    of its own tau from the pins' change (the source's start plus pin_delay)."""
    t_end = t_end or t_changes[-1] + 2e-6
    t = np.arange(0, t_end, dt)
    pins = np.zeros((t.size, 7))
    d = np.full(t.size, (2 * codes[0] - 127) * delta)
    for i, tc in enumerate([0.0] + list(t_changes)):
        code = codes[i]
        start = tc + (pin_delay if i else 0.0)
        on = t >= start
        for b in range(7):
            pins[on, b] = vdd * ((code >> (6 - b)) & 1)
        if i:
            before = (2 * codes[i - 1] - 127) * delta
            after = (2 * code - 127) * delta
            d[on] = after + (before - after) * np.exp(-(t[on] - start) / taus[i - 1])
    return t, pins, d


def test_code_step_settling_known_taus():
    """Exponentials of known tau: the time to a quarter of a code's step is
    tau ln(|move| / (step / 4)), from the pins' change, for a 32-code move,
    the crossbar's swap and a one-code move."""
    codes = [64, 32, 64, 63, 64]
    t_changes = [100e-9, 2.1e-6, 4.1e-6, 6.1e-6]
    taus = [90e-9, 60e-9, 30e-9, 45e-9]
    t, pins, d = _code_record(codes, t_changes, taus)
    res = cm.code_step_settling(t, pins, d, codes, t_changes, 1.2)
    assert [(a, b) for a, b, _ in res] == [(64, 32), (32, 64), (64, 63), (63, 64)]
    step = 1e-3
    for (a, b, s), tau in zip(res, taus):
        expected = tau * math.log(abs(b - a) * step / (step / 4))
        assert s == pytest.approx(expected, rel=0.02, abs=2e-9)
    # a factor of 2 in tau doubles the time, and it is timed from the pins
    t, pins, d = _code_record(codes, t_changes, [2 * x for x in taus], pin_delay=20e-9)
    res2 = cm.code_step_settling(t, pins, d, codes, t_changes, 1.2)
    for (_, _, s1), (_, _, s2) in zip(res, res2):
        assert s2 == pytest.approx(2 * s1, rel=0.03)


def test_code_step_settling_failures():
    codes = [64, 32]
    t_changes = [100e-9]
    t, pins, d = _code_record(codes, t_changes, [90e-9])
    with pytest.raises(cm.MeasureError):       # one code only: no step size
        cm.code_step_settling(t, pins, d, codes, t_changes, 1.2)
    codes = [64, 32, 96]
    t_changes = [100e-9, 2.1e-6]
    t, pins, d = _code_record(codes, t_changes, [90e-9, 90e-9])
    with pytest.raises(cm.MeasureError):       # a reversed trim: wrong sign
        cm.code_step_settling(t, pins, -d, codes, t_changes, 1.2)
    stuck = pins.copy()
    stuck[:, 1] = 0.0                          # t5 never moves
    with pytest.raises(cm.MeasureError):
        cm.code_step_settling(t, stuck, d, codes, t_changes, 1.2)
    t, pins, d = _code_record(codes, t_changes, [90e-9, 3e-6])   # not settled
    with pytest.raises(cm.MeasureError):
        cm.code_step_settling(t, pins, d, codes, t_changes, 1.2)
    with pytest.raises(cm.MeasureError):
        cm.code_step_settling(t, pins[:, :6], d, codes, t_changes, 1.2)


def test_signed_range_known_and_reversed():
    # the smaller side wins, in both orders of size
    assert cm.signed_range({0: 41.0, 64: 1.0, 127: -37.0}) == pytest.approx(38.0)
    assert cm.signed_range({0: 39.0, 64: 1.0, 127: -40.0}) == pytest.approx(38.0)
    # a trim that runs the wrong way reads negative, whichever side is larger
    assert cm.signed_range({0: -40.0, 64: 1.0, 127: 43.0}) == pytest.approx(-42.0)
    assert cm.signed_range({0: -38.0, 64: -1.0, 127: 40.0}) == pytest.approx(-41.0)
    # one end reversed (half the trim broken) reads negative too
    assert cm.signed_range({0: 40.0, 64: 0.0, 127: 2.0}) == pytest.approx(-2.0)


def test_signed_range_from_searches():
    """Offsets found by the sequencer's searches (1 mV brackets) give the
    range to about 1 mV."""
    vos = {}
    for code, vos_uv, x0, s0, n in ((64, 3300, 0, 16384, 6), (0, 45100, -3300, 32768, 7),
                                    (127, -38700, 0, 65536, 8)):
        vos[code], half = cm.offset_mv(search(vos_uv, x0, s0, n))
        assert half <= 0.513
    assert cm.signed_range(vos) == pytest.approx(min(45.1 - 3.3, 3.3 + 38.7), abs=1.03)


def test_signed_range_missing_or_garbled_raises():
    with pytest.raises(cm.MeasureError):
        cm.signed_range({0: 40.0, 64: 0.0})
    with pytest.raises(cm.MeasureError):
        cm.signed_range({0: 40.0, 64: float("nan"), 127: -40.0})
    with pytest.raises(cm.MeasureError):
        cm.signed_range({0: 40.0, 64: None, 127: -40.0})
