#!/usr/bin/env python3
import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25
TRACK = 0.6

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

KLAYOUT_SCRIPT = """
import pya
source = pya.Layout()
source.technology_name = "sg13g2"
target = pya.Layout()
for name, (pcell, params) in {pcells!r}.items():
    params = dict(params, ng="1") if pcell in ("nmos", "pmos", "nmosHV") else params
    variant = source.create_cell(pcell, "SG13_dev", params)
    target.create_cell(name).copy_tree(variant)
target.write({path!r})
"""


PICTURE_SCRIPT = """
import pya
view = pya.LayoutView()
view.load_layout({gds!r}, "sg13g2")
view.load_layer_props({layers!r})
view.max_hier()
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image({png!r}, 900, 560)
"""


def klayout(text):
    with tempfile.NamedTemporaryFile("w", suffix=".py") as script:
        script.write(text)
        script.flush()
        env = dict(os.environ, KLAYOUT_PATH=str(PDK / "libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-r", script.name], check=True, env=env)


def kit_devices(path):
    klayout(KLAYOUT_SCRIPT.format(pcells=PCELLS, path=str(path)))
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    # the ntap's buried layer fails NBL.a beside long devices and a plain well tie needs none
    cells["ntap"].filter([(32, 0)])
    return cells


def snap(value):
    return round(value * 200) / 200


class Core:
    def __init__(self, devices, stdcells):
        self.cell = gdstk.Cell("core")
        self.devices, self.stdcells = devices, stdcells
        self.used = {}
        self.below = []
        self.above = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *layer))

    def place(self, source, x, y):
        self.used[source.name] = source
        self.cell.add(gdstk.Reference(source, (snap(x), snap(y))))

    def via(self, x, y, low, high):
        for level in range(low, high):
            size, pad = (0.42, 1.0) if level == 5 else (0.19, 0.29 if level == low else 0.4)
            top = 2.0 if level == 5 else 0.29 if level + 1 == high else 0.4
            self.rect(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            self.rect(METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            self.rect(METAL[level + 1], x - top / 2, y - top / 2, x + top / 2, y + top / 2)

    # device row terminals, reached from the channel on metal2
    def stub(self, net, x, y):
        self.via(x, y, 1, 2)
        self.below.append((net, snap(x), snap(y)))

    # upper block terminals, reached on metal4
    def drop(self, net, x, y):
        self.above.append((net, snap(x), snap(y)))

    # device row

    def mos(self, kind, x, drain, gate, source, body):
        device = self.devices[kind]
        self.place(device, x, 0)
        strips = sorted((p for p in device.polygons if (p.layer, p.datatype) == METAL[1]), key=lambda p: p.bounding_box()[0][0])
        left, right = strips[0].bounding_box(), strips[-1].bounding_box()
        poly = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == POLY][0]
        width = left[1][1] - left[0][1]
        gate_x = x + (poly[0][0] + poly[1][0]) / 2
        length = poly[1][0] - poly[0][0]

        # gate contact above the channel end
        self.rect(POLY, gate_x - length / 2, width + 0.1, gate_x + length / 2, width + 0.3)
        self.rect(POLY, gate_x - 0.15, width + 0.3, gate_x + 0.15, width + 0.63)
        self.rect(CONT, gate_x - 0.08, width + 0.4, gate_x + 0.08, width + 0.56)
        self.rect(METAL[1], gate_x - 0.18, width + 0.3, gate_x + 0.18, width + 0.66)
        self.stub(gate, gate_x, width + 0.48)

        # source and drain out to the sides
        self.rect(METAL[1], x - 1.3, 0, x + left[1][0], 0.36)
        self.stub(source, x - 1.1, 0.18)
        right_x = x + right[1][0]
        self.rect(METAL[1], x + right[0][0], 0, right_x + 1.3, 0.36)
        self.stub(drain, right_x + 1.1, 0.18)

        # body tap
        pmos = kind.startswith("pmos")
        tap = self.devices["ntap" if pmos else "ptap"]
        self.place(tap, x - 3.1, 0)
        self.stub(body, x - 2.6, 0.5)
        end = right_x + 0.38
        if right_x - x > 10:
            # long devices need a second tap within the latch-up distance
            self.place(tap, right_x + 1.7, 0)
            self.stub(body, right_x + 2.2, 0.5)
            end = right_x + 3.0
        if pmos:
            self.rect(NWELL, x - 3.4, -0.31, end, max(width + 0.31, 1.3))
        return end + 5.5

    def std_row(self, x, instances):
        for name, pins in instances:
            cell = self.stdcells[name]
            self.place(cell, x, 0)
            for label in cell.labels:
                if label.text in pins:
                    self.stub(pins[label.text], *pin_via(cell, label, x))
            x += cell_width(cell)
        # rails run on past the row to their own stubs
        for y in (0.0, 3.78):
            self.rect(METAL[1], x - 0.5, y - 0.22, x + 2.5, y + 0.22)
        self.stub("vss", x + 2.1, 0.0)
        self.stub("vdd", x + 1.2, 3.78)
        return x + 3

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

    def riser(self, net, x, head, y):
        self.via(x, head, 1, 2)
        self.rect(METAL[2], x - 0.1, y, x + 0.1, head)
        self.via(x, y, 2, 4)
        self.drop(net, x, y)

    # channel of metal3 tracks, one a net, between the device row and the upper blocks

    def channel(self, y0, nets, ports, matched=()):
        spans = {net: [x for n, x, _ in self.below + self.above if n == net] for net in nets}
        longest = max((max(xs) - min(xs) for net, xs in spans.items() if net in matched), default=0)
        for k, net in enumerate(nets):
            y = y0 + k * TRACK
            below = [(x, yb) for n, x, yb in self.below if n == net]
            above = [(x, ya) for n, x, ya in self.above if n == net]
            xs = spans[net]
            # matched nets get tracks of one length, the short one running on past its last via
            end = max(max(xs), min(xs) + longest) if net in matched else max(xs)
            self.rect(METAL[3], min(xs) - 0.5, y - 0.15, end + 0.5, y + 0.15)
            for x, yb in below:
                self.rect(METAL[2], x - 0.1, yb, x + 0.1, y)
                self.via(x, y, 2, 3)
            for x, ya in above:
                self.rect(METAL[4], x - 0.1, y, x + 0.1, ya)
                self.via(x, y, 3, 4)
            if net in ports:
                self.cell.add(gdstk.Label(net, (snap(min(xs) - 0.3), snap(y)), layer=METAL[3][0], texttype=LABEL))


def length(name):
    return float(PCELLS[name][1]["l"].rstrip("u"))


def cell_width(cell):
    boundary = [p for p in cell.polygons if (p.layer, p.datatype) == (189, 4)][0].bounding_box()
    return boundary[1][0] - boundary[0][0]


# via1 spot on a pin's metal1 nearest its label, with room for the enclosure
def pin_via(cell, label, offset):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == METAL[1] and p.contain(label.origin)]
    lx, ly = label.origin
    best = None
    for i in range(-40, 41):
        for j in range(-40, 41):
            px, py = snap(lx + i * 0.02), snap(ly + j * 0.02)
            for hx, hy in ((0.145, 0.105), (0.105, 0.145)):
                corners = [(px - hx, py - hy), (px + hx, py - hy), (px + hx, py + hy), (px - hx, py + hy)]
                box = gdstk.Polygon(corners)
                if any(not gdstk.boolean(box, shape, "not") for shape in shapes):
                    distance = (px - lx) ** 2 + (py - ly) ** 2
                    if best is None or distance < best[0]:
                        best = (distance, px, py)
    if best is None:
        raise SystemExit(f"no via spot on pin {label.text} of {cell.name}")
    return best[1] + offset, best[2]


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
    devices = kit_devices(build / "devices.gds")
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
        layers = PDK / "libs.tech/klayout/tech/sg13g2.lyp"
        klayout(PICTURE_SCRIPT.format(gds=str(out.resolve()), layers=str(layers), png=str(Path(arguments.png).resolve())))


if __name__ == "__main__":
    main()
