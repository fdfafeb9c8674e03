import math
from pathlib import Path

import pytest

from nictherm import mismatch
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SLOPE_S_PER_C = 8e-6 * 0.0054


def nominal_run():
    run = {"vdd": 1.2, "cap_a": 6.4e-12, "cap_b": 6.4e-12,
           "ladder_ref_a": 0.6, "ladder_ref_b": 0.6, "ladder_code0": 0.28}
    for channel, coefficient in (("a", 0.0031), ("b", -0.0023)):
        run[f"i_{channel}_cal_t27"] = 10e-6
        run[f"v_{channel}_cal_t27"] = 0.6
        for temp in mismatch.TEMPS_C:
            ramp_s = 8e-6 * (1 + coefficient * (temp - 27))
            tag = f"{channel}_t{temp}"
            run[f"i_{tag}"] = 10e-6
            run[f"v_{tag}"] = 0.6
            run[f"ref_{tag}"] = 0.6
            run[f"vth_{tag}"] = 0.55
            run[f"mirror_{tag}"] = 6.4e-12 * 0.55 / ramp_s
            run[f"leak_{tag}"] = 0.0
    return run


def with_step(run, step):
    run = dict(run)
    run["ladder_code63"] = run["ladder_code0"] + 63 * step * run["ladder_ref_b"]
    return run


def amplifier_offset_sample(nominal, threshold_a):
    """B forces 0.6% low everywhere, so its current and mirror follow, and A's inverter moves."""
    sample = dict(nominal)
    for key in [key for key in sample if key.startswith(("v_b_", "i_b_", "mirror_b_"))]:
        sample[key] *= 0.994
    for temp, factor in threshold_a.items():
        sample[f"vth_a_t{temp}"] *= factor
    return sample


# a step that makes six units cancel the 0.6% exactly
EXACT_STEP = (1 / 0.994 - 1) / 6


def test_known_offset_is_trimmed_and_the_drift_is_left():
    nominal = with_step(nominal_run(), EXACT_STEP)
    values = mismatch.evaluate(amplifier_offset_sample(nominal, {-40: 1.002}), nominal)
    weight_cold = 8e-6 * (1 + 0.0023 * 67) / SLOPE_S_PER_C
    weight_mid = 8e-6 / SLOPE_S_PER_C
    assert values["trim_code"] == 26
    assert values["amplifiers_before_27_c"] == pytest.approx(weight_mid * math.log(0.994), rel=1e-6)
    assert values["amplifiers_before_27_c"] == pytest.approx(-1.1145, abs=1e-3)
    assert values["amplifiers_drift_m40_c"] == pytest.approx(0, abs=1e-9)
    assert values["inverters_drift_m40_c"] == pytest.approx(weight_cold * math.log(1.002), rel=1e-6)
    assert values["terms_residual_m40_c"] == pytest.approx(0.4270, abs=1e-3)
    assert values["terms_residual_27_c"] == pytest.approx(0, abs=1e-9)
    assert values["terms_residual_c"] == pytest.approx(0.4270, abs=1e-3)
    assert values["offset_before_units"] == pytest.approx(-6, abs=1e-6)
    assert values["trim_margin_units"] == pytest.approx(26, abs=1e-6)


def test_terms_add_up_to_the_residual():
    nominal = with_step(nominal_run(), 0.001)
    sample = amplifier_offset_sample(nominal, {-40: 1.001, 105: 0.999})
    sample["cap_b"] *= 1.0007
    sample["mirror_a_t105"] *= 0.998
    sample["v_a_cal_t27"] *= 0.9995  # pair half a reads 0.05% low
    values = mismatch.evaluate(sample, nominal)
    for tag in ("m40", "27", "105"):
        parts = [values[f"{name}_drift_{tag}_c"] for name in mismatch.TERMS]
        parts += [values[f"pair_drift_{tag}_c"], values[f"trim_left_{tag}_c"]]
        assert sum(parts) == pytest.approx(values[f"terms_residual_{tag}_c"], abs=1e-9)
    assert values["pair_before_27_c"] == pytest.approx(8e-6 / SLOPE_S_PER_C * math.log(0.9995), rel=1e-6)


def test_hot_leakage_on_b_reads_cold():
    nominal = with_step(nominal_run(), 0.001)
    sample = dict(nominal)
    sample["leak_b_t105"] = 0.005 * nominal["mirror_b_t105"]
    sample["mirror_b_t105"] = 0.995 * nominal["mirror_b_t105"]
    values = mismatch.evaluate(sample, nominal)
    weight_hot = 8e-6 * (1 - 0.0023 * 78) / SLOPE_S_PER_C
    assert values["trim_code"] == 32
    assert values["mirrors_drift_105_c"] == pytest.approx(0, abs=1e-9)
    assert values["leakage_drift_105_c"] == pytest.approx(-weight_hot * math.log(1 / 0.995), rel=1e-6)
    assert values["terms_residual_c"] == pytest.approx(0.7617, abs=1e-3)


def test_worst_temperature_in_either_order():
    nominal = with_step(nominal_run(), EXACT_STEP)
    hot_worse = mismatch.evaluate(amplifier_offset_sample(nominal, {-40: 1.002, 105: 0.997}), nominal)
    assert hot_worse["terms_residual_105_c"] < 0
    assert hot_worse["terms_residual_c"] == pytest.approx(abs(hot_worse["terms_residual_105_c"]))
    assert hot_worse["terms_residual_c"] == pytest.approx(0.4566, abs=1e-3)
    cold_worse = mismatch.evaluate(amplifier_offset_sample(nominal, {-40: 1.003, 105: 0.998}), nominal)
    assert cold_worse["terms_residual_c"] == pytest.approx(cold_worse["terms_residual_m40_c"])
    assert cold_worse["terms_residual_c"] == pytest.approx(0.6401, abs=1e-3)


def test_trim_rounds_to_nearest_and_stops_at_the_ends():
    step = 0.001
    def offset(units):
        return mismatch.trim_lengthening(units, step)
    assert mismatch.trim_search(offset(2.4), step) == 2
    assert mismatch.trim_search(offset(2.6), step) == 3
    assert mismatch.trim_search(offset(-2.6), step) == -3
    assert mismatch.trim_search(offset(40), step) == 31
    assert mismatch.trim_search(offset(-40), step) == -32
    assert mismatch.trim_margin_units(-40) == -8
    assert mismatch.trim_margin_units(40) == -9
    assert mismatch.trim_margin_units(0) == 31


def test_sensing_resistor_spread_stays_after_the_trim():
    nominal = with_step(nominal_run(), 0.001)
    sample = dict(nominal)
    # res_b 0.3% high: B's current and mirror fall with it, the pair does not see it
    for temp in mismatch.TEMPS_C:
        for key in (f"i_b_t{temp}", f"mirror_b_t{temp}"):
            sample[key] = nominal[key] / 1.003
    values = mismatch.evaluate(sample, nominal)
    weight_cold = 8e-6 * (1 + 0.0023 * 67) / SLOPE_S_PER_C
    assert values["trim_code"] == 32
    assert values["resistors_before_27_c"] == pytest.approx(-8e-6 / SLOPE_S_PER_C * math.log(1.003), rel=1e-6)
    assert values["resistors_drift_m40_c"] == pytest.approx(-weight_cold * math.log(1.003), rel=1e-6)
    assert values["mirrors_drift_m40_c"] == pytest.approx(0, abs=1e-9)
    assert values["terms_residual_m40_c"] == pytest.approx(values["resistors_drift_m40_c"], abs=1e-9)
    assert values["terms_residual_c"] == pytest.approx(0.6402, abs=1e-3)
    flipped = dict(nominal)
    for temp in mismatch.TEMPS_C:
        flipped[f"i_a_t{temp}"] = nominal[f"i_a_t{temp}"] / 1.003
        flipped[f"mirror_a_t{temp}"] = nominal[f"mirror_a_t{temp}"] / 1.003
    assert mismatch.evaluate(flipped, nominal)["resistors_drift_m40_c"] == pytest.approx(
        weight_cold * math.log(1.003), rel=1e-6)
