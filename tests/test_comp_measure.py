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
