#!/usr/bin/env python3
import argparse
import itertools
import re
from pathlib import Path

import gdstk

from drawing import CONT, METAL, NWELL, POLY, TRACK, VIA, Block, STDCELLS, kit_devices, picture, snap

# kit pcells, one at a time
PCELLS = {
    "pmos_w10": ("pmos", {"w": "10u", "l": "0.25u"}),
    "pmos_w2": ("pmos", {"w": "2u", "l": "0.25u"}),
    "nmos_w5": ("nmos", {"w": "5u", "l": "0.25u"}),
    "nmos_w1": ("nmos", {"w": "1u", "l": "0.25u"}),
    "pmos_unit": ("pmos", {"w": "8u", "l": "20u"}),
    "nmos_reset": ("nmosHV", {"w": "4u", "l": "0.45u"}),
    "nmos_threshold": ("nmos", {"w": "0.75u", "l": "1u"}),
    "pmos_threshold": ("pmos", {"w": "3u", "l": "1u"}),
    "rppd_segment": ("rppd", {"w": "5.2u", "l": "150u", "b": "0"}),
    "rppd_short": ("rppd", {"w": "5.2u", "l": "149.4u", "b": "0"}),
    "cmim_unit": ("cmim", {"w": "32.6u", "l": "32.6u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
}

class Core(Block):
    def __init__(self, devices, stdcells):
        super().__init__("core", devices, stdcells)

    # ramp capacitors, rows from the bottom, a dummy ring around ABBA over BAAB

    def ramps(self, x0, y0):
        unit, pitch, side = self.devices["cmim_unit"], 37.6, 32.6
        rows = ["DDDDDD", "DBAABD", "DABBAD", "DDDDDD"]
        gap_x = [x0 + (c + 1) * pitch - 2.5 for c in range(5)]
        gap_y = [y0 + (r + 1) * pitch - 2.5 for r in range(3)]
        for r, row in enumerate(rows):
            for c, kind in enumerate(row):
                ux, uy = x0 + c * pitch, y0 + r * pitch
                cx, cy = ux + side / 2, uy + side / 2
                self.place(unit, ux, uy)
                if kind == "D":
                    # dummy plate onto the grounded bottom plate, outwards
                    dx, dy = (0, -1) if r == 0 else (0, 1) if r == 3 else (-1, 0) if c == 0 else (1, 0)
                    ex, ey = cx + dx * (side / 2 + 2.4), cy + dy * (side / 2 + 2.4)
                    vx, vy = cx + dx * (side / 2 + 1.6), cy + dy * (side / 2 + 1.6)
                    self.rect(METAL[6], min(cx, ex) - 1 * (dx == 0), min(cy, ey) - 1 * (dy == 0),
                              max(cx, ex) + 1 * (dx == 0), max(cy, ey) + 1 * (dy == 0))
                    self.rect(VIA[5], vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
                else:
                    # A units reach the outer gaps and B units the middle one
                    up = (r == 2) == (kind == "A")
                    target = gap_y[r] if up else gap_y[r - 1]
                    self.rect(METAL[6], cx - 1, min(cy, target - 1), cx + 1, max(cy, target + 1))

        # ramp buses, A on the left and B on the right
        bottom = y0 - 6.5
        self.rect(METAL[6], gap_x[0] - 1, gap_y[2] - 1, x0 + 4 * pitch + side / 2 + 1, gap_y[2] + 1)
        self.rect(METAL[6], gap_x[0] - 1, gap_y[0] - 1, x0 + 3 * pitch + side / 2 + 1, gap_y[0] + 1)
        self.rect(METAL[6], gap_x[0] - 1, bottom - 1, gap_x[0] + 1, gap_y[2] + 1)
        # B runs on to the array's far corners so that both ramps carry the same top metal
        self.rect(METAL[6], gap_x[0] + 4, gap_y[1] - 1, gap_x[4] + 1, gap_y[1] + 1)
        self.rect(METAL[6], gap_x[4] - 1, bottom - 1, gap_x[4] + 1, y0 + 4 * pitch - 3)
        self.rect(METAL[6], x0 + 3 * pitch + side / 2 + 3.5, gap_y[0] - 1, gap_x[4], gap_y[0] + 1)
        self.rect(METAL[6], x0 + 4 * pitch + side / 2 + 3.5, gap_y[2] - 1, gap_x[4], gap_y[2] + 1)
        for net, x in (("ramp_a", gap_x[0]), ("ramp_b", gap_x[4])):
            self.via(x, bottom, 4, 6)
            self.drop(net, x, bottom)

        # grounded bottom plates
        width, height = 6 * pitch - 5, 4 * pitch - 5
        self.rect(METAL[5], x0 - 4, y0 - 4, x0 + width + 4, y0 + height + 4)
        middle = x0 + width / 2
        self.via(middle, y0 - 3, 4, 5)
        self.drop("vss", middle, y0 - 3)
        return x0 + width + 4

    # pass array of one channel: twenty pass units around the mirror unit, a dummy at each end

    def pass_array(self, x0, y0, channel):
        unit = self.devices["pmos_unit"]
        strips = sorted((p.bounding_box() for p in unit.polygons if (p.layer, p.datatype) == METAL[1]), key=lambda b: b[0][0])
        left, right = strips[0], strips[-1]
        poly = [p.bounding_box() for p in unit.polygons if (p.layer, p.datatype) == POLY][0]
        top = y0 + left[1][1] - left[0][1]
        length = poly[1][0] - poly[0][0]
        rail = y0 - 1.95
        gates, drains = [], []
        for i, kind in enumerate(UNITS):
            ux = x0 + i * UNIT_PITCH
            gate_x = ux + (poly[0][0] + poly[1][0]) / 2
            drain_x = ux + (right[0][0] + right[1][0]) / 2
            self.place(unit, ux, y0)
            self.place(self.devices["ntap"], gate_x - 0.5, rail - 0.5)
            self.rect(METAL[1], ux + left[0][0], rail, ux + left[1][0], y0 + 0.1)

            # gate contact above the channel end
            self.rect(POLY, gate_x - length / 2, top + 0.1, gate_x + length / 2, top + 0.3)
            self.rect(POLY, gate_x - 0.15, top + 0.3, gate_x + 0.15, top + 0.63)
            self.rect(CONT, gate_x - 0.08, top + 0.4, gate_x + 0.08, top + 0.56)
            self.rect(METAL[1], gate_x - 0.18, top + 0.3, gate_x + 0.18, top + 0.66)
            if kind == "D":
                # gate and drain onto the source strip
                self.rect(METAL[1], ux + left[0][0], top - 0.1, ux + left[1][0], top + 0.66)
                self.rect(METAL[1], ux + right[0][0], top - 0.1, ux + right[1][0], top + 0.66)
                self.rect(METAL[1], ux + left[0][0], top + 0.3, ux + right[1][0], top + 0.66)
                continue
            self.via(gate_x, top + 0.48, 1, 2)
            self.rect(METAL[1], ux + right[0][0], top - 0.1, ux + right[1][0], top + 1.6)
            gates.append(gate_x)
            drains.append(drain_x)

        # gate rail, and drain rails on each side of the mirror
        middle = UNITS.index("M") - 1
        self.rect(METAL[2], gates[0] - 0.2, top + 0.28, gates[-1] + 0.2, top + 0.68)
        for side in (drains[:middle], drains[middle + 1:]):
            for x in side:
                self.via(x, top + 1.6, 1, 2)
            self.rect(METAL[2], side[0] - 0.2, top + 1.4, side[-1] + 0.2, top + 1.8)
        self.via(drains[middle - 1], top + 1.6, 2, 4)
        self.drop(f"{channel}_force_hi", drains[middle - 1], top + 1.6)
        self.via(drains[middle + 1], top + 1.6, 2, 4)
        self.drop(f"{channel}_force_hi", drains[middle + 1], top + 1.6)
        self.via(drains[middle], top + 1.6, 1, 4)
        self.drop("ramp_" + channel, drains[middle], top + 1.6)
        self.via(gates[middle] - 5, top + 0.48, 2, 4)
        self.drop("gate_" + channel, gates[middle] - 5, top + 0.48)

        # source rail, fed from vdd at the mirror only
        end = x0 + len(UNITS) * UNIT_PITCH
        self.rect(METAL[1], x0 - 0.3, rail - 1.05, end, rail + 1.05)
        self.rect(METAL[2], x0 - 0.3, rail - 1.05, end, rail + 1.05)
        for k in range(int((end - x0) / 0.8)):
            for dy in (-0.5, 0.5):
                x = x0 + 0.2 + k * 0.8
                self.rect(VIA[1], x - 0.095, rail + dy - 0.095, x + 0.095, rail + dy + 0.095)
        self.via(gates[middle], rail, 2, 4)
        self.drop("vdd", gates[middle], rail)
        self.rect(NWELL, x0 - 0.6, rail - 1.6, end + 0.3, top + 0.31)

    # calibration pair: force and sense leave each terminal head on their own risers, and the
    # series links of both halves come from pair_wires, so their metal in the sense loop is equal

    def pair(self, x0, y0):
        segment, short, pitch = self.devices["rppd_segment"], self.devices["rppd_short"], PAIR_PITCH
        lift = length("rppd_segment") - length("rppd_short")
        near, far = y0 + 0.33, y0 + 150.89
        centre = [x0 + i * pitch + 2.6 for i in range(len(PAIR))]
        chains = {kind: [i for i, k in enumerate(PAIR) if k == kind] for kind in "AB"}
        last = chains["B"][-1]

        # the short segment sits higher, so that its far head lines up with the others' and its
        # extra track lies on the terminal riser, outside the sense loop
        for i in range(len(PAIR)):
            self.place(short if i == last else segment, x0 + i * pitch, y0 + 0.61 + lift * (i == last))

        for wires in pair_wires(PAIR, x0, near, far).values():
            for layer, xa, ya, xb, yb in wires:
                if layer == "via1":
                    self.via(xa, ya, 1, 2)
                else:
                    self.rect(METAL[layer], xa, ya, xb, yb)

        riser_y = near - 1.0 - 3 * TRACK - 1.2
        for kind, chain in chains.items():
            for end, i in (("hi", chain[0]), ("lo", chain[-1])):
                head = near + lift * (i == last)
                net = f"pair_{kind.lower()}_{end}"
                self.riser(f"{net} force", centre[i] - 1.5, head, riser_y)
                self.riser(f"{net} sense", centre[i] + 1.5, head, riser_y)

        # grounded dummies
        for i, j in ((0, 1), (len(PAIR) - 2, len(PAIR) - 1)):
            for k in (i, j):
                self.via(centre[k], near, 1, 2)
                self.via(centre[k], far, 1, 2)
                self.rect(METAL[2], centre[k] - 0.3, near, centre[k] + 0.3, far)
            for y in (near, far):
                self.rect(METAL[1], centre[i], y - 0.15, centre[j], y + 0.15)
            self.riser("vss", centre[i], near, riser_y)
        return centre[-1] + 2.6


UNIT_PITCH = 21.0
UNITS = "D" + "P" * 10 + "M" + "P" * 10 + "D"

# interdigitated halves, two grounded dummies at each end
PAIR = "DD" + "ABBABAABABBABAAB" + "DD"
PAIR_PITCH = 6.2


def length(name):
    return float(PCELLS[name][1]["l"].rstrip("u"))


# series links of each half, alternately at the far and the near heads, with a track for each
def pair_links(kinds):
    chains = {kind: [i for i, k in enumerate(kinds) if k == kind] for kind in "AB"}
    if set(kinds) - set("ABD") or len(chains["A"]) != len(chains["B"]) or len(chains["A"]) < 2:
        raise ValueError(f"not a pair of equal halves: {kinds!r}")
    links = [(kind, ("far", "near")[n % 2], min(i, j), max(i, j))
             for kind, chain in chains.items() for n, (i, j) in enumerate(zip(chain, chain[1:]))]
    tracks = {}
    for end in ("far", "near"):
        spans = [link for link in links if link[1] == end]
        tracks.update(zip(spans, assign_tracks(spans)))
    return {kind: [link[1:] + (tracks[link],) for link in links if link[0] == kind] for kind in "AB"}


# the first track choice that gives both halves the same spans on the same tracks, else the
# first that separates every overlap
def assign_tracks(spans):
    fallback = None
    for choice in itertools.product(range(3), repeat=len(spans)):
        clash = any(a == b and not (p[3] < q[2] or q[3] < p[2])
                    for (p, a), (q, b) in itertools.combinations(zip(spans, choice), 2))
        if clash:
            continue
        halves = [sorted((s[3] - s[2], t) for s, t in zip(spans, choice) if s[0] == kind) for kind in "AB"]
        if halves[0] == halves[1]:
            return choice
        fallback = fallback or choice
    if fallback is None:
        raise SystemExit("no track choice separates the pair's links")
    return fallback


# each link: metal1 from both heads out to its track, two via1 and a metal2 crossover on the
# track; rectangles as (layer, x0, y0, x1, y1) and vias as ("via1", x, y, x, y)
def pair_wires(kinds, x0, near, far):
    centre = [x0 + i * PAIR_PITCH + 2.6 for i in range(len(kinds))]
    wires = {}
    for kind, links in pair_links(kinds).items():
        wires[kind] = []
        for end, i, j, track in links:
            head, y = (far, far + 1.0 + track * TRACK) if end == "far" else (near, near - 1.0 - track * TRACK)
            for k in (i, j):
                wires[kind].append((1, centre[k] - 0.15, min(head, y), centre[k] + 0.15, max(head, y)))
                wires[kind].append(("via1", centre[k], y, centre[k], y))
            wires[kind].append((2, centre[i], y - 0.15, centre[j], y + 0.15))
    return wires


# metal in a half's sense loop: length of each layer's wires and the via count
def loop_metal(wires):
    totals = {}
    for layer, xa, ya, xb, yb in wires:
        if layer == "via1":
            totals["via1"] = totals.get("via1", 0) + 1
        else:
            key = f"metal{layer}"
            totals[key] = round(totals.get(key, 0) + max(abs(xb - xa), abs(yb - ya)), 3)
    return totals


# what one half's loop metal holds more than the other's, layer by layer
def loop_mismatch(first, second):
    keys = sorted(set(first) | set(second))
    return {key: round(first.get(key, 0) - second.get(key, 0), 3) for key in keys
            if abs(first.get(key, 0) - second.get(key, 0)) > 1e-6}


def ports(schematic):
    text = Path(schematic).read_text().replace("\n+", " ")
    found = re.search(r"^\.subckt\s+core\s+(.*)$", text, re.M | re.I)
    if not found:
        raise SystemExit(f"no core subcircuit in {schematic}")
    return found.group(1).split()


SWITCHES = [
    # kind, drain, gate, source
    ("pmos_w10", "force_hi", "cal", "res_force_hi"),
    ("pmos_w2", "sense_hi", "cal", "res_sense_hi"),
    ("pmos_w10", "force_hi", "cal_n", "pair_hi force"),
    ("pmos_w2", "sense_hi", "cal_n", "pair_hi sense"),
    ("nmos_w5", "force_lo", "cal_n", "res_force_lo"),
    ("nmos_w1", "sense_lo", "cal_n", "res_sense_lo"),
    ("nmos_w5", "force_lo", "cal", "pair_lo force"),
    ("nmos_w1", "sense_lo", "cal", "pair_lo sense"),
]

LOGIC = [
    ("sg13g2_inv_1", {"Y": "run_n", "A": "run"}),
    ("sg13g2_inv_1", {"Y": "sharp_a1", "A": "cross_a"}),
    ("sg13g2_inv_1", {"Y": "sharp_a2", "A": "sharp_a1"}),
    ("sg13g2_inv_1", {"Y": "flag_a", "A": "sharp_a2"}),
    ("sg13g2_inv_1", {"Y": "sharp_b1", "A": "cross_b"}),
    ("sg13g2_inv_1", {"Y": "sharp_b2", "A": "sharp_b1"}),
    ("sg13g2_inv_1", {"Y": "flag_b", "A": "sharp_b2"}),
    ("sg13g2_xor2_1", {"X": "differ", "A": "flag_a", "B": "flag_b"}),
    ("sg13g2_and2_1", {"X": "pulse", "A": "differ", "B": "run"}),
    ("sg13g2_and2_1", {"X": "done", "A": "flag_a", "B": "flag_b"}),
    ("sg13g2_dfrbp_1", {"Q": "order", "CLK": "flag_a", "D": "flag_b", "RESET_B": "run"}),
    ("sg13g2_buf_1", {"X": "sign", "A": "order"}),
]


def place(devices, stdcells, shift):
    core = Core(devices, stdcells)

    # device row
    x = 3.5
    for channel in "ab":
        for kind, drain, gate, source in SWITCHES:
            source = source.replace("res", "res_" + channel).replace("pair", "pair_" + channel)
            body = "vdd" if kind.startswith("pmos") else "vss"
            x = core.mos(kind, x, f"{channel}_{drain}", gate, source, body)
    for channel in "ab":
        x = core.mos("nmos_reset", x, "ramp_" + channel, "run_n", "vss", "vss")
    for channel in "ab":
        x = core.mos("nmos_threshold", x, "cross_" + channel, "ramp_" + channel, "vss", "vss")
        x = core.mos("pmos_threshold", x, "cross_" + channel, "ramp_" + channel, "vdd", "vdd")
    core.std_row(x, LOGIC)

    # pass arrays below the device row, alike but for a small shift that keeps their risers apart
    core.pass_array(shift, -13, "a")
    core.pass_array(shift + 2.5, -29, "b")

    # upper blocks over the channel
    nets = ["ramp_a", "vss", "ramp_b"] + [net for net, _, _ in core.below + core.above]
    nets += [f"pair_{half}_{end} {tap}" for half in "ab" for end in ("hi", "lo") for tap in ("force", "sense")]
    nets = list(dict.fromkeys(nets))
    top = 12 + len(nets) * TRACK
    x = core.ramps(0, top + 10)
    core.pair(x + 6, top + 6)
    return core, nets


def draw(build, schematic="spice/core.spice"):
    devices = kit_devices(build / "devices.gds", PCELLS)
    stdcells = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells if cell.name in {name for name, _ in LOGIC}}

    # the arrays move right until none of their risers meets another block's
    for step in range(40):
        core, nets = place(devices, stdcells, 0.5 * step)
        clashes = core.drop_clashes(12, nets)
        if not clashes:
            break
    else:
        raise SystemExit(f"risers clash: {clashes}")
    core.channel(12, nets, ports(schematic), matched=("ramp_a", "ramp_b"))

    library = gdstk.Library("nictherm_core")
    library.add(core.cell, *core.used.values())
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/core.gds")
    parser.add_argument("--png", help="also draw a picture of the layout")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = draw(out.parent)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"core: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    if arguments.png:
        picture(out, arguments.png)


if __name__ == "__main__":
    main()
