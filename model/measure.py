"""Dynamic and static figures of a converter's output codes (product code,
tested in tests/test_measure.py).

Code records
    A text file with one decimal code a line. Blank lines and lines that
    start with '#' are skipped, but one header line `# samples N` must come
    before the first code: it gives the record's length, so that a record cut
    short is found. `read_codes` fails, naming the file and line, on a
    missing or repeated header, a line that is not a plain decimal integer,
    a code outside 0 .. 2**bits - 1, a record shorter or longer than N, or
    an empty file.

Sine-wave figures (IEEE Std 1241, coherent sampling, rectangular window)
    The record holds a whole number of cycles (prime to N, so that each
    sample falls at a phase of its own), so all of the signal falls in one
    bin of the DFT and no window is needed. With P[k]
    the one-sided power of bin k (mean square of that component; bins below
    N/2 counted twice, the DC and N/2 bins once, so the bins sum to the
    record's mean square):
        signal    P[s], s the largest bin other than DC (or the given
                  number of cycles)
        SNDR      P[s] / sum of P[k] over k = 1 .. N/2, k != s     (dB)
        SFDR      P[s] / max of P[k] over k = 1 .. N/2, k != s     (dB)
        THD       sum of P[k] at harmonics 2 .. 10 of s, folded into
                  0 .. N/2 (those falling on DC or on s left out) / P[s]
        ENOB      (SNDR - 1.76) / 6.02, with SNDR at the record's own
                  amplitude (not referred to full scale)
    The figures are refused rather than reported wrong: a record of fewer
    than 64 samples, a signal at DC or at or beyond N/2 (fewer than 2
    samples a period), a constant record, and a record whose signal leaks
    into a neighbouring bin (more than 1e-3 of its power: not coherent).

Histogram DNL and INL (IEEE Std 1241, code density)
    Over the inner codes 1 .. 2**bits - 2 (the end codes collect the
    overdrive and are left out), with H[k] the count of code k and S the
    record's length:
        ramp   DNL[k] = H[k] / mean(H[1 .. 2**bits - 2]) - 1
        sine   transition levels T[k] = -cos(pi * CH[k-1] / S), CH the
               cumulative count (the sine's arcsine law; its amplitude and
               offset drop out of the ratios), code widths
               W[k] = T[k+1] - T[k], DNL[k] = W[k] / mean(W) - 1
        INL[k] = DNL[1] + ... + DNL[k]: the upper transition of code k from
               the line through the first and last transitions (end-point
               fit), in LSB; it is 0 at both ends.
    A missing code reads DNL = -1 exactly. Both ends must be hit and the
    inner codes must average 4 hits or more.

Worst-of picks over draws: lowest, highest and percentile (numpy's default
linear interpolation between order statistics), each refusing an empty list
or a value that is not finite.

Command line: python3 model/measure.py FILE [--ramp | --sine-histogram]
[--bits B] [--cycles C] prints `name = value` lines; exit 1 with the error on
a record that can't be measured.
"""

import argparse
import math
import re
import sys

import numpy as np


class MeasureError(ValueError):
    """A record that a figure cannot be computed from (missing, garbled,
    out of range, too short, not coherent)."""


MIN_SAMPLES = 64          # shortest record for sine figures
LEAK_MAX = 1e-3           # largest power of a bin beside the signal, over the signal's
HARMONICS = range(2, 11)  # harmonics that THD sums
MIN_HITS = 4              # least mean count of the inner codes for a histogram

_CODE = re.compile(r"[+-]?[0-9]+")
_HEADER = re.compile(r"#\s*samples\b(.*)")


def _check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or not 2 <= bits <= 24:
        raise MeasureError(f"bits = {bits!r}: a whole number from 2 to 24")
    return int(bits)


def read_codes(path, bits=10):
    """The codes of a record file, as a numpy int array."""
    bits = _check_bits(bits)
    top = 2 ** bits - 1
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot be read: {err}") from None
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file, no record")
    length, header_line, codes = None, None, []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            header = _HEADER.fullmatch(text)
            if header is None:
                continue
            if length is not None:
                raise MeasureError(f"{path}:{number}: a second '# samples' header (the first on line {header_line})")
            value = header.group(1).strip()
            if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
                raise MeasureError(f"{path}:{number}: header '{text[:60]}' does not give a whole number of samples")
            length, header_line = int(value), number
            continue
        if length is None:
            raise MeasureError(f"{path}:{number}: a code before the '# samples N' header (no header, the record's length is unknown)")
        if not _CODE.fullmatch(text):
            raise MeasureError(f"{path}:{number}: garbled line '{text[:60]}', not a decimal code")
        code = int(text)
        if not 0 <= code <= top:
            raise MeasureError(f"{path}:{number}: code {code} outside 0..{top} for {bits} bits")
        if len(codes) == length:
            raise MeasureError(f"{path}:{number}: more codes than the {length} of the header on line {header_line}")
        codes.append(code)
    if length is None:
        raise MeasureError(f"{path}: no '# samples N' header")
    if len(codes) < length:
        raise MeasureError(f"{path}:{len(lines)}: truncated record, {len(codes)} codes of the {length} of the header on line {header_line}")
    return np.array(codes, dtype=np.int64)


def write_codes(path, codes, bits=10, comments=()):
    """Writes a record file: comment lines ('# ' added), the header, one code a line."""
    values = _record(codes, bits, integer=True)
    lines = [f"# {text}" for text in comments]
    lines.append(f"# samples {len(values)}")
    lines.extend(str(int(c)) for c in values)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def _record(codes, bits, integer):
    """A checked 1-D array of codes 0 .. 2**bits - 1 (whole numbers if integer)."""
    bits = _check_bits(bits)
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record holds a value that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"the record is not a list of codes (shape {values.shape})")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"the record holds a value that is not finite, at sample {int(np.argmin(np.isfinite(values)))}")
    if integer and not np.all(values == np.round(values)):
        raise MeasureError(f"the record holds a code that is not a whole number, at sample {int(np.argmax(values != np.round(values)))}")
    top = 2 ** bits - 1
    outside = (values < 0) | (values > top)
    if outside.any():
        at = int(np.argmax(outside))
        raise MeasureError(f"code {values[at]:g} at sample {at} is outside 0..{top} for {bits} bits")
    return values


def power_spectrum(x):
    """One-sided power of each DFT bin 0 .. N/2 of a record: the mean square
    of that component (a sine of amplitude A reads A**2 / 2)."""
    n = len(x)
    power = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    power[1:(n + 1) // 2] *= 2
    return power


def _signal_bin(power, n, cycles):
    if cycles is None:
        return 1 + int(np.argmax(power[1:]))
    if isinstance(cycles, bool) or not isinstance(cycles, (int, float, np.integer, np.floating)) \
            or not float(cycles).is_integer():
        raise MeasureError(f"cycles = {cycles!r}: a coherent record holds a whole number of cycles")
    s = int(cycles)
    if s <= 0:
        raise MeasureError(f"cycles = {s}: the signal would be at DC")
    if 2 * s >= n:
        raise MeasureError(f"cycles = {s} in {n} samples: fewer than 2 samples a period, the signal aliases")
    return s


def sine_figures(codes, bits=10, cycles=None):
    """SNDR, SFDR and ENOB of a coherent sine record (see the module's text).

    Returns a dict: sndr_db, sfdr_db (dBc), enob (bits), signal_bin,
    amplitude (codes, peak), signal_dbfs (the amplitude against 2**bits / 2),
    and thd_db (dBc) where a harmonic falls on its own bin.
    """
    x = _record(codes, bits, integer=False)
    n = len(x)
    if n < MIN_SAMPLES:
        raise MeasureError(f"{n} samples: too short, a sine record needs {MIN_SAMPLES} or more")
    if np.ptp(x) == 0:
        raise MeasureError(f"constant record (every code {x[0]:g}): no signal")
    power = power_spectrum(x)
    last = len(power) - 1
    s = _signal_bin(power, n, cycles)
    if 2 * s >= n:
        raise MeasureError(f"the largest bin is {s} of {n} samples, at Nyquist: fewer than 2 samples a period")
    signal = power[s]
    if signal <= 0:
        raise MeasureError(f"no power in bin {s}: no sine of {s} cycles in the record")
    beside = max(power[k] for k in (s - 1, s + 1) if 1 <= k <= last)
    if beside > LEAK_MAX * signal:
        raise MeasureError(f"not coherent: bin {s}'s neighbour holds {beside / signal:.2e} of its power "
                           f"(at most {LEAK_MAX:g}); the record needs a whole number of cycles")
    others = np.delete(power[1:], s - 1)
    noise = float(others.sum())
    spur = float(others.max())
    if noise <= 0 or spur <= 0:
        raise MeasureError("no power outside the signal's bin: the figures are unbounded")
    sndr = 10 * math.log10(signal / noise)
    full_scale = (2 ** bits / 2) ** 2 / 2
    figures = {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "signal_bin": s,
        "amplitude": math.sqrt(2 * signal),
        "signal_dbfs": 10 * math.log10(signal / full_scale),
    }
    bins = {harmonic_bin(h * s, n) for h in HARMONICS} - {0, s}
    distortion = float(sum(power[k] for k in bins))
    if bins and distortion > 0:
        figures["thd_db"] = 10 * math.log10(distortion / signal)
    return figures


def harmonic_bin(k, n):
    """The bin 0 .. N/2 that a tone of k cycles in N samples folds into."""
    k %= n
    return n - k if 2 * k > n else k


def code_counts(codes, bits=10):
    """Hits of each code 0 .. 2**bits - 1."""
    values = _record(codes, bits, integer=True)
    return np.bincount(values.astype(np.int64), minlength=2 ** _check_bits(bits))


def histogram_dnl_inl(codes, bits=10, kind="sine"):
    """(dnl, inl) in LSB over codes 1 .. 2**bits - 2, from the histogram of a
    sine (kind 'sine') or of a linear ramp (kind 'ramp'); see the module's text."""
    if kind not in ("sine", "ramp"):
        raise MeasureError(f"kind = {kind!r}: 'sine' or 'ramp'")
    counts = code_counts(codes, bits)
    top = len(counts) - 1
    ends = [code for code in (0, top) if counts[code] == 0]
    if ends:
        raise MeasureError(f"end code {' and '.join(map(str, ends))} never hit: the {kind} does not overdrive "
                           f"both ends, so the inner codes' histogram is not whole")
    inner = counts[1:-1]
    if inner.mean() < MIN_HITS:
        raise MeasureError(f"{inner.mean():.2f} hits a code on average over codes 1..{top - 1}: "
                           f"too few to resolve DNL (at least {MIN_HITS})")
    if kind == "ramp":
        dnl = inner / inner.mean() - 1
    else:
        levels = -np.cos(np.pi * np.cumsum(counts)[:-1] / counts.sum())
        widths = np.diff(levels)
        dnl = widths / widths.mean() - 1
    return dnl, np.cumsum(dnl)


def _values(values):
    try:
        array = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise MeasureError(f"not a list of numbers: {values!r}"[:120]) from None
    if array.size == 0:
        raise MeasureError("nothing to pick from: an empty list")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"a value is not finite: {array[~np.isfinite(array)][0]}")
    return array


def lowest(values):
    """The smallest value (e.g. the worst SNDR of the draws)."""
    return float(_values(values).min())


def highest(values):
    """The largest value (e.g. the worst DNL of the draws)."""
    return float(_values(values).max())


def percentile(values, q):
    """The q-th percentile (0 <= q <= 100), numpy's default linear method: the
    sorted values v[0] <= .. <= v[n-1] at rank r = q/100 * (n - 1), between
    v[floor(r)] and v[ceil(r)] in proportion. The 95th of 100 draws is
    v[94] + 0.05 * (v[95] - v[94])."""
    array = _values(values)
    if isinstance(q, bool) or not isinstance(q, (int, float, np.integer, np.floating)) or not 0 <= q <= 100:
        raise MeasureError(f"percentile {q!r}: a number from 0 to 100")
    return float(np.percentile(array, q))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a code record: sine SNDR/SFDR/ENOB, or histogram DNL/INL.")
    parser.add_argument("file")
    parser.add_argument("--bits", type=int, default=10)
    kind = parser.add_mutually_exclusive_group()
    kind.add_argument("--ramp", action="store_true", help="DNL and INL from a ramp's histogram")
    kind.add_argument("--sine-histogram", action="store_true", help="DNL and INL from a sine's histogram")
    parser.add_argument("--cycles", type=int, help="the sine's cycles in the record (default: the largest bin)")
    args = parser.parse_args(argv)
    try:
        codes = read_codes(args.file, args.bits)
        if args.ramp or args.sine_histogram:
            dnl, inl = histogram_dnl_inl(codes, args.bits, "ramp" if args.ramp else "sine")
            lines = {"dnl_max_lsb": dnl.max(), "dnl_min_lsb": dnl.min(),
                     "inl_max_lsb": inl.max(), "inl_min_lsb": inl.min(),
                     "missing_codes": int(np.count_nonzero(dnl == -1))}
        else:
            lines = sine_figures(codes, args.bits, args.cycles)
    except MeasureError as err:
        print(f"measure: {err}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
