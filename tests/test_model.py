import math
from pathlib import Path

import pytest

from nictherm import measure, mismatch, model

CASES = Path(__file__).parent / "cases"
# the case logs hold three temperatures
CASE_TEMPS_C = (-40, 27, 105)


def test_ladder_taps_fill_every_code_at_every_temperature():
    taps = model.ladder_taps((CASES / "model_ladder_tt.log").read_text(), CASE_TEMPS_C)
    for temp in CASE_TEMPS_C:
        assert len(taps[temp]["vlb"]) == 64
    full = taps[27]["vlb"]
    assert full[32] - full[31] == pytest.approx(0.6e-3, rel=0.1)
    assert taps[105]["vlb"][31] - full[31] == pytest.approx(7.9e-5, rel=0.05)
    assert taps[-40]["vlb"][31] < full[31] < taps[105]["vlb"][31]


def test_ladder_taps_refuse_a_missing_code_or_garbled_value():
    text = (CASES / "model_ladder_tt.log").read_text()
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps(text.replace("tap vlb 1 17 =", "tap vlb 1 71 ="), CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps("\n".join(line for line in text.splitlines() if not line.startswith("tap vlb 0 63 ")),
                         CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps(text.replace("tap vh 2 = 0.8", "tap vh 2 = 0.8x"), CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps("", CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps(text)


def test_oscillator_values_by_temperature():
    osc = model.oscillator((CASES / "model_osc_tt.log").read_text(), CASE_TEMPS_C)
    assert osc[-40]["half_period"] == pytest.approx(16.6548e-9)
    assert osc[105]["first_share"] == pytest.approx(0.556568)
    assert osc[-40]["reset_delay"] == osc[27]["reset_delay"] == pytest.approx(3.5598e-9)


def test_oscillator_refuses_an_empty_value_or_missing_reset():
    text = (CASES / "model_osc_tt.log").read_text()
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text.replace("osc half_period 2 = 1.68644E-08", "osc half_period 2 = "), CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text.replace("osc reset_delay", "osc reset"), CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text.replace("1.64062E-08", "1.64062E-05"), CASE_TEMPS_C)
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text)


def test_model_results_are_read_signed():
    found = model.model_results((CASES / "model_run_105.log").read_text())
    assert found["code"] == 184
    assert found["pulse_ns"] > 0
    negative = (CASES / "model_run_105.log").read_text().replace("code = 184", "code = -184")
    assert model.model_results(negative)["code"] == -184
    with pytest.raises(measure.MeasurementError):
        model.model_results(negative.replace("pulse_ns", "pulse"))
    with pytest.raises(measure.MeasurementError):
        model.model_results(negative.replace("code = -184", "code = -1x4"))


def test_code_error_is_the_worse_temperature_in_either_order():
    assert model.code_error_lsb({-40: -159, 105: 184}, {-40: -156, 105: 185}) == 3
    assert model.code_error_lsb({-40: -159, 105: 184}, {-40: -158, 105: 188}) == 4
    assert model.code_error_lsb({-40: 10, 105: 20}, {-40: 12, 105: 20}) == 2
    with pytest.raises(measure.MeasurementError):
        model.code_error_lsb({-40: 1, 105: 2}, {-40: 1})


def test_mismatch_residual_weighs_b_ramp_over_the_pulse_slope():
    # nominal ramp times in ns: the pulse grows 50 ns/C, and the nominal's own trim rounded
    # 0.1% the other way
    nominal = {-40: (6000.0, 9350.0), 27: (8000.0 * 1.001, 8000.0), 60: (9000.0, 7300.0), 105: (10000.0, 6100.0)}
    slope = ((10000.0 - 6100.0) - (6000.0 - 9350.0)) / 145
    # the sample: A 0.2% long at -40 C, B 0.3% long at 105 C, otherwise on the nominal's ratio
    sample = {temp: (ramp_a, ramp_b) for temp, (ramp_a, ramp_b) in nominal.items()}
    sample[-40] = (6000.0 * 1.002, 9350.0)
    sample[105] = (10000.0, 6100.0 * 1.003)
    balance = math.log(1.001)
    residuals = mismatch.model_residuals_c(sample, nominal, balance)
    assert residuals[-40] == pytest.approx(9350.0 / slope * (math.log(1.002) + balance))
    assert residuals[-40] == pytest.approx(0.5605, abs=1e-3)
    assert residuals[105] == pytest.approx(6100.0 / slope * (-math.log(1.003) + balance))
    assert residuals[27] == pytest.approx(8000.0 / slope * balance)
    assert residuals[60] == pytest.approx(7300.0 / slope * balance)
    assert mismatch.worst_c(residuals) == (pytest.approx(residuals[-40]), -40)
    shifted = mismatch.model_residuals_c(sample, nominal, 0.0)
    assert shifted[105] - residuals[105] == pytest.approx(-6100.0 / slope * balance)
    with pytest.raises(measure.MeasurementError):
        mismatch.model_residuals_c(sample, {temp: (ramp_b, ramp_a) for temp, (ramp_a, ramp_b) in nominal.items()}, 0.0)
    with pytest.raises(measure.MeasurementError):
        mismatch.model_residuals_c({-40: sample[-40]}, nominal, 0.0)


def test_worst_residual_in_either_order():
    assert mismatch.worst_c({-40: 0.31, 27: 0.0, 105: -0.42}) == (-0.42, 105)
    assert mismatch.worst_c({-40: -0.42, 27: 0.0, 105: 0.31}) == (-0.42, -40)
    assert mismatch.worst_c({105: 0.2, -40: 0.3}) == (0.3, -40)
    with pytest.raises(measure.MeasurementError):
        mismatch.worst_c({})


def test_parameters_take_calibration_values_from_27_and_taps_by_code():
    frontend = {temp: {"cap_a": 6.4e-12 + temp * 1e-15, "gain_a": 1.0} for temp in (-40, 27, 105)}
    frontend[27].update({"gain_cal_a": 0.99, "r_pair_a": 60e3, "gain_cal_b": 1.01, "r_pair_b": 61e3})
    taps = {temp: {"vh": 0.9 + temp * 1e-6, "vl": 0.3, "vlb": {0: 0.28, 63: 0.32}} for temp in (-40, 27, 105)}
    osc = {temp: {"half_period": 16e-9 + temp * 1e-12} for temp in (-40, 27, 105)}
    values = model.parameters(frontend, taps, osc, 105)
    assert values["cap_a"] == pytest.approx(6.505e-12)
    assert values["gain_cal_a"] == 0.99 and values["r_pair_b"] == 61e3
    assert values["vh"] == pytest.approx(0.900105) and values["vlb_63"] == 0.32
    assert values["half_period"] == pytest.approx(16.105e-9)
    with pytest.raises(KeyError):
        model.parameters(frontend, taps, osc, 60)


def test_parameters_take_the_pair_of_the_calibration_temperature():
    frontend = {temp: {"cap_a": 6.4e-12, "gain_cal_a": 1.0 + temp * 1e-5, "r_pair_a": 60e3 + temp,
                       "gain_cal_b": 1.0 - temp * 1e-5, "r_pair_b": 60e3 - temp} for temp in (-40, 27, 105)}
    frontend[70] = {"cap_a": 6.4e-12}
    taps = {temp: {"vh": 0.9, "vl": 0.3, "vlb": {0: 0.28}} for temp in frontend}
    osc = {temp: {"half_period": 16e-9} for temp in frontend}
    cold = model.parameters(frontend, taps, osc, 70, calibration_temp=-40)
    assert cold["gain_cal_a"] == pytest.approx(0.9996) and cold["r_pair_b"] == 60040
    hot = model.parameters(frontend, taps, osc, 27, calibration_temp=105)
    assert hot["gain_cal_b"] == pytest.approx(0.99895) and hot["r_pair_a"] == 60105
    with pytest.raises(KeyError):
        model.parameters(frontend, taps, osc, 27, calibration_temp=70)


def test_calibrate_then_convert_uses_the_found_trim(tmp_path, fake_model):
    calibration = tmp_path / "cal.txt"
    model.write_parameters(calibration, {"cap_a": 6.5e-12, "cap_b": 6.4e-12})
    hot = tmp_path / "hot.txt"
    model.write_parameters(hot, {"cap_a": 6.6e-12, "cap_b": 6.4e-12})
    found, converted = model.calibrate_then_convert(fake_model, calibration, {105: hot})
    assert found["trim"] == 31
    assert len(found["conversions"]) == 9 and found["conversions"][7] == (31, True, False, 3.2)
    assert "conversions" not in converted[105]
    assert converted[105]["ramp_b_ns"] == pytest.approx(3200 * 0.999)
    assert converted[105]["code"] == round((3300 - 3200 * 0.999) / 16)
    with pytest.raises(measure.MeasurementError):
        model.calibrate_then_convert(fake_model, tmp_path / "missing.txt", {})


def test_model_ramps_feed_each_temperature_from_one_trim(tmp_path, fake_model):
    values = {temp: {"cap_a": 6.4e-12 * (1 + 0.003 * (temp - 27)), "cap_b": 6.41e-12, "gain_cal_a": 1.0,
                     "r_pair_a": 60e3, "gain_cal_b": 1.0, "r_pair_b": 60e3} for temp in mismatch.TEMPS_C}
    taps = {temp: {"vh": 0.9, "vl": 0.3, "vlb": {32: 0.3}} for temp in mismatch.TEMPS_C}
    osc = {temp: {"half_period": 16e-9} for temp in mismatch.TEMPS_C}
    values[27]["r_pair_b"] = 60e3 * (1 - 0.0005)
    trim, ramps, remainder = mismatch.model_ramps(fake_model, tmp_path / "run", values, taps, osc)
    assert trim == 33
    # 3.2 ns on B's 3205 ns ramp, less the pair's 0.05% skew
    assert remainder == pytest.approx(3.2 / (3205 * 1.001) - math.log(1 / 0.9995), rel=1e-6)
    assert set(ramps) == set(mismatch.TEMPS_C)
    assert ramps[105][0] == pytest.approx(3200 * (1 + 0.003 * 78))
    assert ramps[-40][1] == pytest.approx(3205 * 1.001)


def test_model_ramps_calibrate_on_the_pair_of_their_own_temperature(tmp_path, fake_model):
    values = {temp: {"cap_a": 6.4e-12, "cap_b": 6.41e-12} for temp in mismatch.TEMPS_C}
    for temp in (-40, 27, 105):
        values[temp].update({"gain_cal_a": 1.0, "r_pair_a": 60e3, "gain_cal_b": 1.0, "r_pair_b": 60e3})
    values[-40]["r_pair_b"] = 60e3 * (1 - 0.001)
    taps = {temp: {"vh": 0.9, "vl": 0.3, "vlb": {32: 0.3}} for temp in mismatch.TEMPS_C}
    osc = {temp: {"half_period": 16e-9} for temp in mismatch.TEMPS_C}
    _, ramps, remainder = mismatch.model_ramps(fake_model, tmp_path / "cold", values, taps, osc, -40)
    # the fake model's last pair conversion is 3.2 ns, taken on B's ramp at -40 C, less the
    # pair's 0.1% skew there
    assert remainder == pytest.approx(3.2 / ramps[-40][1] - math.log(1 / 0.999), rel=1e-6)
    _, _, plain = mismatch.model_ramps(fake_model, tmp_path / "plain", values, taps, osc)
    assert plain == pytest.approx(3.2 / ramps[27][1], rel=1e-6)


def test_ladder_table_is_linear_between_its_anchors():
    run = {"ladder_vh": 0.9, "ladder_ref_a": 0.6, "ladder_ref_b": 0.6, "ladder_code0": 0.2808,
           "ladder_code63": 0.3186}
    table = mismatch.ladder_table(run)
    assert table["vl"] == pytest.approx(0.3)
    assert table["vlb"][32] == pytest.approx(0.3)
    assert table["vlb"][16] == pytest.approx(0.2904)
    assert table["vlb"][63] == pytest.approx(0.3186)
