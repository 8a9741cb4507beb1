"""The whole-ADC bench's DC figures, on codes with known answers."""

import pytest

import dcfit


def ideal(v, gain=1.0, offset=0.0):
    """The code of an ideal converter of slope gain * 1023/1.8 and a code offset."""
    return int(round(511.5 + offset + gain * dcfit.SLOPE_IDEAL * v - 0.5))


def test_ideal_codes_fit_within_half_a_code():
    vin = dcfit.dc_inputs()
    codes = [ideal(v) for v in vin]
    got = dcfit.dc_figures(vin, codes)
    assert got["fit_err_lsb"] <= 0.5
    assert abs(got["gain_err_pct"]) < 0.2
    assert got["fs_v"] == pytest.approx(0.9, abs=0.002)


def test_gain_error_sign_and_size():
    vin = dcfit.dc_inputs()
    low = dcfit.dc_figures(vin, [ideal(v, gain=0.98) for v in vin])
    assert low["gain_err_pct"] == pytest.approx(-2.0, abs=0.2)
    assert low["fs_v"] == pytest.approx(0.9 / 0.98, abs=0.003)
    high = dcfit.dc_figures(vin, [ideal(v, gain=1.02) for v in vin])
    assert high["gain_err_pct"] == pytest.approx(2.0, abs=0.2)


def test_a_constant_offset_is_removed_but_seen_at_zero():
    vin = dcfit.dc_inputs()
    got = dcfit.dc_figures(vin, [ideal(v, offset=7) for v in vin])
    assert got["fit_err_lsb"] <= 0.5
    # 7 codes up means the 511/512 transition moves 7 LSB negative.
    assert got["zero_v"] == pytest.approx(-7 * 1.8 / 1023, abs=0.6 * dcfit.LSB_NOMINAL)


@pytest.mark.parametrize("where", [0, 7])
def test_one_wrong_code_is_found_wherever_it_stands(where):
    vin = dcfit.dc_inputs()
    codes = [ideal(v) for v in vin]
    codes[where] += 6
    got = dcfit.dc_figures(vin, codes)
    # An end point has leverage 0.42 among 8 even inputs: 6 codes leave about 3.5 (+-0.5 of rounding).
    assert 2.9 < got["fit_err_lsb"] < 6


def test_inputs_sit_between_nominal_transitions():
    vin = dcfit.dc_inputs()
    assert len(vin) == 8 and min(vin) < -0.79 and max(vin) > 0.79
    for v in vin:
        distance = abs(v / dcfit.LSB_NOMINAL - round(v / dcfit.LSB_NOMINAL))
        assert distance >= 0.25


@pytest.mark.parametrize("vin,codes", [
    ([0.1, 0.2], [500, 600]),                  # too few points
    ([0.1, 0.2, 0.3], [500, 600]),             # lengths differ
    ([0.1, 0.2, float("nan")], [1, 2, 3]),     # not finite
    ([0.1, 0.2, 0.3], [1, 2, 1024]),           # not a 10-bit code
    ([0.1, 0.2, 0.3], [1, 2, "3"]),            # garbled
    ([0.1, 0.1, 0.1], [1, 2, 3]),              # no slope
    ([0.1, 0.2, 0.3], [900, 500, 100]),        # codes fall as the input rises
])
def test_bad_input_raises(vin, codes):
    with pytest.raises(ValueError):
        dcfit.dc_figures(vin, codes)
