"""Measurement functions of the lagaz_comp benches (product code, tested in
tests/test_comp_measure.py). Searches give (input, decision) pairs; the rest
works on sampled waveforms and noise spectra. Nothing here runs a simulator."""

import math

import numpy as np


class MeasureError(ValueError):
    """Input that a figure cannot be computed from (missing, garbled, out of range)."""


def flip_bracket(pairs):
    """(lo, hi): the input at which the decision flips lies between lo, the
    highest input that gave 0, and hi, the lowest that gave 1. Raises
    MeasureError when one decision never occurred (the flip lies outside what
    was searched) or the decisions overlap (not monotonic in the input)."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no decisions")
    for x, c in pairs:
        if c not in (0, 1) or not math.isfinite(x):
            raise MeasureError(f"garbled decision {(x, c)!r}")
    zeros = [x for x, c in pairs if c == 0]
    ones = [x for x, c in pairs if c == 1]
    if not zeros or not ones:
        side = "above" if not ones else "below"
        lo, hi = min(x for x, _ in pairs), max(x for x, _ in pairs)
        raise MeasureError(f"flip point {side} the searched inputs {lo}..{hi}")
    lo, hi = max(zeros), min(ones)
    if lo >= hi:
        raise MeasureError(f"decisions not monotonic in the input: 0 at {lo}, 1 at {hi}")
    return lo, hi


def offset_mv(pairs_uv):
    """Vos in mV from a search in microvolts of v(inp) - v(inn): minus the
    middle of the flip bracket (the comparator adds Vos to its input, so it
    flips at -Vos). Returns (vos_mv, half_width_mv)."""
    lo, hi = flip_bracket(pairs_uv)
    return -(lo + hi) / 2e3, (hi - lo) / 2e3


def trim_range_figures(vos):
    """From {code: Vos in mV} with codes 0, 64, 127 and at least two
    neighbouring codes: the signed range min(Vos(0) - Vos(64),
    Vos(64) - Vos(127)) (negative when the trim runs the wrong way) and the
    largest |Vos(k+1) - Vos(k)| among the neighbouring codes measured (at
    the centre and at both ends where they are given)."""
    for code in (0, 64, 127):
        if code not in vos:
            raise MeasureError(f"no offset at code {code}")
    values = dict(vos)
    for code, v in values.items():
        if not math.isfinite(v):
            raise MeasureError(f"offset at code {code} is {v}")
    range_mv = min(values[0] - values[64], values[64] - values[127])
    steps = [abs(values[k + 1] - values[k]) for k in range(0, 127) if k in values and k + 1 in values]
    if not steps:
        raise MeasureError("no two neighbouring codes")
    return range_mv, max(steps)


def worse_magnitude(*values):
    """The value of largest magnitude, as a magnitude."""
    if not values:
        raise MeasureError("nothing to compare")
    for v in values:
        if v is None or not math.isfinite(v):
            raise MeasureError(f"bad value {v!r}")
    return max(abs(v) for v in values)


def integrated_noise(freq, density, t_int):
    """Input-referred rms noise (same unit as density times sqrt(Hz)) of a
    comparator whose first stage integrates its input for t_int seconds: the
    single-sided density (per sqrt(Hz)) weighted by |sinc(pi f t_int)|^2, the
    power response of a boxcar integration, integrated over the frequencies
    given (trapezoids). White density e gives e/sqrt(2 t_int)."""
    f = np.asarray(freq, dtype=float)
    e = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != e.shape or f.size < 2:
        raise MeasureError("frequency and density must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(e))):
        raise MeasureError("non-finite noise data")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequencies must rise from above 0")
    if not (t_int > 0 and math.isfinite(t_int)):
        raise MeasureError(f"integration time {t_int!r}")
    weight = np.sinc(f * t_int) ** 2      # numpy sinc(x) = sin(pi x)/(pi x)
    y = e ** 2 * weight
    return float(np.sqrt(np.sum((y[1:] + y[:-1]) / 2 * np.diff(f))))


def settle_time(t, v, final, tol, t_from=0.0):
    """First time at or after t_from from which |v - final| stays within tol
    to the end of the record. Raises MeasureError if it never settles."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("time and value must be equal 1-D arrays, time rising")
    if not (tol > 0):
        raise MeasureError("tolerance must be positive")
    outside = np.abs(v - final) > tol
    outside &= t >= t_from
    if outside[-1]:
        raise MeasureError("not settled at the end of the record")
    idx = np.nonzero(outside)[0]
    if idx.size == 0:
        return float(max(t_from, t[0]))
    k = idx[-1]
    # the crossing between the last point outside and the next one inside
    e0, e1 = abs(v[k] - final) - tol, abs(v[k + 1] - final) - tol
    frac = e0 / (e0 - e1) if e0 != e1 else 1.0
    return float(t[k] + frac * (t[k + 1] - t[k]))


def time_constant(t, v, final, hi, lo):
    """Time constant of the approach of v to final: the least-squares slope of
    ln|v - final| against time over the stretch where the error lies between
    hi and lo (hi > lo > 0). Raises MeasureError when the stretch has fewer
    than 3 points or the error does not decay."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasureError("time and value must be equal 1-D arrays")
    if not (hi > lo > 0):
        raise MeasureError("need hi > lo > 0")
    err = np.abs(v - final)
    inside = (err <= hi) & (err >= lo)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than 3 points between the error bounds")
    slope, _ = np.polyfit(t[inside], np.log(err[inside]), 1)
    if not slope < 0:
        raise MeasureError("the error does not decay")
    return float(-1.0 / slope)


def code_step_settling(t, pins, trim_d, codes, t_changes, vdd, fraction=0.25):
    """Settling of trim_d = trim_p - trim_n after each code step.

    t: time; pins: the code pins t6..t0 (one column each, MSB first); codes:
    the code before the first step, then after each; t_changes: when each
    step was started at the source, one per step. Each step's record runs
    from its start to the next one's (the last to the end). It is timed from
    the first crossing of VDD/2 by a pin whose bit changes (the code's change
    at the comparator's pins) to the time from which trim_d stays within
    `fraction` of one code's step of its end value (the mean of the last tenth
    of the record). One code's step is the mean over the codes spanned,
    (end value at the highest code - at the lowest) / (highest - lowest).
    Returns [(from, to, seconds)]. Raises MeasureError on a pin that never
    crosses, an end value of the wrong sign for (2k - 127), or a step that
    does not settle."""
    t = np.asarray(t, dtype=float)
    pins = np.asarray(pins, dtype=float)
    d = np.asarray(trim_d, dtype=float)
    if pins.ndim != 2 or pins.shape != (t.size, 7) or d.shape != t.shape:
        raise MeasureError("pins must be (n, 7) and trim_d (n,) with n time points")
    if len(t_changes) != len(codes) - 1 or len(codes) < 2:
        raise MeasureError("one start time per code step")
    if any(not 0 <= c <= 127 for c in codes):
        raise MeasureError(f"codes out of 0..127: {codes}")
    bounds = list(t_changes) + [t[-1] + 1.0]
    windows, finals = [], {}
    for i in range(1, len(codes)):
        w = (t >= bounds[i - 1]) & (t < bounds[i])
        if np.count_nonzero(w) < 10:
            raise MeasureError(f"step {codes[i - 1]}->{codes[i]}: too few points")
        tw, dw = t[w], d[w]
        tail = tw >= tw[0] + 0.9 * (tw[-1] - tw[0])
        final = float(np.mean(dw[tail]))
        if (2 * codes[i] - 127) * final <= 0:
            raise MeasureError(f"code {codes[i]}: trim_p - trim_n = {final:.4g} V has the wrong sign")
        finals.setdefault(codes[i], final)
        windows.append((i, w, final))
    lo, hi = min(finals), max(finals)
    if hi == lo:
        raise MeasureError("one code only: no step size")
    step = (finals[hi] - finals[lo]) / (hi - lo)
    if not step > 0:
        raise MeasureError(f"trim_p - trim_n does not rise with the code (step {step:.4g} V)")
    out = []
    for i, w, final in windows:
        tw, dw = t[w], d[w]
        changed = [b for b in range(7) if ((codes[i - 1] ^ codes[i]) >> (6 - b)) & 1]
        if not changed:
            raise MeasureError(f"step {codes[i - 1]}->{codes[i]} changes no bit")
        crossings = []
        for b in changed:
            p = pins[w, b] - vdd / 2
            k = np.nonzero(np.sign(p[1:]) != np.sign(p[:-1]))[0]
            if k.size == 0:
                raise MeasureError(f"step {codes[i - 1]}->{codes[i]}: pin t{6 - b} never crosses VDD/2")
            j = k[0]
            crossings.append(tw[j] + (tw[j + 1] - tw[j]) * p[j] / (p[j] - p[j + 1]))
        t_pin = min(crossings)
        settled = settle_time(tw, dw, final, fraction * step, t_from=t_pin)
        out.append((codes[i - 1], codes[i], settled - t_pin))
    return out


def signed_range(vos):
    """From {code: Vos in mV} with codes 0, 64 and 127: the signed trim range
    min(Vos(0) - Vos(64), Vos(64) - Vos(127)), positive when increasing code
    moves the offset negative (as the calibration needs), negative when the
    trim runs the wrong way."""
    for code in (0, 64, 127):
        if code not in vos:
            raise MeasureError(f"no offset at code {code}")
        if vos[code] is None or not math.isfinite(vos[code]):
            raise MeasureError(f"offset at code {code} is {vos[code]!r}")
    return min(vos[0] - vos[64], vos[64] - vos[127])
