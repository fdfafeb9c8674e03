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
        run[f"i_{channel}_cal"] = 10e-6
        run[f"v_{channel}_cal"] = 0.6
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
    sample["v_a_cal"] *= 0.9995  # pair half a reads 0.05% low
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


def test_sweep_gives_thresholds_and_mirror_currents():
    values = mismatch.sweep_values((CASES / "mismatch_sweep.txt").read_text(),
                                   (CASES / "mismatch_leakage.txt").read_text(), 1.2)
    assert values["vth_a_t-40"] == pytest.approx(0.552)
    assert values["vth_b_t-40"] == pytest.approx(0.558)
    assert values["mirror_a_t-40"] == pytest.approx(12.5e-6 / 20 * 1.012)
    assert values["mirror_b_t105"] == pytest.approx(12e-6 / 20 * 0.982)
    assert values["i_b_t27"] == pytest.approx(10e-6)
    assert values["v_a_t27"] == pytest.approx(0.601)
    assert values["v_b_t27"] == pytest.approx(0.599)
    assert values["leak_a_t27"] == pytest.approx(2.2e-9)
    assert values["leak_b_t105"] == pytest.approx(5.6e-9)


def test_sweep_missing_or_garbled_fails():
    text = (CASES / "mismatch_sweep.txt").read_text()
    leakage = (CASES / "mismatch_leakage.txt").read_text()
    with pytest.raises(MeasurementError):
        mismatch.sweep_values("\n".join(text.splitlines()[:-1]), leakage, 1.2)
    with pytest.raises(MeasurementError):
        mismatch.sweep_values(text.replace("5.5000000000e-01", "5.5O00000000e-01", 1), leakage, 1.2)
    with pytest.raises(MeasurementError):
        mismatch.sweep_values(text.replace("vprobe_b#branch", "vprobe_c#branch"), leakage, 1.2)
    with pytest.raises(MeasurementError):
        mismatch.sweep_values(text, leakage, 3.0)
    with pytest.raises(MeasurementError):
        mismatch.sweep_values("", leakage, 1.2)
    with pytest.raises(MeasurementError):
        mismatch.sweep_values(text, "\n".join(leakage.splitlines()[:5]), 1.2)


def test_log_values_missing_or_garbled_fail():
    names = ["vdd", "cap_a"]
    assert mismatch.raw_values("raw_vdd = 1.2\nraw_cap_a = 6.4e-12\n", names) == {"vdd": 1.2, "cap_a": 6.4e-12}
    with pytest.raises(MeasurementError):
        mismatch.raw_values("raw_vdd = 1.2\n", names)
    with pytest.raises(MeasurementError):
        mismatch.raw_values("raw_vdd = 1.2\nraw_cap_a = \n", names)
    with pytest.raises(MeasurementError):
        mismatch.raw_values("raw_vdd = 1.2\nraw_cap_a = nan\n", names)
    with pytest.raises(MeasurementError):
        mismatch.raw_values("raw_vdd = 1.2\nraw_cap_a = -6.4e-12\n", names)


def test_nominal_header_drops_mismatch_and_refuses_a_plain_header():
    header = "* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n"
    nominal = mismatch.nominal_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in nominal
    assert "_mismatch" not in nominal and ".option seed=3" in nominal
    with pytest.raises(MeasurementError):
        mismatch.nominal_header(nominal)


def test_deck_puts_the_netlist_before_the_generator():
    header = "* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1\n"
    text = mismatch.deck_text(mismatch.DECK, "title", header, "/tmp/cells.spice", "/kit")
    assert text.index(".include /tmp/cells.spice") < text.index("gen.spice")
    assert text.index(".include /tmp/cells.spice") < text.index("/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell")
    assert "$ROOT" not in text
    with pytest.raises(MeasurementError):
        mismatch.deck_text(mismatch.DECK, "title", "* empty\n", "/tmp/cells.spice", "/kit")


EXTRACTED_RAMPS = """* core as extracted, ramp units and a dummy
.subckt core vdd vss ramp_a ramp_b
X10 vss vss cap_cmim l=32.6u w=32.6u
X31 ramp_a vss cap_cmim l=32.6u w=32.6u
X38 ramp_b vss cap_cmim l=32.6u w=32.6u
X53 ramp_b vss cap_cmim l=32.6u w=32.6u
X57 ramp_a vss cap_cmim l=32.6u w=32.6u
.ends
.subckt other ramp_a vss
X99 ramp_a vss cap_cmim l=1u w=1u
.ends
"""


def test_ramp_capacitors_takes_the_units_of_each_ramp_from_the_core():
    found = mismatch.ramp_capacitors(EXTRACTED_RAMPS)
    assert found == {"a": ["x31", "x57"], "b": ["x38", "x53"]}
    schematic = "\n".join([".subckt core ramp_a ramp_b vss",
                           "xramp_b1 ramp_b vss cap_cmim w=32.6u l=32.6u",
                           "xramp_a1 ramp_a vss cap_cmim w=32.6u l=32.6u", ".ends"])
    assert mismatch.ramp_capacitors(schematic) == {"a": ["xramp_a1"], "b": ["xramp_b1"]}


def test_ramp_capacitors_refuses_a_lopsided_or_missing_core():
    with pytest.raises(MeasurementError):
        mismatch.ramp_capacitors(EXTRACTED_RAMPS.replace("X53 ramp_b", "X53 vss"))
    with pytest.raises(MeasurementError):
        mismatch.ramp_capacitors(EXTRACTED_RAMPS.replace(".subckt core", ".subckt nocore"))


def test_with_capacitors_rewrites_both_sums():
    deck = "let cap_a = @c.xcore.xramp_a1.c1[c]\nlet cap_b = @c.xcore.xramp_b1.c1[c]\necho done\n"
    text = mismatch.with_capacitors(deck, {"a": ["x31", "x57"], "b": ["x38", "x53"]})
    assert "let cap_a = @c.xcore.x31.c1[c] + @c.xcore.x57.c1[c]" in text
    assert "let cap_b = @c.xcore.x38.c1[c] + @c.xcore.x53.c1[c]" in text
    with pytest.raises(MeasurementError):
        mismatch.with_capacitors("echo done\n", {"a": ["x31"], "b": ["x38"]})
