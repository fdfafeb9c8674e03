import pytest

from nictherm import units
from nictherm.measure import MeasurementError

NETLIST = """* core, extracted by Magic
.subckt core vdd vss gate_a ramp_a a_force_hi
X0 a_force_hi gate_a vdd vdd sg13_lv_pmos ad=2p pd=16u as=3p ps=17u w=8u l=20u pre_layout=0
X1 ramp_a vss cap_cmim l=32.6u w=32.6u
X2 vdd gate_a a_force_hi vdd sg13_lv_pmos ad=5p pd=19u as=7p ps=23u w=8u l=20u pre_layout=0
X3 ramp_a gate_a vdd vdd sg13_lv_pmos ad=2p pd=16u as=2p ps=16u w=8u l=20u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=2p pd=16u as=2p ps=16u w=8u l=20u pre_layout=0
X5 a_force_hi gate_a vdd vdd sg13_lv_pmos ad=1p pd=10u
+ as=1p ps=10u w=4u l=20u pre_layout=0
X6 a_force_hi gate_a vdd vdd sg13_lv_pmos ad=1p pd=10u as=1p ps=10u w=4u l=10u pre_layout=0
Cw0 ramp_a vss 1.6e-13
.ends
"""


def parsed(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_parallel_units_merge_with_summed_width_and_junctions():
    text, counts = units.merged(NETLIST)
    found = parsed(text)
    merged = params(found["X0"])
    assert merged["ng"] == "3"
    assert units.number(merged["w"]) == pytest.approx(20e-6)
    # X2 has drain and source the other way round, so its source area lands on X0's drain
    assert units.number(merged["ad"]) == pytest.approx(2e-12 + 7e-12 + 1e-12)
    assert units.number(merged["as"]) == pytest.approx(3e-12 + 5e-12 + 1e-12)
    assert units.number(merged["pd"]) == pytest.approx(16e-6 + 23e-6 + 10e-6)
    assert "X2" not in found and "X5" not in found
    assert counts == {"units": 6, "devices": 3, "dummies": 1}


def test_mirror_other_length_and_other_lines_stay_as_drawn():
    text, _ = units.merged(NETLIST)
    found = parsed(text)
    assert "ng=" not in found["X3"] and found["X3"].split()[1] == "ramp_a"
    assert units.number(params(found["X6"])["w"]) == pytest.approx(4e-6)
    assert "X4" not in found
    assert "X1 ramp_a vss cap_cmim l=32.6u w=32.6u" in text
    assert "Cw0 ramp_a vss 1.6e-13" in text
    lines = text.splitlines()
    assert lines.index(found["X0"]) < lines.index("X1 ramp_a vss cap_cmim l=32.6u w=32.6u") < lines.index(found["X3"])


def test_garbled_field_copy_count_or_no_devices_fail():
    with pytest.raises(MeasurementError):
        units.merged(NETLIST.replace("pre_layout=0\nX3", "pre_layout\nX3"))
    with pytest.raises(MeasurementError):
        units.merged(NETLIST.replace("w=8u l=20u pre_layout=0\nX3", "w=8u l=20u m=2\nX3"))
    with pytest.raises(MeasurementError):
        units.merged(".subckt core a b\nCw0 a b 1f\n.ends\n")
    with pytest.raises(MeasurementError):
        units.merged(NETLIST.replace(" w=4u l=10u", " l=10u"))


SCHEMATIC = """.subckt core vdd vss gate_a ramp_a a_force_hi
xpass_a a_force_hi gate_a vdd vdd sg13_lv_pmos w=160u l=20u ng=20
xmirror_a ramp_a gate_a vdd vdd sg13_lv_pmos w=8u l=20u
xshort a_force_hi gate_a vdd vdd sg13_lv_pmos w=4u l=10u
xramp_a1 ramp_a vss cap_cmim w=32.6u l=32.6u
xramp_a2 ramp_a vss cap_cmim w=32.6u l=32.6u
.ends
"""


def test_devices_alone_in_their_terminals_take_the_schematic_name():
    text, _ = units.merged(NETLIST)
    text, renamed = units.named(text, SCHEMATIC)
    assert "xmirror_a ramp_a gate_a vdd vdd sg13_lv_pmos" in text
    # the merged pass and X6 share their terminals, and so do two schematic units of ramp_a, so
    # those keep the extraction's names
    assert text.count(" a_force_hi gate_a vdd vdd sg13_lv_pmos") == 2 and "xpass_a" not in text
    assert "X1 ramp_a vss cap_cmim" in text
    assert renamed == 1


def test_naming_refuses_an_empty_schematic_or_a_name_clash():
    merged_text, _ = units.merged(NETLIST)
    with pytest.raises(MeasurementError):
        units.named(merged_text, ".subckt core a b\n.ends\n")
    with pytest.raises(MeasurementError):
        units.named(merged_text.replace("X6 ", "xmirror_a "), SCHEMATIC)
