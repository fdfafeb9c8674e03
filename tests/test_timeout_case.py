from pathlib import Path

import pytest

from nictherm import accuracy, system, timeout_case
from nictherm.measure import MeasurementError, read_figures

CASE = Path(__file__).parent / "cases" / "system_timeout_tt.log"

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
"""

CORE = """* core, extracted by Magic
.subckt core vdd vss cal cal_n run gate_a gate_b pulse sign done
X0 ramp_a run_n vss vss sg13_lv_nmos w=1u l=0.5u
X1 ramp_b run_n vss vss sg13_lv_nmos w=1u l=0.5u
Cw0 ramp_a vss 1.6e-13
.ends
"""


def deck():
    return accuracy.deck_text(HEADER, "/tmp/cells.spice", accuracy.Run("timeout", 27, 1.2, 1, 32, "120u"), "/kit")


def test_core_instance_moves_to_a_copy_whose_ramp_a_leaks():
    text = timeout_case.with_leak(deck(), CORE, 50e3)
    lines = text.splitlines()
    start = lines.index(".subckt core_leak vdd vss cal cal_n run gate_a gate_b pulse sign done")
    end = lines.index(".ends core_leak")
    assert "rleak_bench ramp_a vss 50000" in lines[start:end]
    assert "X1 ramp_b run_n vss vss sg13_lv_nmos w=1u l=0.5u" in lines[start:end]
    assert not any("ramp_b vss" in line and line.startswith("r") for line in lines)
    instance = [index for index, line in enumerate(lines) if line.startswith("xcore ")]
    assert len(instance) == 1
    last = next(line for line in lines[instance[0] + 1:] if not line.startswith("+"))
    tail = lines[lines.index(last) - 1]
    assert tail.endswith(" pulse sign done core_leak")
    assert lines[0].startswith("nictherm accuracy run timeout")
    assert text.count(".subckt core ") == 0


def test_leak_refuses_a_core_without_ramp_a_or_a_deck_without_one_core_instance():
    with pytest.raises(MeasurementError, match="ramp_a"):
        timeout_case.with_leak(deck(), CORE.replace("ramp_a", "ramp_c"))
    with pytest.raises(MeasurementError, match="core"):
        timeout_case.with_leak(deck(), CORE.replace(".subckt core ", ".subckt osc "))
    with pytest.raises(MeasurementError, match="2 core instances"):
        timeout_case.with_leak(deck() + "xcore a b core\n", CORE)
    with pytest.raises(MeasurementError, match="0 core instances"):
        timeout_case.with_leak(deck().replace("xcore ", "xother "), CORE)
    with pytest.raises(MeasurementError, match="not core"):
        timeout_case.with_leak(deck().replace("pulse sign done core", "pulse sign done osc"), CORE)


def test_header_tells_the_edit_the_run_and_the_target():
    run = accuracy.Run("timeout", 27, 1.2, 1, 32, "120u")
    run.cpu_s = 123.45
    lines = timeout_case.header(run, 27, 1.2, True)
    assert lines[0].startswith("* bench-only edit of benches/system.sp: ramp A")
    assert "100 kohm" in lines[0]
    assert "trim 32 at tt (1.2 V, 27 C), extracted core, reltol 1e-3, 123.5 CPU s" in lines[1]
    assert "make timeout-case" in lines[2]
    run.retried = True
    assert "reltol 1e-4 after a failed try at 1e-3" in timeout_case.header(run, 27, 1.2, False)[1]


def test_committed_case_says_how_it_was_made_and_timed_out():
    text = CASE.read_text()
    head = text.splitlines()[:3]
    assert head[0].startswith("* bench-only edit of benches/system.sp")
    assert head[1].startswith("* run: cal_skip conversion from trim 32 at tt (1.2 V, 27 C), extracted core")
    assert "make timeout-case" in head[2]
    assert system.figures(text)["fault"] == 1
    raw = read_figures(text, ["raw_t_run", "raw_t_ready"])
    # 400 cycles of time-out, the hold and the rest at 10 MHz
    assert raw["raw_t_ready"] - raw["raw_t_run"] == pytest.approx(41.2e-6, abs=0.1e-6)
