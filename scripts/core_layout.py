#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk

from drawing import LABEL, METAL, TRACK, VIA, Block, STDCELLS, kit_devices, picture, snap

# kit pcells, one at a time
PCELLS = {
    "pmos_w10": ("pmos", {"w": "10u", "l": "0.25u"}),
    "pmos_w2": ("pmos", {"w": "2u", "l": "0.25u"}),
    "nmos_w5": ("nmos", {"w": "5u", "l": "0.25u"}),
    "nmos_w1": ("nmos", {"w": "1u", "l": "0.25u"}),
    "pmos_mirror": ("pmos", {"w": "8u", "l": "20u"}),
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

    # calibration pair, strips 2 to 17 interleaved ABBA, two grounded dummies at each end

    def pair(self, x0, y0):
        segment, short, pitch = self.devices["rppd_segment"], self.devices["rppd_short"], 6.2
        kinds = "DD" + "ABBA" * 4 + "DD"
        near, far = y0 + 0.33, y0 + 150.94
        centre = [x0 + i * pitch + 2.6 for i in range(len(kinds))]
        chains = {kind: [i for i, k in enumerate(kinds) if k == kind] for kind in "AB"}
        last = chains["B"][-1]
        for i in range(len(kinds)):
            self.place(short if i == last else segment, x0 + i * pitch, y0 + 0.61)

        # the short segment's far head metal runs up to the other heads' links
        lift = length("rppd_segment") - length("rppd_short")
        self.rect(METAL[1], centre[last] - 2.58, far - lift - 0.15, centre[last] + 2.58, far + 0.15)

        # series links alternate ends: metal1 between neighbours, metal2 over the other half
        for kind, chain in chains.items():
            for n, (i, j) in enumerate(zip(chain, chain[1:])):
                y = far if n % 2 == 0 else near
                if j == i + 1:
                    self.rect(METAL[1], centre[i], y - 0.15, centre[j], y + 0.15)
                else:
                    self.via(centre[i], y, 1, 2)
                    self.via(centre[j], y, 1, 2)
                    self.rect(METAL[2], centre[i], y - 0.145, centre[j], y + 0.145)
            for net, i in ((f"pair_{kind.lower()}_hi", chain[0]), (f"pair_{kind.lower()}_lo", chain[-1])):
                self.riser(net, centre[i], near, y0 - 2)

        for i, j in ((0, 1), (len(kinds) - 2, len(kinds) - 1)):
            for k in (i, j):
                self.via(centre[k], near, 1, 2)
                self.via(centre[k], far, 1, 2)
                self.rect(METAL[2], centre[k] - 0.3, near, centre[k] + 0.3, far)
            for y in (near, far):
                self.rect(METAL[1], centre[i], y - 0.15, centre[j], y + 0.15)
            self.riser("vss", centre[i], near, y0 - 2)
        return centre[-1] + 2.6

def length(name):
    return float(PCELLS[name][1]["l"].rstrip("u"))


PORTS = ("vdd vss cal cal_n run gate_a gate_b a_force_hi a_sense_hi a_force_lo a_sense_lo b_force_hi b_sense_hi "
         "b_force_lo b_sense_lo res_a_hi res_a_lo res_b_hi res_b_lo pulse sign done").split()

SWITCHES = [
    # kind, drain, gate, source
    ("pmos_w10", "force_hi", "cal", "res_hi"),
    ("pmos_w2", "sense_hi", "cal", "res_hi"),
    ("pmos_w10", "force_hi", "cal_n", "pair_hi"),
    ("pmos_w2", "sense_hi", "cal_n", "pair_hi"),
    ("nmos_w5", "force_lo", "cal_n", "res_lo"),
    ("nmos_w1", "sense_lo", "cal_n", "res_lo"),
    ("nmos_w5", "force_lo", "cal", "pair_lo"),
    ("nmos_w1", "sense_lo", "cal", "pair_lo"),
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


def draw(build):
    devices = kit_devices(build / "devices.gds", PCELLS)
    stdcells = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells if cell.name in {name for name, _ in LOGIC}}
    core = Core(devices, stdcells)

    # device row
    x = 3.5
    for channel in "ab":
        res = "res_" + channel
        for kind, drain, gate, source in SWITCHES:
            source = source.replace("res", res).replace("pair", "pair_" + channel)
            body = "vdd" if kind.startswith("pmos") else "vss"
            x = core.mos(kind, x, f"{channel}_{drain}", gate, source, body)
    for channel in "ab":
        x = core.mos("pmos_mirror", x, "ramp_" + channel, "gate_" + channel, "vdd", "vdd")
    for channel in "ab":
        x = core.mos("nmos_reset", x, "ramp_" + channel, "run_n", "vss", "vss")
    for channel in "ab":
        x = core.mos("nmos_threshold", x, "cross_" + channel, "ramp_" + channel, "vss", "vss")
        x = core.mos("pmos_threshold", x, "cross_" + channel, "ramp_" + channel, "vdd", "vdd")
    core.std_row(x, LOGIC)

    # upper blocks over the channel
    nets = list(dict.fromkeys(["ramp_a", "vss", "ramp_b"] + [net for net, _, _ in core.below]))
    nets += [net for net in ("pair_a_hi", "pair_a_lo", "pair_b_hi", "pair_b_lo") if net not in nets]
    top = 12 + len(nets) * TRACK
    x = core.ramps(0, top + 10)
    core.pair(x + 6, top + 4)
    core.channel(12, nets, PORTS, matched=("ramp_a", "ramp_b"))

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
