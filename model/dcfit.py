"""DC linearity of the eight conversions of the whole-ADC bench.

A least-squares line  code = a + b * vin  is fitted to the codes read on
`dvalid`; the figures are

    fit_err_lsb  = max_i | code_i - (a + b * vin_i) |            (in codes)
    gain_err_pct = 100 * (b / b_ideal - 1),  b_ideal = 1023 / 1.8 V
    fs_v         = 512 / b       (half the span of 1024 codes: the converter's
                                  own full scale, +-fs_v, IEEE Std 1241 sense)
    zero_v       = (511.5 - a) / b   (input at the 511/512 transition)

The specification's nominal LSB is 1.8 V / 1024.
"""

import math

LSB_NOMINAL = 1.8 / 1024
SLOPE_IDEAL = 1023 / 1.8
CODES = 1024


def _checked(vin, codes):
    vin, codes = list(vin), list(codes)
    if len(vin) != len(codes):
        raise ValueError(f"{len(vin)} inputs but {len(codes)} codes")
    if len(vin) < 3:
        raise ValueError(f"a line through {len(vin)} points says nothing of linearity")
    for v in vin:
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"input {v!r} is not a finite number")
    for c in codes:
        if not isinstance(c, int) or isinstance(c, bool) or not 0 <= c < CODES:
            raise ValueError(f"code {c!r} is not a 10-bit code")
    if len(set(vin)) < 2:
        raise ValueError("all inputs are equal: no slope")
    return vin, codes


def fit_line(vin, codes):
    """(a, b) of the least-squares line code = a + b * vin."""
    vin, codes = _checked(vin, codes)
    n = len(vin)
    mv, mc = sum(vin) / n, sum(codes) / n
    sxx = sum((v - mv) ** 2 for v in vin)
    sxy = sum((v - mv) * (c - mc) for v, c in zip(vin, codes))
    b = sxy / sxx
    return mc - b * mv, b


def dc_figures(vin, codes):
    """The bench's figures for inputs vin (V, differential) and their codes."""
    a, b = fit_line(vin, codes)
    if b <= 0:
        raise ValueError(f"the fitted slope {b:g} code/V is not positive: codes fall as the input rises")
    residuals = [c - (a + b * v) for v, c in zip(vin, codes)]
    return {
        "fit_err_lsb": max(abs(r) for r in residuals),
        "gain_err_pct": 100 * (b / SLOPE_IDEAL - 1),
        "fs_v": 512 / b,
        "zero_v": (511.5 - a) / b,
    }


def dc_inputs(count=8, span=0.8):
    """`count` differential inputs spread evenly over +-span, each moved to the
    middle of a nominal code (0.5 LSB from the nearest nominal transition, which
    lie at whole multiples of the nominal LSB, the 511/512 one at 0 V)."""
    if count < 2 or not 0 < span < 0.9:
        raise ValueError("need two or more inputs inside +-0.9 V")
    out = []
    for i in range(count):
        v = -span + 2 * span * i / (count - 1)
        out.append((math.floor(v / LSB_NOMINAL) + 0.5) * LSB_NOMINAL)
    return out
