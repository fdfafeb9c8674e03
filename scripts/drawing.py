import itertools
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


def kit_devices(path, pcells):
    klayout(KLAYOUT_SCRIPT.format(pcells=pcells, path=str(path)))
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    # the ntap's buried layer fails NBL.a beside long devices and a plain well tie needs none
    cells["ntap"].filter([(32, 0)])
    return cells


def snap(value):
    return round(value * 200) / 200


class Block:
    def __init__(self, name, devices, stdcells):
        self.cell = gdstk.Cell(name)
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

    # metal4 drops of different nets that the channel would draw touching, as (net, x, net, x)
    def drop_clashes(self, y0, nets):
        spans = []
        for net, x, ya in self.above:
            y = y0 + nets.index(net) * TRACK
            spans.append((net, x, min(y, ya) - 0.25, max(y, ya) + 0.25))
        return [(a[0], a[1], b[0], b[1]) for a, b in itertools.combinations(spans, 2)
                if a[0] != b[0] and abs(a[1] - b[1]) < 0.75 and a[2] < b[3] and b[2] < a[3]]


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


def picture(gds, png):
    layers = PDK / "libs.tech/klayout/tech/sg13g2.lyp"
    klayout(PICTURE_SCRIPT.format(gds=str(Path(gds).resolve()), layers=str(layers), png=str(Path(png).resolve())))


# via1 spot and metal1 pad on a pin, the pad kept inside the pin where it is narrower than a square pad
def pin_pad(cell, label, offset):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == METAL[1] and p.contain(label.origin)]
    lx, ly = label.origin
    for hx, hy in ((0.145, 0.145), (0.145, 0.105), (0.105, 0.145)):
        best = None
        for i in range(-40, 41):
            for j in range(-40, 41):
                px, py = snap(lx + i * 0.02), snap(ly + j * 0.02)
                box = gdstk.rectangle((px - hx, py - hy), (px + hx, py + hy))
                if any(not gdstk.boolean(box, shape, "not") for shape in shapes):
                    distance = (px - lx) ** 2 + (py - ly) ** 2
                    if best is None or distance < best[0]:
                        best = (distance, px, py)
        if best is not None:
            return best[1] + offset, best[2], hx, hy
    raise SystemExit(f"no via spot on pin {label.text} of {cell.name}")


# standard-cell row like std_row, for cells whose pins are narrower than a square via pad or share a
# column (sg13g2_nor3_1); a pin whose column is taken by a pin above it jogs sideways on metal2
def fitted_row(block, x, instances):
    shapes = []
    for name, pins in instances:
        cell = block.stdcells[name]
        block.place(cell, x, 0)
        pads = [(pin_pad(cell, label, x), pins[label.text]) for label in cell.labels if label.text in pins]
        pads.sort(key=lambda pad: -pad[0][1])
        waiting = [(px - 0.145, px + 0.145, py - 0.145, py + 0.145) for (px, py, _, _), _ in pads]
        for k, ((px, py, hx, hy), net) in enumerate(pads):
            lane, drawn = free_lane(px, py, shapes + waiting[k + 1:])
            block.rect(VIA[1], px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            block.rect(METAL[1], px - hx, py - hy, px + hx, py + hy)
            for x0, x1, y0, y1 in drawn[:2]:
                block.rect(METAL[2], x0, y0, x1, y1)
            shapes += drawn
            block.below.append((net, snap(lane), snap(py)))
        x += cell_width(cell)

    # rails run on past the row to their own stubs
    for y in (0.0, 3.78):
        block.rect(METAL[1], x - 0.5, y - 0.22, x + 2.5, y + 0.22)
    block.stub("vss", x + 2.1, 0.0)
    block.stub("vdd", x + 1.2, 3.78)
    return x + 3


# nearest column to a pad whose metal2 (pad, jog and the riser upwards) keeps 0.21 um from every shape
def free_lane(x, y, shapes):
    for step in range(200):
        for lane in (snap(x - step * 0.02), snap(x + step * 0.02)):
            drawn = [(x - 0.145, x + 0.145, y - 0.145, y + 0.145),
                     (min(x, lane) - 0.1, max(x, lane) + 0.1, y - 0.145, y + 0.145),
                     (lane - 0.1, lane + 0.1, y, 1e6)]
            if not any(near(a, b) for a in drawn for b in shapes):
                return lane, drawn
    raise SystemExit(f"no free column near x = {x:.2f}")


def near(a, b):
    return max(a[0] - b[1], b[0] - a[1]) < 0.2099 and max(a[2] - b[3], b[2] - a[3]) < 0.2099
