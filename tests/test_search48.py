import pytest

from nictherm import search48
from nictherm.measure import MeasurementError

TOP = """.subckt nictherm vdd vss en cal run
xgen_a vdd vss en vh vl a_sense_hi a_force_lo a_sense_lo gate_a gen
xgen_b vdd vss en vh vlb b_sense_hi b_force_lo b_sense_lo gate_b gen
xgen_o vdd vss en vh vl o_hi o_lo o_lo gate_o gen
.ends
"""


def test_offset_lowers_only_generator_b_low_tap():
    text = search48.with_offset(TOP, 0.010)
    assert "xgen_b vdd vss en vh vlb_search b_sense_hi" in text
    assert "vsearch vlb_search vlb dc -0.01" in text
    assert "xgen_a vdd vss en vh vl a_sense_hi" in text
    assert "xgen_o vdd vss en vh vl o_hi" in text


def test_offset_refuses_a_deck_without_one_generator_b():
    with pytest.raises(MeasurementError):
        search48.with_offset(TOP.replace("xgen_b", "xgen_c"))
    with pytest.raises(MeasurementError):
        search48.with_offset(TOP + TOP)
