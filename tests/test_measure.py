"""Tests of model/measure.py on records with known answers: ideal and noisy
quantized sines, a planted harmonic, ramps and sines through converters with
planted missing and wide codes, record files good and bad, the worst-of
picks, and records that must be refused. The large records are made here
with fixed seeds; the small files are in tests/cases/."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure as ms

CASES = Path(__file__).resolve().parent / "cases"
MODEL = Path(__file__).resolve().parents[1] / "model" / "measure.py"
M = 1024  # codes of 10 bits


def sine(n, cycles, amplitude, centre=512.0, phase=0.0):
    return centre + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def ideal_codes(x, bits=10):
    """The ideal quantizer: code k for k <= x < k + 1 (transitions at whole
    numbers), clipped to the ends."""
    return np.clip(np.floor(x), 0, 2 ** bits - 1).astype(np.int64)


def levels(widths=None):
    """Transition levels T[1] .. T[1023] of a 10-bit converter whose inner
    codes 1..1022 are 1 LSB wide except {code: width}; T[1] = 1."""
    w = np.ones(M - 2)
    for code, width in (widths or {}).items():
        w[code - 1] = width
    return 1 + np.concatenate([[0.0], np.cumsum(w)])


def convert(x, t):
    """The code of each input through transition levels t (as many levels at or below x)."""
    return np.searchsorted(t, x, side="right")


def ramp(per_code=16):
    """A ramp from -2 to 1026 LSB (3 LSB beyond the ideal first and last
    transitions, at 1 and 1023), per_code samples an LSB, offset half a step
    so that no sample sits on a level."""
    return np.arange(-2 * per_code, (M + 2) * per_code) / per_code + 0.5 / per_code


# 1. Ideal quantizer. 6.02 * 10 + 1.76 = 61.96 dB is the ideal quantizer's
# SNDR for a full-scale sine (noise q^2/12). The amplitude is 511.5 LSB, the
# sine spans 0.5 .. 1023.5 LSB, 0.5 LSB inside both ends of the floor
# quantizer's 0 .. 1024, so no sample clips at any phase; it is -0.008 dB
# of full scale, so the textbook figure is 61.96 dB here too. With N = 4096
# and a cycle count prime to N the samples are those of one period at every
# phase, in another order, so each such record gives the same figure:
# 62.005 dB (run of this quantizer in python3 with numpy for 1, 13, 67, 2039
# and 2047 cycles; 61.947 at 512 - 1e-9, 61.857 at 511 LSB).
@pytest.mark.parametrize("cycles", [2039, 67])
def test_ideal_quantizer_sndr(cycles):
    got = ms.sine_figures(ideal_codes(sine(4096, cycles, 511.5)))
    assert got["signal_bin"] == cycles
    assert got["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert got["enob"] == pytest.approx(10.0, abs=0.02)
    assert got["amplitude"] == pytest.approx(511.5, abs=0.5)
    assert got["signal_dbfs"] == pytest.approx(20 * math.log10(511.5 / 512), abs=0.01)
    assert got["sfdr_db"] > got["sndr_db"] + 10


# 2. White noise of sigma = 2 LSB before quantization: SNDR = 10 log10(Ps /
# (q^2/12 + sigma^2)) = 44.68 dB for 490 LSB. The noise dominates, so twice
# its power would read 2.97 dB lower. N = 16384 (8191 cycles, prime) makes
# the noise estimate's spread about 0.05 dB (20 seeds of this record: 0.047
# dB standard deviation), so 0.2 dB is four of it.
def test_noisy_sine_sndr():
    n, amplitude, sigma = 16384, 490.0, 2.0
    noise = np.random.default_rng(1).normal(0.0, sigma, n)
    codes = ideal_codes(sine(n, 8191, amplitude, phase=0.3) + noise)
    assert 0 < codes.min() and codes.max() < M - 1  # no clipping
    expect = 10 * math.log10((amplitude ** 2 / 2) / (1 / 12 + sigma ** 2))
    got = ms.sine_figures(codes)
    assert got["sndr_db"] == pytest.approx(expect, abs=0.2)
    assert got["enob"] == pytest.approx((expect - 1.76) / 6.02, abs=0.04)


# 3. A 3rd harmonic at -60 dBc (amplitude 1e-3 of the fundamental) on a
# 16-bit quantizer (quantization about 98 dB below the signal, far under the
# spur): SFDR 60 dB and THD -60 dBc. Near Nyquist the harmonic folds: 3 * 2039
# = 6117 cycles in 4096 samples falls in bin 6117 - 4096 = 2021.
@pytest.mark.parametrize("cycles,folded", [(67, 201), (2039, 2021)])
def test_sfdr_of_a_third_harmonic(cycles, folded):
    n, amplitude = 4096, 30000.0
    x = sine(n, cycles, amplitude, centre=32768.0) + 1e-3 * amplitude * np.sin(2 * np.pi * 3 * cycles * np.arange(n) / n)
    got = ms.sine_figures(ideal_codes(x, 16), bits=16)
    assert ms.harmonic_bin(3 * cycles, n) == folded
    assert got["sfdr_db"] == pytest.approx(60.0, abs=0.5)
    assert got["thd_db"] == pytest.approx(-60.0, abs=0.5)
    assert got["sndr_db"] == pytest.approx(60.0, abs=0.5)


def test_sfdr_takes_the_largest_spur_and_thd_sums_them():
    # 2nd at -70 dBc and 3rd at -60 dBc: SFDR from the 3rd, THD from both,
    # 10 log10(1e-7 + 1e-6) = -59.59 dBc.
    n, amplitude, k = 4096, 30000.0, 67
    t = 2 * np.pi * k * np.arange(n) / n
    x = 32768 + amplitude * (np.sin(t) + math.sqrt(1e-7) * np.sin(2 * t) + 1e-3 * np.sin(3 * t))
    got = ms.sine_figures(ideal_codes(x, 16), bits=16, cycles=k)
    assert got["sfdr_db"] == pytest.approx(60.0, abs=0.5)
    assert got["thd_db"] == pytest.approx(-59.59, abs=0.3)


# 4. Missing codes. Through a converter whose codes 100, 511 and 700 have no
# width (the ramp steps over them), a ramp of 16 samples an LSB gives 0 hits
# there and 16 elsewhere: DNL -1 at exactly those codes and 1022/1019 - 1 =
# +0.003 at the other 1019 inner codes; INL falls by 1 at each and ends at 0.
def test_ramp_with_missing_codes():
    missing = [100, 511, 700]
    codes = convert(ramp(), levels({c: 0 for c in missing}))
    dnl, inl = ms.histogram_dnl_inl(codes, kind="ramp")
    assert len(dnl) == len(inl) == M - 2
    assert list(np.flatnonzero(dnl == -1.0) + 1) == missing
    others = np.delete(dnl, [c - 1 for c in missing])
    assert np.allclose(others, 1022 / 1019 - 1, atol=1e-12)
    for c in missing:
        assert inl[c - 1] - inl[c - 2] == pytest.approx(-1.0)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


# The same in a sine's histogram: 2**18 samples of 12345 cycles (prime to the
# length) from 2 LSB below the first transition to 9 above the last (its
# centre off the middle: the arcsine law drops amplitude and offset). A run
# of this record reads |DNL| <= 0.008 at the other codes.
def test_sine_histogram_with_a_missing_code():
    codes = convert(sine(2 ** 18, 12345, 516.0, centre=515.0, phase=0.1), levels({300: 0}))
    dnl, inl = ms.histogram_dnl_inl(codes, kind="sine")
    assert list(np.flatnonzero(dnl == -1.0) + 1) == [300]
    assert np.abs(np.delete(dnl, 299)).max() < 0.03
    assert inl[299] - inl[298] == pytest.approx(-1.0, abs=0.03)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


# 5. A wide code: code 400 two LSB wide, and code 800 half an LSB. Ramp: 32
# and 8 hits against 16, the mean width 1022.5/1022 LSB, so DNL +0.999 at
# code 400 (never -1: a sign swap shows), -0.50 at 800, -0.0005 elsewhere;
# INL rises by the DNL at code 400.
def test_ramp_with_a_wide_and_a_narrow_code():
    codes = convert(ramp(), levels({400: 2.0, 800: 0.5}))
    dnl, inl = ms.histogram_dnl_inl(codes, kind="ramp")
    mean = 1022.5 / 1022
    assert dnl[399] == pytest.approx(2 / mean - 1, abs=1e-12)
    assert dnl[799] == pytest.approx(0.5 / mean - 1, abs=1e-12)
    assert np.allclose(np.delete(dnl, [399, 799]), 1 / mean - 1, atol=1e-12)
    assert inl[399] - inl[398] == pytest.approx(2 / mean - 1)


def test_sine_histogram_with_a_wide_code():
    codes = convert(sine(2 ** 18, 12345, 520.0, phase=0.1), levels({400: 2.0}))
    dnl, _ = ms.histogram_dnl_inl(codes, kind="sine")
    assert dnl[399] == pytest.approx(1.0, abs=0.03)
    assert np.abs(np.delete(dnl, 399)).max() < 0.03


def test_both_histograms_read_a_known_spread_of_widths():
    # Widths 1 + 0.2 * N(0, 1) (seed 7): each histogram must give every code's
    # own width over the mean width, less 1.
    widths = 1 + 0.2 * np.random.default_rng(7).normal(size=M - 2)
    t = levels({c: widths[c - 1] for c in range(1, M - 1)})
    truth = widths / widths.mean() - 1
    ramp_dnl, _ = ms.histogram_dnl_inl(convert(ramp(64) * widths.mean(), t), kind="ramp")
    assert np.abs(ramp_dnl - truth).max() < 0.03
    x = sine(2 ** 18, 12345, 530.0 * widths.mean(), centre=1 + (M - 2) * widths.mean() / 2, phase=0.1)
    sine_dnl, sine_inl = ms.histogram_dnl_inl(convert(x, t), kind="sine")
    assert np.abs(sine_dnl - truth).max() < 0.05
    assert np.abs(sine_inl - np.cumsum(truth)).max() < 0.1


def test_histogram_refusals():
    # a ramp that stops 1 LSB inside each end, a sine that does not reach
    # them, 2 hits a code, an unknown kind
    with pytest.raises(ms.MeasureError, match="end code 0 and 1023"):
        ms.histogram_dnl_inl(np.repeat(np.arange(1, M - 1), 16), kind="ramp")
    with pytest.raises(ms.MeasureError, match="end code"):
        ms.histogram_dnl_inl(ideal_codes(sine(2 ** 16, 4001, 500.0)), kind="sine")
    with pytest.raises(ms.MeasureError, match="too few"):
        ms.histogram_dnl_inl(np.repeat(np.arange(M), 2), kind="ramp")
    with pytest.raises(ms.MeasureError, match="kind"):
        ms.histogram_dnl_inl(np.repeat(np.arange(M), 16), kind="triangle")


# 6. Files.
def test_good_file_reads():
    codes = ms.read_codes(CASES / "measure_good.txt")
    assert codes.dtype.kind == "i"
    assert list(codes) == [0, 1023, 511, 512, 7, 3, 1000, 0]


@pytest.mark.parametrize("name,line,words", [
    ("measure_truncated.txt", 7, "truncated record, 5 codes of the 8"),
    ("measure_blank_code.txt", 6, "truncated record, 3 codes of the 4"),
    ("measure_long.txt", 6, "more codes than the 3"),
    ("measure_garbled_12a.txt", 4, "garbled line '12a'"),
    ("measure_garbled_3p5.txt", 4, "garbled line '3.5'"),
    ("measure_garbled_quotes.txt", 4, "garbled line '\"\"'"),
    ("measure_code_1024.txt", 4, "code 1024 outside 0..1023"),
    ("measure_code_minus1.txt", 4, "code -1 outside 0..1023"),
    ("measure_no_header.txt", 2, "before the '# samples N' header"),
    ("measure_bad_header.txt", 2, "does not give a whole number"),
])
def test_bad_files_fail_naming_file_and_line(name, line, words):
    with pytest.raises(ms.MeasureError) as err:
        ms.read_codes(CASES / name)
    assert f"{name}:{line}: " in str(err.value)
    assert words in str(err.value)


def test_empty_and_absent_files_fail():
    with pytest.raises(ms.MeasureError, match="measure_empty.txt: empty file"):
        ms.read_codes(CASES / "measure_empty.txt")
    with pytest.raises(ms.MeasureError, match="cannot be read"):
        ms.read_codes(CASES / "measure_absent.txt")


def test_header_only_and_second_header(tmp_path):
    only = tmp_path / "only.txt"
    only.write_text("# samples 2\n")
    with pytest.raises(ms.MeasureError, match="0 codes of the 2"):
        ms.read_codes(only)
    twice = tmp_path / "twice.txt"
    twice.write_text("# samples 2\n5\n# samples 2\n6\n")
    with pytest.raises(ms.MeasureError, match="twice.txt:3: a second"):
        ms.read_codes(twice)


def test_write_then_read(tmp_path):
    path = tmp_path / "record.txt"
    codes = ideal_codes(sine(256, 7, 500.0))
    ms.write_codes(path, codes, comments=["made by a test"])
    assert path.read_text().startswith("# made by a test\n# samples 256\n")
    assert np.array_equal(ms.read_codes(path), codes)
    assert np.array_equal(ms.read_codes(path, bits=12), codes)
    with pytest.raises(ms.MeasureError, match="outside 0..1023"):
        ms.write_codes(path, [1, 1024])
    with pytest.raises(ms.MeasureError, match="whole number"):
        ms.write_codes(path, [1, 2.5])
    with pytest.raises(ms.MeasureError, match="outside 0..255"):
        ms.read_codes(path, bits=8)


# 7. Worst-of picks, unequal values in both orders. The 95th percentile of
# [3, 1, 2] by linear interpolation: rank 0.95 * 2 = 1.9 between 2 and 3, 2.9.
@pytest.mark.parametrize("values", [[3, 1, 2], [2, 1, 3], [1, 3, 2]])
def test_picks_in_any_order(values):
    assert ms.lowest(values) == 1
    assert ms.highest(values) == 3
    assert ms.percentile(values, 95) == pytest.approx(2.9)
    assert ms.percentile(values, 50) == pytest.approx(2.0)
    assert ms.percentile(values, 0) == 1 and ms.percentile(values, 100) == 3


def test_percentile_of_100_draws():
    # draws 1..100 in a shuffled order: rank 94.05, 95 + 0.05 * (96 - 95)
    draws = np.random.default_rng(3).permutation(np.arange(1, 101))
    assert ms.percentile(list(draws), 95) == pytest.approx(95.05)
    assert ms.lowest(-draws) == -100 and ms.highest(-draws) == -1


@pytest.mark.parametrize("pick", [ms.lowest, ms.highest, lambda v: ms.percentile(v, 95)])
@pytest.mark.parametrize("values", [[], [1.0, float("nan"), 2.0], [float("inf"), 1.0], ["a", 1]])
def test_picks_refuse_empty_and_not_finite(pick, values):
    with pytest.raises(ms.MeasureError):
        pick(values)


@pytest.mark.parametrize("q", [-1, 101, float("nan"), None])
def test_percentile_refuses_a_bad_rank(q):
    with pytest.raises(ms.MeasureError):
        ms.percentile([1, 2, 3], q)


# 8. Records that must be refused.
@pytest.mark.parametrize("codes,cycles,words", [
    (ideal_codes(sine(63, 5, 500.0)), None, "too short"),
    (ideal_codes(sine(4096, 2039, 500.0)), 2048, "fewer than 2 samples a period"),
    (ideal_codes(sine(4096, 2039, 500.0)), 3000, "fewer than 2 samples a period"),
    (ideal_codes(sine(4096, 2039, 500.0)), 0, "at DC"),
    (ideal_codes(sine(4096, 2039, 500.0)), 2039.5, "whole number of cycles"),
    (ideal_codes(512 + 500 * (-1.0) ** np.arange(4096) + sine(4096, 67, 100.0, centre=0)), None, "at Nyquist"),
    (ideal_codes(sine(4096, 67.5, 500.0)), None, "not coherent"),
    (ideal_codes(sine(4096, 67.05, 500.0)), None, "not coherent"),
    (np.full(4096, 512), None, "constant record"),
    (np.array([0, 1023] * 2048), 1024, "no power in bin 1024"),
    (np.tile([0, 0, 1023, 1023], 1024), None, "no power outside"),
    (np.full(4096, 1024), None, "outside 0..1023"),
])
def test_sine_refusals(codes, cycles, words):
    with pytest.raises(ms.MeasureError, match=words):
        ms.sine_figures(codes, cycles=cycles)


# The command line.
def test_command_line(tmp_path):
    good = tmp_path / "sine.txt"
    ms.write_codes(good, ideal_codes(sine(4096, 67, 511.5)))
    run = subprocess.run([sys.executable, str(MODEL), str(good)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "sndr_db = 62.00" in run.stdout and "signal_bin = 67" in run.stdout
    ramp_file = tmp_path / "ramp.txt"
    ms.write_codes(ramp_file, convert(ramp(), levels({100: 0})))
    run = subprocess.run([sys.executable, str(MODEL), str(ramp_file), "--ramp"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "dnl_min_lsb = -1.0000" in run.stdout and "missing_codes = 1" in run.stdout
    run = subprocess.run([sys.executable, str(MODEL), str(CASES / "measure_truncated.txt")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "measure_truncated.txt:7: truncated record" in run.stderr


@pytest.mark.parametrize("n", [64, 65])
def test_power_spectrum_bins_sum_to_the_mean_square(n):
    # Parseval, with the DC and N/2 bins counted once and the others twice,
    # for an even and an odd length; a sine of amplitude 3 reads 4.5 in its bin.
    x = np.random.default_rng(5).normal(size=n)
    assert ms.power_spectrum(x).sum() == pytest.approx(np.mean(x ** 2), rel=1e-12)
    assert ms.power_spectrum(sine(n, 5, 3.0, centre=0.0))[5] == pytest.approx(4.5, rel=1e-12)
