import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nictherm import demo
from nictherm.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "system_fault_tt.log"
TIMEOUT = Path(__file__).parent / "cases" / "system_timeout_tt.log"


def with_code(text, value):
    lines = [line for line in text.splitlines() if not line.startswith("raw_code")]
    lines += [f"raw_code{index} = {1.2 if (value % 4096) >> index & 1 else 0}" for index in range(12)]
    return "\n".join(lines) + "\n"


def replace(text, name, value):
    return "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line
                     for line in text.splitlines()) + "\n"


EXTRACTED = "* core, extracted by Magic\n.subckt core vdd vss\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\nCw0 a vss 1f\n.ends\n"
SCHEMATIC = ".subckt core vdd vss\nxramp_a1 ramp_a vss cap_cmim w=32.6u l=32.6u\n.ends\n"


def run_folder(tmp_path, log, deck=".temp 27\n", cells=EXTRACTED):
    run = tmp_path / "spec" / "system" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "run.sp").write_text(deck)
    (run / "cells.spice").write_text(cells)
    return tmp_path


def test_fit_ends_and_middle():
    assert demo.temperature_c(-157) == pytest.approx(-40.0)
    assert demo.temperature_c(183) == pytest.approx(105.0)
    assert demo.temperature_c(0) == pytest.approx(26.956, abs=0.005)


def test_recorded_run_in_words(tmp_path):
    lines, fault = demo.summary(run_folder(tmp_path, CASE.read_text()))
    text = "\n".join(lines)
    assert not fault
    assert "tt, 1.2 V, 27 C" in text and "extracted core" in text
    assert "fine code 32." in text
    assert "0 LSB before the search and 0 LSB after it" in text
    assert "code is 0, which is 26.96 C by the typical corner's two-point fit" in text


def test_code_sign_moves_the_temperature(tmp_path):
    warm, _ = demo.summary(run_folder(tmp_path / "warm", with_code(CASE.read_text(), 100)))
    cold, _ = demo.summary(run_folder(tmp_path / "cold", with_code(CASE.read_text(), -100)))
    assert "code is 100, which is 69.60 C" in "\n".join(warm)
    assert "code is -100, which is -15.69 C" in "\n".join(cold)


def test_schematic_core_is_named(tmp_path):
    lines, _ = demo.summary(run_folder(tmp_path, CASE.read_text(), cells=SCHEMATIC))
    assert "schematic core" in lines[0]


def test_timed_out_run_gives_no_trim_offset_code_or_temperature(tmp_path):
    lines, fault = demo.summary(run_folder(tmp_path, TIMEOUT.read_text()))
    assert fault == 1
    assert len(lines) == 2
    assert "tt, 1.2 V, 27 C" in lines[0]
    assert "timed out and raised the fault flag" in lines[1]
    assert not any(" C by " in line or "fine code" in line or "LSB" in line for line in lines)


def test_timed_out_run_stops_the_demo_after_its_summary(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["demo", str(run_folder(tmp_path, TIMEOUT.read_text()))])
    with pytest.raises(SystemExit) as stop:
        demo.main()
    assert stop.value.code == 1
    assert "timed out" in capsys.readouterr().out


@pytest.mark.parametrize("log, deck", [
    ("\n".join(line for line in CASE.read_text().splitlines() if "raw_code3" not in line), ".temp 27\n"),
    (replace(CASE.read_text(), "raw_fault", "high"), ".temp 27\n"),
    (replace(CASE.read_text(), "raw_code5", "0.6"), ".temp 27\n"),
    ("\n".join(line for line in TIMEOUT.read_text().splitlines() if "raw_fault" not in line), ".temp 27\n"),
    (CASE.read_text(), "* no temperature\n"),
    (CASE.read_text(), ".temp warm\n"),
])
def test_missing_or_garbled_values_fail(tmp_path, log, deck):
    with pytest.raises(MeasurementError):
        demo.summary(run_folder(tmp_path, log, deck))


def test_missing_run_stops_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["demo", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        demo.main()
    assert "no system run at tt" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_demo_draws_the_core_on_a_fresh_clone(tmp_path):
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, files.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tmp_path / name)
    assert not (tmp_path / "build").exists()
    plan = subprocess.run(["make", "-n", "demo"], cwd=tmp_path, capture_output=True, text=True)
    assert plan.returncode == 0, plan.stderr
    lines = plan.stdout.splitlines()
    drawing = [index for index, line in enumerate(lines) if "scripts/core_layout.py" in line]
    bench = [index for index, line in enumerate(lines) if "signoff sim" in line and " system" in line]
    summary = [index for index, line in enumerate(lines) if "nictherm.demo" in line]
    assert drawing and bench and summary
    assert drawing[0] < bench[0] < summary[0]
    assert any("ctrl_vl.so" in line for line in lines[:bench[0]])
