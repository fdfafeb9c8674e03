import pytest

from nictherm import otrim
from nictherm.measure import CHECK_TEMPS_C, MeasurementError

CODES = {-40.0: -150.0, 0.0: -60.0, 27.0: 0.0, 70.0: 100.0, 105.0: 190.0}


def test_predict_scales_the_ramp_part_of_a_flip_only():
    doubled = {temp: 2.0 for temp in CODES}
    assert otrim.predict(CODES, doubled, 0.0)[105.0] == pytest.approx(95.0)
    # half the flip is delay: (0.5 * 3 + 0.5) = 2
    assert otrim.predict(CODES, {temp: 3.0 for temp in CODES}, 0.5)[-40.0] == pytest.approx(-75.0)
    # a larger resistance at 105 C only lowers the hot code
    ratio = {temp: 1.0 for temp in CODES}
    ratio[105.0] = 1.1
    moved = otrim.predict(CODES, ratio, 0.0)
    assert moved[105.0] < 190.0 and moved[-40.0] == -150.0


def test_predict_refuses_other_temperatures():
    with pytest.raises(MeasurementError):
        otrim.predict(CODES, {27.0: 1.0}, 0.0)


def test_choose_takes_the_least_worst_in_either_order():
    assert otrim.choose({3: {"tt": 0.4, "fast": 1.2}, 9: {"tt": 0.9, "fast": 0.8}})[0] == 9
    assert otrim.choose({3: {"tt": 1.2, "fast": 0.4}, 9: {"tt": 0.8, "fast": 0.9}})[0] == 9
    assert otrim.choose({9: {"tt": 0.8, "fast": 0.9}, 3: {"tt": 0.5, "fast": 0.6}})[0] == 3
    with pytest.raises(MeasurementError):
        otrim.choose({})


def sweep_text(skip=None, value="6.0e4"):
    lines = ["Circuit: res_o over code and temperature"]
    for temp in CHECK_TEMPS_C:
        for code in otrim.CODES:
            if (temp, code) != skip:
                lines.append(f"resistance {temp:g} {code} = {value}")
    return "\n".join(lines)


def test_parse_resistances_reads_every_code_and_temperature():
    found = otrim.parse_resistances(sweep_text())
    assert found[15][-40.0] == pytest.approx(6.0e4) and len(found) == 16


def test_parse_resistances_refuses_a_missing_or_garbled_value():
    with pytest.raises(MeasurementError):
        otrim.parse_resistances(sweep_text(skip=(70.0, 4)))
    with pytest.raises(MeasurementError):
        otrim.parse_resistances(sweep_text(value="nan"))
    with pytest.raises(MeasurementError):
        otrim.parse_resistances(sweep_text(value="1e-3"))


def test_resistance_deck_places_res_o_between_vh_and_vl():
    deck = otrim.resistance_deck(".lib /kit/cornerRES.lib res_typ\n.temp 27\n.param vdd=1.2\n")
    assert "vh top 0 0.9" in deck and "vl lo 0 0.3" in deck and ".temp 27" not in deck
    assert "x5 hi5 lo 0 one 0 one 0 res_o" in deck
    with pytest.raises(MeasurementError):
        otrim.resistance_deck(".lib /kit/cornerRES.lib res_typ\n")
