import os
from pathlib import Path

import pytest

from nictherm import accuracy, model
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


def finished(run, code, conversion_us=9.0, cpu_s=10.0):
    run.figures = {"code": code, "conversion_us": conversion_us, "trim": 33,
                   "offset_before_lsb": -5, "offset_after_signed_lsb": 1}
    run.cpu_s = cpu_s
    return run


def test_plan_skips_the_corner_supply_and_the_calibration_temperature():
    names = [run.name for run in accuracy.plan(1.08, 40)]
    assert names == ["t-40", "t0", "t70", "t105", "t-40_v1.32", "t105_v1.32"]
    assert len(accuracy.plan(1.2, 40)) == 8
    assert all(run.skip == 1 and run.trim == 40 for run in accuracy.plan(1.2, 40))


def test_deck_sets_the_run_and_drops_the_header_temperature():
    run = accuracy.Run("t-40", -40.0, 1.32, 1, 41, "120u")
    text = accuracy.deck_text(HEADER, "/tmp/cells.spice", run, "/kit")
    assert ".temp -40" in text and ".param vdd=1.32" in text
    assert ".temp 27" not in text and ".param vdd=1.2\n" not in text
    assert ".param trim=41" in text and ".param skip=1" in text and ".param tmax=120u" in text
    assert text.index(".include /tmp/cells.spice") < text.index(".subckt harness")
    assert "$ROOT" not in text


def test_deck_refuses_a_header_without_models():
    with pytest.raises(MeasurementError):
        accuracy.deck_text("* empty\n.temp 27\n", "/tmp/cells.spice",
                           accuracy.Run("x", 27.0, 1.2, 1, 32, "120u"), "/kit")


def test_evaluate_known_line_and_supply_shift():
    vdd = 1.2
    calibration = finished(accuracy.Run("cal27", 27.0, vdd, 0, 32, "320u"), 0, cpu_s=100.0)
    codes = {-40.0: -214, 0.0: -86, 70.0: 138, 105.0: 250}
    runs = []
    for run in accuracy.plan(vdd, 33):
        if run.vdd == vdd:
            finished(run, codes[run.temp], conversion_us=12.0 if run.temp == -40.0 else 8.0)
        else:
            shift = 3 if (run.vdd, run.temp) == (1.32, 105.0) else 0
            finished(run, codes[run.temp] + shift, cpu_s=30.0 if run.temp == 105.0 else 20.0)
        runs.append(run)
    values = accuracy.evaluate(calibration, runs, vdd)
    slope = 145 / 464
    assert values["slope_c_per_lsb"] == pytest.approx(slope)
    assert values["code_shift_c"] == pytest.approx(3 * slope)
    assert values["conversion_max_us"] == pytest.approx(12.0)
    assert values["resolution_c_per_lsb"] == pytest.approx(27 / 86)
    assert values["error_27_c"] == pytest.approx(slope * 214 - 40 - 27)
    assert values["cpu_calibration_s"] == 100.0 and values["cpu_conversion_max_s"] == 30.0
    assert values["code_m40_108"] == -214 and values["code_105_132"] == 253


def test_evaluate_at_a_corner_on_the_low_supply():
    vdd = 1.08
    calibration = finished(accuracy.Run("cal27", 27.0, vdd, 0, 32, "320u"), -53)
    codes = {-40.0: -255, 0.0: -136, 70.0: 81, 105.0: 193}
    runs = []
    for run in accuracy.plan(vdd, 40):
        code = codes[run.temp]
        if run.vdd == 1.32:
            code += -2 if run.temp == -40.0 else 1
        runs.append(finished(run, code))
    values = accuracy.evaluate(calibration, runs, vdd)
    slope = 145 / 448
    assert values["code_shift_c"] == pytest.approx(2 * slope)
    assert values["code_m40_108"] == -255 and values["code_m40_132"] == -257
    assert values["error_0_c"] == pytest.approx(slope * (255 - 136) - 40)


def test_extracted_core_is_told_from_the_schematic():
    cases = Path(__file__).parent / "cases"
    assert accuracy.extracted_core((cases / "core_extracted.spice").read_text())
    assert not accuracy.extracted_core((cases / "core_schematic.spice").read_text())


def test_extracted_core_needs_a_core():
    with pytest.raises(MeasurementError):
        accuracy.extracted_core(".subckt osc vdd vss\nCw0 a b 1f\n.ends osc\n")


def test_every_run_takes_the_loose_tolerance_unless_run_again():
    conversion = accuracy.Run("t105", 105, 1.2, 1, 31, "120u")
    calibration = accuracy.Run("cal27", 27, 1.2, 0, 32, "320u")
    assert accuracy.LOOSE_OPTIONS in accuracy.deck_text(HEADER, "/tmp/cells.spice", conversion, "/kit")
    assert accuracy.LOOSE_OPTIONS in accuracy.deck_text(HEADER, "/tmp/cells.spice", calibration, "/kit")
    assert accuracy.LOOSE_OPTIONS not in accuracy.deck_text(HEADER, "/tmp/cells.spice", conversion, "/kit",
                                                            loose=False)
    assert accuracy.LOOSE_OPTIONS not in accuracy.deck_text(HEADER, "/tmp/cells.spice", calibration, "/kit",
                                                            loose=False)


def test_stopped_short_reads_the_timestep_message():
    assert accuracy.stopped_short("doAnalyses: TRAN:  Timestep too small; time = 3.0461e-07")
    assert not accuracy.stopped_short("raw_t_end_us = 4.81e-05\nNote: Simulation executed")


FAKE_NGSPICE = """#!/usr/bin/env python3
import sys
import os
from pathlib import Path
deck = Path(sys.argv[-1]).read_text()
loose = "reltol=1e-3" in deck
mode = Path(__file__).with_name("mode").read_text().strip()
if loose and mode == "stop":
    print("doAnalyses: TRAN:  Timestep too small; time = 3.0e-07")
elif loose and mode == "short":
    print("raw_vdd = 1.2")
elif mode == "broken" or (loose and mode == "exit"):
    sys.exit(1)
else:
    print(Path(__file__).with_name("good.log").read_text())
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    (tools / "good.log").write_text((CASES / "system_fault_tt.log").read_text())
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    kit = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    (kit / "psp103.osdi").write_text("")
    return tools


@pytest.mark.parametrize("mode", ["stop", "short", "exit"])
def test_a_loose_run_that_fails_is_run_again_at_the_configured_tolerance(tmp_path, fake_ngspice, mode):
    (fake_ngspice / "mode").write_text(mode)
    run = accuracy.simulate(accuracy.Run("cal27", 27, 1.2, 0, 32, "320u"), tmp_path / "work", HEADER,
                            "/tmp/cells.spice", str(tmp_path / "kit"))
    assert run.retried and run.figures["trim"] == 32
    assert accuracy.LOOSE_OPTIONS not in (tmp_path / "work" / "cal27" / "run.sp").read_text()
    assert (tmp_path / "work" / "cal27" / "run.loose.log").is_file()


def test_a_loose_run_that_succeeds_is_kept_and_a_broken_one_fails(tmp_path, fake_ngspice):
    (fake_ngspice / "mode").write_text("good")
    run = accuracy.simulate(accuracy.Run("t105", 105, 1.2, 1, 32, "120u"), tmp_path / "work", HEADER,
                            "/tmp/cells.spice", str(tmp_path / "kit"))
    assert not run.retried and run.figures["code"] == 0
    assert accuracy.LOOSE_OPTIONS in (tmp_path / "work" / "t105" / "run.sp").read_text()
    (fake_ngspice / "mode").write_text("broken")
    with pytest.raises(MeasurementError):
        accuracy.simulate(accuracy.Run("t-40", -40, 1.2, 1, 32, "120u"), tmp_path / "work", HEADER,
                          "/tmp/cells.spice", str(tmp_path / "kit"))


def built_blocks():
    """Blocks whose fake model gives codes round(0.6 (T - 27)) from trim 32, and calibrates to 33."""
    front_end = {}
    for temp in model.TEMPS_C:
        front_end[temp] = {"cap_a": 6.4e-12 * (1 + 0.003 * (temp - 27)), "cap_b": 6.4e-12, "couple_a": 0.0,
                           "couple_b": 0.0, "delay_a": 15e-9, "delay_b": 16e-9, "delay_slope_a": 0.0,
                           "delay_slope_b": 0.0}
        if temp in (-40, 27, 105):
            front_end[temp].update({"gain_cal_a": 1.0, "r_pair_a": 60e3, "gain_cal_b": 1.0, "r_pair_b": 60e3})
    return {
        "front_end": front_end,
        "taps": {temp: {"vh": 0.9, "vl": 0.3, "vlb": {32: 0.3}} for temp in model.TEMPS_C},
        "osc": {temp: {"half_period": 16e-9} for temp in model.TEMPS_C},
        "ramp_checks": {(channel, temp): (8e-6, 8.002e-6 if channel == "a" else 8e-6)
                        for channel in "ab" for temp in model.TEMPS_C},
        "cpu_s": 12.5,
    }


def test_model_figures_judge_the_model_on_the_transistors_trim(tmp_path, monkeypatch, fake_model):
    monkeypatch.setattr(model, "BINARY", fake_model)
    codes = {-40.0: -41, 0.0: -17, 27.0: 0, 70.0: 26, 105.0: 49}
    values = accuracy.model_figures(built_blocks(), tmp_path, 32, codes)
    assert [values[f"model_code_{label}"] for label in ("m40", "0", "27", "70", "105")] == [-40, -16, 0, 26, 47]
    assert values["model_code_error_lsb"] == 2
    assert values["model_code_error_mid_lsb"] == 1
    assert values["model_trim"] == 33 and values["model_trim_error_codes"] == 1
    assert values["pulse_error_105_ns"] == pytest.approx(2.0)
    assert values["ramp_error_a_m40_ns"] == pytest.approx(2.0) and values["ramp_error_b_m40_ns"] == 0
    assert values["cpu_blocks_s"] == 12.5
    colder = accuracy.model_figures(built_blocks(), tmp_path, 32, {**codes, -40.0: -43, 105.0: 47})
    assert colder["model_code_error_lsb"] == 3
    with pytest.raises(MeasurementError):
        accuracy.model_figures(built_blocks(), tmp_path, 32, {-40.0: -41, 105.0: 49})


def test_a_timed_out_run_is_refused_in_either_place():
    good = finished(accuracy.Run("t0", 0, 1.2, 1, 32, "120u"), 10)
    timed_out = accuracy.Run("t105", 105, 1.2, 1, 32, "120u")
    timed_out.figures = {"power_uw": 120.0, "ready_us": 80.0, "fault": 1}
    accuracy.refuse_faults([good])
    with pytest.raises(MeasurementError, match="t105"):
        accuracy.refuse_faults([good, timed_out])
    with pytest.raises(MeasurementError, match="t105"):
        accuracy.refuse_faults([timed_out, good])
