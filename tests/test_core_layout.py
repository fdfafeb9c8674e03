import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import core_layout  # noqa: E402

NEAR, FAR = 0.33, 150.89
EVEN = "DD" + "ABBA" * 4 + "DD"


def halves(kinds):
    wires = core_layout.pair_wires(kinds, 0.0, NEAR, FAR)
    return core_layout.loop_metal(wires["A"]), core_layout.loop_metal(wires["B"])


def test_drawn_pair_halves_carry_the_same_loop_metal():
    first, second = halves(core_layout.PAIR)
    # seven links a half, fourteen pitches of crossover, one via at each end of a link
    assert first == {"metal1": 20.0, "metal2": pytest.approx(14 * 6.2), "via1": 14}
    assert second == first
    assert core_layout.loop_mismatch(first, second) == {}


def test_drawn_pair_links_alternate_ends_and_leave_both_terminals_near():
    for kind, links in core_layout.pair_links(core_layout.PAIR).items():
        assert [end for end, *_ in links] == ["far", "near"] * 3 + ["far"]
        chain = [i for i, k in enumerate(core_layout.PAIR) if k == kind]
        assert {i for _, i, j, _ in links} | {j for _, i, j, _ in links} == set(chain)


def test_plain_interleave_is_told_apart_in_both_orders():
    # ABBA four times: half A crosses fifteen pitches and B thirteen
    first, second = halves(EVEN)
    assert first["metal2"] == pytest.approx(15 * 6.2)
    assert second["metal2"] == pytest.approx(13 * 6.2)
    assert core_layout.loop_mismatch(first, second) == {"metal1": pytest.approx(-8.4), "metal2": pytest.approx(12.4)}
    assert core_layout.loop_mismatch(second, first) == {"metal1": pytest.approx(8.4), "metal2": pytest.approx(-12.4)}


def test_one_extra_via_is_told_apart():
    first, _ = halves(core_layout.PAIR)
    wires = core_layout.pair_wires(core_layout.PAIR, 0.0, NEAR, FAR)["B"]
    extra = core_layout.loop_metal(wires + [("via1", 1.0, 1.0, 1.0, 1.0)])
    assert core_layout.loop_mismatch(extra, first) == {"via1": 1}
    assert core_layout.loop_mismatch(first, extra) == {"via1": -1}


@pytest.mark.parametrize("kinds", ["", "DDABBXDD", "DDABBABD", "DDADD"])
def test_garbled_pair_is_refused(kinds):
    with pytest.raises(ValueError):
        core_layout.pair_links(kinds)


def test_pass_array_puts_the_mirror_in_the_middle():
    units = core_layout.UNITS
    assert units.count("P") == 20 and units.count("M") == 1
    assert units == units[::-1]
    assert units[0] == units[-1] == "D" and "D" not in units[1:-1]


def test_ports_come_from_the_schematic(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(".subckt core vdd vss\n+ pulse sign done\nm1 a b c d x\n.ends core\n")
    assert core_layout.ports(schematic) == ["vdd", "vss", "pulse", "sign", "done"]
    schematic.write_text(".subckt other vdd vss\n.ends other\n")
    with pytest.raises(SystemExit):
        core_layout.ports(schematic)
