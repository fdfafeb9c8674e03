import sys
from pathlib import Path

import pytest

from nictherm import logic
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_known_answer():
    assert logic.bench_figures(case("logic_pass.txt")) == (0, 2985, [])


def test_failures_come_through_with_their_lines():
    failures, checks, misses = logic.bench_figures(case("logic_failed.txt"))
    assert (failures, checks) == (2, 2985)
    assert misses[0].startswith("miss calibration balance 47.90")


@pytest.mark.parametrize("name", ["logic_garbled.txt", "logic_missing.txt", "logic_unlisted.txt"])
def test_bad_bench_output_raises(name):
    with pytest.raises(MeasurementError):
        logic.bench_figures(case(name))


def test_two_failure_lines_raise():
    with pytest.raises(MeasurementError):
        logic.bench_figures(case("logic_pass.txt") + "failures = 0\n")


def test_reset_figure():
    assert logic.reset_figure(case("logic_reset.txt")) == 2
    with pytest.raises(MeasurementError):
        logic.reset_figure(case("logic_pass.txt"))
    with pytest.raises(MeasurementError):
        logic.reset_figure("reset_unknowns = -1\n")


def test_run_refuses_a_crash_a_hang_and_a_missing_program(tmp_path):
    log = tmp_path / "run.log"
    with pytest.raises(MeasurementError):
        logic.run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"], log)
    with pytest.raises(MeasurementError):
        logic.run([sys.executable, "-c", "import time; time.sleep(5)"], log, timeout_s=0.5)
    with pytest.raises(MeasurementError):
        logic.run([str(tmp_path / "logic_tb")], log)
    text, _ = logic.run([sys.executable, "-c", "print('checks = 1')"], log)
    assert text == "checks = 1\n"


def test_missing_builds_print_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCH", logic.ROOT / "build" / "no_such_bench")
    monkeypatch.setattr(logic, "RESET_TEST", logic.ROOT / "build" / "no_such_test.vvp")
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code
    assert "=" not in capsys.readouterr().out
