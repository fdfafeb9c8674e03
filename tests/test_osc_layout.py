import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import drawing  # noqa: E402
import osc_layout  # noqa: E402

SCHEMATIC = ROOT / "spice/osc.spice"


def test_sizes_come_from_the_schematic():
    instances = osc_layout.read_schematic(SCHEMATIC)
    passes = instances["xpass"]
    assert passes["kind"] == "sg13_lv_pmos"
    assert passes["nodes"] == ["force_hi", "gate_o", "vdd", "vdd"]
    assert passes["w"] / passes["ng"] == pytest.approx(8.0)
    assert instances["xmirror_a"]["m"] == 11
    assert instances["xidle_a"]["w"] == pytest.approx(1.0)
    assert instances["xidle_a"]["l"] == pytest.approx(0.13)
    assert instances["xlatch_a"]["nodes"][:4] == ["hold_a", "sense_b", "hold_b", "late_n"]


def test_units_are_read_with_their_prefix():
    assert osc_layout.number("160u") == pytest.approx(160.0)
    assert osc_layout.number("130n") == pytest.approx(0.13)
    assert osc_layout.number("11") == 11.0


def test_a_missing_or_unknown_instance_fails(tmp_path):
    text = SCHEMATIC.read_text()
    missing = tmp_path / "missing.spice"
    missing.write_text(text.replace("xmirror_b ", "* xmirror_b "))
    with pytest.raises(SystemExit, match="xmirror_b"):
        osc_layout.read_schematic(missing)
    extra = tmp_path / "extra.spice"
    extra.write_text(text.replace(".ends", "xspare a b vdd vdd sg13_lv_pmos w=1u l=1u\n.ends"))
    with pytest.raises(SystemExit, match="xspare"):
        osc_layout.read_schematic(extra)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(re.sub(r"^(xmirror_a .*? w=)[0-9.]+u", r"\g<1>4x", text, count=1, flags=re.MULTILINE))
    with pytest.raises(ValueError):
        osc_layout.read_schematic(garbled)


def test_long_resistors_split_into_equal_segments():
    assert osc_layout.segments({"l": 2750.0}) == (55, 50.0)
    assert osc_layout.segments({"l": 264.0}) == (6, 44.0)
    assert osc_layout.segments({"l": 50.0}) == (1, 50.0)
    assert osc_layout.segments({"l": 18.0}) == (1, 18.0)


@pytest.mark.parametrize("units", [11, 12, 7])
def test_mirror_sets_share_a_centroid_along_the_rows(units):
    bottom, top = osc_layout.checkerboard(units)
    places = {kind: [(column, row) for row, line in enumerate((bottom, top))
                     for column, k in enumerate(line) if k == kind] for kind in "ab"}
    assert len(places["a"]) == len(places["b"]) == units
    centre = [sum(column for column, _ in places[kind]) / units for kind in "ab"]
    assert centre[0] == centre[1] == pytest.approx((units - 1) / 2)
    turned = sorted((units - 1 - column, 1 - row) for column, row in places["a"])
    if units % 2:
        # a half turn about the middle takes one set onto the other
        assert turned == sorted(places["b"])
    else:
        assert sum(row for _, row in places["a"]) == sum(row for _, row in places["b"])


def test_pass_rows_split_evenly_above_and_below():
    assert osc_layout.pass_columns(20, 150.0, 22.0) == 5
    assert osc_layout.pass_columns(20, 260.0, 22.0) == 10
    with pytest.raises(SystemExit):
        osc_layout.pass_columns(7, 100.0, 22.0)


def test_a_pin_below_another_jogs_clear_of_its_riser():
    riser = [(1.34, 1.54, 2.52, 1e6)]
    lane, drawn = drawing.free_lane(1.44, 1.68, riser)
    assert abs(lane - 1.44) >= 0.41
    assert not any(drawing.near(a, b) for a in drawn for b in riser)
    # nothing above: the riser stays over its own pad
    assert drawing.free_lane(1.44, 1.68, [])[0] == pytest.approx(1.44)
    # shapes closer than 0.21 um on metal2 are near, in either order
    assert drawing.near((0, 1, 0, 1), (1.2, 2, 0, 1))
    assert drawing.near((1.2, 2, 0, 1), (0, 1, 0, 1))
    assert not drawing.near((0, 1, 0, 1), (1.22, 2, 0, 1))


def test_drops_of_two_nets_never_share_a_column():
    osc_layout.check_drops([("vdd", 10.0, 50.0), ("vdd", 10.2, 60.0), ("ramp_a", 11.0, 40.0)])
    for drops in ([("vdd", 10.0, 50.0), ("ramp_a", 10.5, 40.0)], [("ramp_a", 10.5, 40.0), ("vdd", 10.0, 50.0)]):
        with pytest.raises(SystemExit, match="ramp_a"):
            osc_layout.check_drops(drops)


def test_far_end_of_an_odd_resistor_drops_beside_its_last_segment():
    assert osc_layout.resistor_drops(0.0, {"w": 0.5, "l": 18.0}) == pytest.approx((0.25, 1.2))
    # two segments end on the near side, at the second segment's centre
    assert osc_layout.resistor_drops(0.0, {"w": 0.5, "l": 88.0}) == pytest.approx((0.25, 2.15))
