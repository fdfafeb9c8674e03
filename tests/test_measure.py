import pytest

from nictherm.measure import (MeasurementError, code_shift_c, decode_bits, error_max_c, errors_c,
                              read_figures, resolution_c_per_lsb, two_point_fit)

LINE = {-40.0: -200, 0.0: -80, 27.0: 1, 70.0: 130, 105.0: 235}


def test_fit_slope_and_intercept():
    slope, intercept = two_point_fit(LINE)
    assert slope == pytest.approx(145 / 435)
    assert slope * -200 + intercept == pytest.approx(-40)


def test_error_of_a_bowed_line_has_its_sign():
    bowed = dict(LINE)
    bowed[27.0] += 6
    errors = errors_c(bowed)
    assert errors[-40.0] == pytest.approx(0)
    assert errors[27.0] == pytest.approx(errors_c(LINE)[27.0] + 6 * 145 / 435)
    assert errors[27.0] > 0
    bowed[27.0] -= 12
    assert errors_c(bowed)[27.0] < 0


def test_error_max_takes_the_worst_in_either_order():
    first = dict(LINE, **{})
    first[0.0] += 3
    first[70.0] -= 1
    second = dict(LINE)
    second[0.0] += 1
    second[70.0] -= 3
    assert error_max_c(first) == pytest.approx(abs(errors_c(first)[0.0]))
    assert error_max_c(second) == pytest.approx(abs(errors_c(second)[70.0]))


def test_resolution_catches_a_factor_of_two():
    assert resolution_c_per_lsb(LINE) == pytest.approx(40 / 120)
    half = {temp: code // 2 for temp, code in LINE.items()}
    assert resolution_c_per_lsb(half) == pytest.approx(2 * 40 / 120, rel=0.02)


def test_resolution_picks_the_worst_interval_in_either_order():
    coarse_cold = dict(LINE)
    coarse_cold[0.0] = -170
    assert resolution_c_per_lsb(coarse_cold) == pytest.approx(40 / 30)
    coarse_hot = dict(LINE)
    coarse_hot[70.0] = 220
    assert resolution_c_per_lsb(coarse_hot) == pytest.approx(35 / 15)


def test_resolution_refuses_a_falling_code():
    falling = dict(LINE)
    falling[70.0] = -300
    with pytest.raises(MeasurementError):
        resolution_c_per_lsb(falling)
    with pytest.raises(MeasurementError):
        resolution_c_per_lsb({temp: -code for temp, code in LINE.items()})


def test_code_shift_worst_of_both_ends():
    slope = 0.3
    assert code_shift_c({-40.0: 10, 105.0: 20}, {-40.0: 14, 105.0: 21}, slope) == pytest.approx(1.2)
    assert code_shift_c({-40.0: 10, 105.0: 20}, {-40.0: 11, 105.0: 16}, slope) == pytest.approx(1.2)
    assert code_shift_c({-40.0: 10}, {-40.0: 7}, -slope) == pytest.approx(0.9)


def test_code_shift_refuses_unmatched_temperatures():
    with pytest.raises(MeasurementError):
        code_shift_c({-40.0: 1}, {105.0: 1}, 0.3)
    with pytest.raises(MeasurementError):
        code_shift_c({}, {}, 0.3)


def test_decode_bits_lsb_first_and_signed():
    vdd = 1.2
    assert decode_bits([1.2, 0, 0, 0], vdd) == 1
    assert decode_bits([0, 0, 0, 1.2], vdd) == -8
    assert decode_bits([0, 0, 0, 1.2], vdd, signed=False) == 8
    assert decode_bits([1.2] * 12, vdd) == -1
    assert decode_bits([0, 1.2, 1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0], vdd) == 6


def test_decode_bits_refuses_mid_levels_and_missing_bits():
    with pytest.raises(MeasurementError):
        decode_bits([1.2, 0.6, 0], 1.2)
    with pytest.raises(MeasurementError):
        decode_bits([], 1.2)
    with pytest.raises(MeasurementError):
        decode_bits([1.2, None], 1.2)


def test_read_figures_takes_the_last_and_fails_on_missing_or_garbled():
    text = "noise\nfine = 31\nfine = 33\ncode = -12\n"
    assert read_figures(text, ["fine", "code"]) == {"fine": 33.0, "code": -12.0}
    with pytest.raises(MeasurementError):
        read_figures(text, ["fine", "ready"])
    with pytest.raises(MeasurementError):
        read_figures("code = 1.2.3\n", ["code"])
    with pytest.raises(MeasurementError):
        read_figures("code = nan\n", ["code"])
