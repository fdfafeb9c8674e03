import sys
from pathlib import Path

import pytest

from nictherm import system
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
CASE = CASES / "system_fault_tt.log"
TIMEOUT = CASES / "system_timeout_tt.log"


def levels(text, bus, value, width):
    lines = [line for line in text.splitlines() if not line.startswith(f"raw_{bus}")]
    for index in range(width):
        lines.append(f"raw_{bus}{index} = {1.2 if value >> index & 1 else 0}")
    return "\n".join(lines) + "\n"


def replace(text, name, value):
    return "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line
                     for line in text.splitlines()) + "\n"


def test_recorded_run_gives_its_figures():
    values = system.figures(CASE.read_text())
    assert values["trim"] == 32
    assert values["code"] == 0
    assert values["fault"] == 0
    assert values["conversion_us"] == pytest.approx((201.7 - 192.9), rel=1e-3)
    assert values["power_uw"] == pytest.approx(112.0, abs=0.1)


def test_timed_out_run_gives_the_fault_and_no_figure_that_needs_done():
    values = system.figures(TIMEOUT.read_text())
    assert values["fault"] == 1
    assert set(values) == {"fault", "power_uw", "ready_us"}
    assert values["ready_us"] == pytest.approx(78.6, rel=1e-3)
    assert values["power_uw"] == pytest.approx(129.1, abs=0.1)


def test_command_line_prints_the_fault(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["system", str(TIMEOUT)])
    system.main()
    out = capsys.readouterr().out
    assert "fault = 1" in out.splitlines()
    assert "code =" not in out and "conversion_us =" not in out
    monkeypatch.setattr(sys, "argv", ["system", str(CASE)])
    system.main()
    assert "fault = 0" in capsys.readouterr().out.splitlines()


def test_fault_low_without_done_figures_fails():
    with pytest.raises(MeasurementError, match="raw_t_done"):
        system.figures(replace(TIMEOUT.read_text(), "raw_fault", "0"))


def test_codes_and_offsets_keep_their_sign():
    text = levels(CASE.read_text(), "code", 4096 - 201, 12)
    text = levels(text, "oa", 256 - 3, 8)
    text = levels(text, "ob", 7, 8)
    values = system.figures(text)
    assert values["code"] == -201
    assert values["offset_after_signed_lsb"] == -3 and values["offset_after_lsb"] == 3
    assert values["offset_before_lsb"] == 7


def test_power_from_supply_current():
    text = replace(CASE.read_text(), "raw_i_avg", "-0.0001")
    assert system.figures(text)["power_uw"] == pytest.approx(120.0)
    text = replace(CASE.read_text(), "raw_vdd", "1.08")
    text = replace(text, "raw_i_avg", "-0.0001")
    assert system.figures(text)["power_uw"] == pytest.approx(108.0)


def test_current_error_takes_the_worse_channel_in_either_order():
    base = replace(replace(CASE.read_text(), "raw_va_start", "0.6006"), "raw_va_end", "0.6")
    base = replace(replace(base, "raw_vb_start", "0.6"), "raw_vb_end", "0.6")
    assert system.figures(base)["gen_error_pct"] == pytest.approx(0.1)
    swapped = replace(replace(CASE.read_text(), "raw_vb_start", "0.5994"), "raw_vb_end", "0.6")
    swapped = replace(replace(swapped, "raw_va_start", "0.6"), "raw_va_end", "0.6")
    assert system.figures(swapped)["gen_error_pct"] == pytest.approx(0.1)


def test_out_of_order_or_missing_or_garbled_runs_fail():
    text = CASE.read_text()
    with pytest.raises(MeasurementError):
        system.figures(replace(text, "raw_t_done", "0.00021"))
    with pytest.raises(MeasurementError):
        system.figures("\n".join(line for line in text.splitlines() if "raw_code7" not in line))
    with pytest.raises(MeasurementError):
        system.figures(replace(text, "raw_code3", "0.6"))
    with pytest.raises(MeasurementError):
        system.figures(replace(text, "raw_i_avg", ""))
    with pytest.raises(MeasurementError):
        system.figures("")


@pytest.mark.parametrize("case", [CASE, TIMEOUT])
def test_missing_or_floating_fault_fails(case):
    with pytest.raises(MeasurementError, match="raw_fault"):
        system.figures("\n".join(line for line in case.read_text().splitlines() if "raw_fault" not in line))
    with pytest.raises(MeasurementError):
        system.figures(replace(case.read_text(), "raw_fault", "0.6"))


def test_a_log_without_the_fault_line_fails():
    with pytest.raises(MeasurementError, match="raw_fault"):
        system.figures((CASES / "system_tt.log").read_text())


def test_timed_out_run_without_its_sequence_figures_fails():
    text = TIMEOUT.read_text()
    for name in ("raw_t_run", "raw_t_ready", "raw_i_avg", "raw_vdd"):
        with pytest.raises(MeasurementError, match=name):
            system.figures("\n".join(line for line in text.splitlines() if not line.startswith(name + " ")))
    with pytest.raises(MeasurementError, match="out of order"):
        system.figures(replace(text, "raw_t_run", "0.0002"))


def test_deck_takes_done_after_the_converting_run():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "system.sp").read_text()
    run = "meas tran t_run when v(run)=$&half rise=last"
    assert run in deck
    assert "meas tran t_done when v(xh.done)=$&half rise=1 td=$&t_run" in deck
    assert "rise=last" not in deck.split(run, 1)[1]
