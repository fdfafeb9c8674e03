import pytest

from nictherm import measure, mismatch, model
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_ladder_taps_fill_every_code_at_every_temperature():
    taps = model.ladder_taps((CASES / "model_ladder_tt.log").read_text())
    for temp in model.TEMPS_C:
        assert len(taps[temp]["vlb"]) == 64
    full = taps[27]["vlb"]
    assert full[32] - full[31] == pytest.approx(0.6e-3, rel=0.1)
    assert taps[105]["vlb"][31] - full[31] == pytest.approx(7.9e-5, rel=0.05)
    assert taps[-40]["vlb"][31] < full[31] < taps[105]["vlb"][31]


def test_ladder_taps_refuse_a_missing_code_or_garbled_value():
    text = (CASES / "model_ladder_tt.log").read_text()
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps(text.replace("tap vlb 1 17 =", "tap vlb 1 71 ="))
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps("\n".join(line for line in text.splitlines() if not line.startswith("tap vlb 0 63 ")))
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps(text.replace("tap vh 2 = 0.8", "tap vh 2 = 0.8x"))
    with pytest.raises(measure.MeasurementError):
        model.ladder_taps("")


def test_oscillator_values_by_temperature():
    osc = model.oscillator((CASES / "model_osc_tt.log").read_text())
    assert osc[-40]["half_period"] == pytest.approx(16.6548e-9)
    assert osc[105]["first_share"] == pytest.approx(0.556568)
    assert osc[-40]["reset_delay"] == osc[27]["reset_delay"] == pytest.approx(3.5598e-9)


def test_oscillator_refuses_an_empty_value_or_missing_reset():
    text = (CASES / "model_osc_tt.log").read_text()
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text.replace("osc half_period 2 = 1.68644E-08", "osc half_period 2 = "))
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text.replace("osc reset_delay", "osc reset"))
    with pytest.raises(measure.MeasurementError):
        model.oscillator(text.replace("1.64062E-08", "1.64062E-05"))


def test_ramp_integral_of_a_constant_and_a_falling_current():
    voltages = [0.01 * index for index in range(61)]
    assert model.ramp_integral(voltages, [1e-6] * 61, 0.55) == pytest.approx(0.55e6)
    # current falling linearly from 2 to 1 uA over 0.5 V: integral is ln 2 / 2 uA per V
    falling = [2e-6 - 2e-6 * voltage for voltage in voltages]
    assert model.ramp_integral(voltages, falling, 0.5) == pytest.approx(0.5e6 * 0.6931, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        model.ramp_integral(voltages[10:], [1e-6] * 51, 0.55)
    with pytest.raises(measure.MeasurementError):
        model.ramp_integral(voltages, [-1e-6] * 61, 0.55)


def test_free_ramps_need_both_channels_at_every_temperature():
    lines = [f"ramp {channel} {temp} = {7e-6 + 1e-8 * temp:.6e}" for temp in (-40, 27, 105) for channel in "ab"]
    found = model.free_ramps("\n".join(lines))
    assert found[("b", 105.0)] == pytest.approx(8.05e-6)
    assert found[("a", -40.0)] == pytest.approx(6.6e-6)
    with pytest.raises(measure.MeasurementError):
        model.free_ramps("\n".join(lines[:-1]))
    with pytest.raises(measure.MeasurementError):
        model.free_ramps("\n".join(lines[:-1] + ["ramp b 105 = "]))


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


def test_mismatch_residual_against_the_nominal_slope():
    # logs of the ramp time ratio, scaled by 1e4 to read like ns
    nominal = {-40: -2650.0, 27: 5.0, 105: 3100.0}
    # slope 39.66 ns/C; a sample 80 ns late at -40 C and 40 ns early at 105 C, balanced at 27
    sample = {-40: -2730.0 + 5.0, 27: 0.0, 105: 3060.0 + 5.0}
    residuals = mismatch.model_residuals_c(sample, nominal)
    slope = (3100.0 + 2650.0) / 145
    assert residuals[-40] == pytest.approx(-75 / slope + 5 / slope)
    assert residuals[27] == pytest.approx(0.0)
    assert residuals[105] == pytest.approx(-35 / slope + 5 / slope)
    with pytest.raises(measure.MeasurementError):
        mismatch.model_residuals_c(sample, {-40: 3100.0, 27: 5.0, 105: -2650.0})


def test_ladder_table_is_linear_between_its_anchors():
    run = {"ladder_vh": 0.9, "ladder_ref_a": 0.6, "ladder_ref_b": 0.6, "ladder_code0": 0.2808,
           "ladder_code63": 0.3186}
    table = mismatch.ladder_table(run)
    assert table["vl"] == pytest.approx(0.3)
    assert table["vlb"][32] == pytest.approx(0.3)
    assert table["vlb"][16] == pytest.approx(0.2904)
    assert table["vlb"][63] == pytest.approx(0.3186)
