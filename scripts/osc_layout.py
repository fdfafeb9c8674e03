#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

from drawing import CONT, METAL, NWELL, POLY, TRACK, Block, STDCELLS, fitted_row, kit_devices, picture, snap

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice/osc.spice"
PORTS = "vdd vss gate_o force_hi en osc_clk".split()

# device row: the latch's cells in the middle, each ramp's sense stage and then its group of cascode,
# switches and threshold inverter on either side, every device in one orientation
TAIL = ["xbias_cap", "xlate_1", "xlate_2", "xlate_3", "xlate_4"]
GROUPS = [["xcascode_a", "xreset_a", "xidle_a", "xthreshold_an", "xthreshold_ap"],
          ["xthreshold_bn", "xthreshold_bp", "xidle_b", "xreset_b", "xcascode_b"]]
SENSE = [[f"xsense_{ramp}n", f"xsense_{ramp}p", f"xpass_{ramp}n", f"xpass_{ramp}p"] for ramp in "ab"]
ROW = TAIL + GROUPS[0] + SENSE[0] + SENSE[1] + GROUPS[1]
ARRAY = ["xpass", "xmirror_a", "xmirror_b"]
RAMPS = ["xramp_a", "xramp_b"]
FEEDBACK = ["xfeedback_a", "xfeedback_b"]
RESISTORS = ["xbias_top", "xbias_bottom", "xpreset_high", "xpreset_sil"]
PINS = {
    "sg13g2_inv_1": ["Y", "A"],
    "sg13g2_buf_1": ["X", "A"],
    "sg13g2_buf_2": ["X", "A"],
    "sg13g2_nor2_1": ["Y", "A", "B"],
    "sg13g2_nor3_1": ["Y", "A", "B", "C"],
}

SEGMENT = 50.0
UNIT_GAP = 1.2
TAP_GAP = 0.7


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def read_schematic(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    instances = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        sizes = {key: number(value) for key, value in (word.split("=") for word in words[1:] if "=" in word)}
        instances[words[0]] = {"kind": nodes[-1], "nodes": nodes[:-1], **sizes}
    wanted = ROW + ARRAY + RAMPS + FEEDBACK + RESISTORS
    missing = [name for name in wanted if name not in instances]
    if missing:
        raise SystemExit(f"{path}: no instance {' '.join(missing)}")
    cells = [name for name, item in instances.items() if item["kind"] in PINS]
    extra = set(instances) - set(wanted) - set(cells)
    if extra:
        raise SystemExit(f"{path}: nowhere to draw {' '.join(sorted(extra))}")
    return instances


def tag(value):
    return f"{value:g}".replace(".", "p")


def mos_name(item):
    return f"{item['kind'].split('_')[-1]}_{tag(item['w'])}_{tag(item['l'])}"


# series segments of at most SEGMENT um, whose lengths add up to the schematic's
def segments(item):
    count = max(1, math.ceil(item["l"] / SEGMENT - 1e-9))
    return count, round(item["l"] / count, 2)


def resistor_width(item):
    return segments(item)[0] * (item["w"] + 1.4) + 1.6


def resistor_drops(x0, item):
    count = segments(item)[0]
    last = x0 + (count - 1) * (item["w"] + 1.4) + item["w"] / 2
    return x0 + item["w"] / 2, last + item["w"] / 2 + 0.7 if count % 2 else last


# every drop to the channel is a metal4 line of its own
def check_drops(drops):
    ordered = sorted(drops, key=lambda drop: drop[1])
    for (net, x, _), (other, x_other, _) in zip(ordered, ordered[1:]):
        if net != other and x_other - x < 0.6:
            raise SystemExit(f"drops of {net} and {other} meet at x = {x:.2f}")


def resistor_name(item):
    length = segments(item)[1]
    return f"{item['kind']}_{tag(item['w'])}_{tag(length)}"


# checkerboard of the two mirror sets over two rows; with an odd count a half turn about the middle
# swaps the sets, and the rows' centroids then differ by a row pitch over the count
def checkerboard(units):
    return ["ab"[column % 2] for column in range(units)], ["ba"[column % 2] for column in range(units)]


def strip_height(device):
    return max(p.bounding_box()[1][1] for p in device.polygons if (p.layer, p.datatype) == METAL[1])


def pass_columns(count, row_width, unit_pitch):
    choices = [c for c in range(2, count + 1) if count % c == 0 and (count // c) % 2 == 0]
    if not choices and count % 2 == 0:
        choices = [1]
    if not choices:
        raise SystemExit(f"no even split of {count} pass units into rows")
    return min(choices, key=lambda c: abs((c + 2) * unit_pitch - row_width))


class Osc(Block):
    def __init__(self, devices, stdcells):
        super().__init__("osc", devices, stdcells)

    # one array unit, gate contact above and source on the left; a dummy ties every terminal to vdd

    def unit(self, name, x, y, drain, tracks):
        device = self.devices[name]
        self.place(device, x, y)
        strips = sorted((p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == METAL[1]), key=lambda b: b[0][0])
        poly = [p.bounding_box() for p in device.polygons if (p.layer, p.datatype) == POLY][0]
        width = strips[0][1][1] - strips[0][0][1]
        gate_x = x + (poly[0][0] + poly[1][0]) / 2
        length = poly[1][0] - poly[0][0]
        source_x = x + (strips[0][0][0] + strips[0][1][0]) / 2
        drain_x = x + (strips[-1][0][0] + strips[-1][1][0]) / 2

        self.rect(POLY, gate_x - length / 2, y + width + 0.1, gate_x + length / 2, y + width + 0.3)
        self.rect(POLY, gate_x - 0.15, y + width + 0.3, gate_x + 0.15, y + width + 0.63)
        self.rect(CONT, gate_x - 0.08, y + width + 0.4, gate_x + 0.08, y + width + 0.56)
        self.rect(METAL[1], gate_x - 0.18, y + width + 0.3, gate_x + 0.18, y + width + 0.66)
        if drain is None:
            self.rect(METAL[1], source_x - 0.08, y + width - 0.1, source_x + 0.08, y + width + 0.66)
            self.rect(METAL[1], source_x - 0.08, y + width + 0.3, gate_x, y + width + 0.66)
        self.via(source_x, tracks["vdd"], 1, 2)
        self.via(drain_x, tracks[drain or "vdd"], 1, 2)
        return gate_x

    # pass units and both mirror sets in one array, mirrors in the middle two rows, a dummy at
    # every row end and a tap strip between rows; the spines run down the middle

    def array(self, x0, y0, instances, strip, pitch, width):
        passes, mirror_a = instances["xpass"], instances["xmirror_a"]
        units = int(mirror_a["m"])
        count = int(passes.get("ng", 1) * passes.get("m", 1))
        columns = pass_columns(count, (units + 2) * pitch["array_mirror"], pitch["array_pass"])
        pass_rows = [["p"] * columns] * (count // columns // 2)
        top, bottom = checkerboard(units)
        rows = [("array_pass", row) for row in pass_rows] + [("array_mirror", bottom), ("array_mirror", top)]
        rows += [("array_pass", row) for row in pass_rows]
        middle = x0 + width / 2
        spine = {"gate_o": middle - 2, "source_a": middle - 1, "vdd": middle, "source_b": middle + 1, "force_hi": middle + 2}
        drains = {"p": "force_hi", "a": "source_a", "b": "source_b"}

        def tap(y):
            self.place(strip, x0, y)
            self.via(middle, y + 0.5, 1, 3)

        y = y0
        tap(y)
        y += 1.0 + TAP_GAP
        for name, row in rows:
            height = strip_height(self.devices[name])
            nets = ["vdd"] + sorted({drains[kind] for kind in row})
            tracks = {net: y + height * (k + 0.5) / len(nets) for k, net in enumerate(nets)}
            start = middle - (len(row) + 2) * pitch[name] / 2 + UNIT_GAP / 2
            gates = []
            for k, kind in enumerate([None] + row + [None]):
                gate_x = self.unit(name, start + k * pitch[name], y, drains[kind] if kind else None, tracks)
                if kind:
                    gates.append(gate_x)
            end = start + (len(row) + 2) * pitch[name] - UNIT_GAP
            left, right = min(gates[0], spine["gate_o"]), max(gates[-1], spine["gate_o"])
            self.rect(METAL[1], left - 0.18, y + height + 0.3, right + 0.18, y + height + 0.66)
            for net, track in tracks.items():
                self.rect(METAL[2], start - 0.1, track - 0.15, end + 0.1, track + 0.15)
                self.via(spine[net], track, 2, 3)
            self.via(spine["gate_o"], y + height + 0.48, 1, 3)
            y += height + 0.66 + TAP_GAP
            tap(y)
            y += 1.0 + TAP_GAP
        self.rect(NWELL, x0 - 1.0, y0 - 1.0, x0 + width + 1.0, y - TAP_GAP + 1.0)

        # spines down to the channel
        base = y0 - 2.5
        for net, x in spine.items():
            self.rect(METAL[3], x - 0.15, base, x + 0.15, y - TAP_GAP - 0.5)
            self.via(x, base, 3, 4)
            self.drop(net, x, base)
        return y - TAP_GAP + 1.0

    # one ramp capacitor over each device group, at the same place in both, strapped down on top metal

    def ramps(self, centres, y0, side):
        unit = self.devices["ramp"]
        bottom = y0 - 6.5
        for net, cx in zip(("ramp_a", "ramp_b"), centres):
            self.place(unit, cx - side / 2, y0)
            self.rect(METAL[6], cx - 1, bottom - 1, cx + 1, y0 + side / 2 + 1)
            self.via(cx, bottom, 4, 6)
            self.drop(net, cx, bottom)

            # grounded bottom plate, tapped beside the strap
            self.rect(METAL[5], cx - side / 2 - 4, y0 - 4, cx + side / 2 + 4, y0 + side + 4)
            self.via(cx + side / 2 + 2, y0 - 3, 4, 5)
            self.drop("vss", cx + side / 2 + 2, y0 - 3)

    # straight kit segments, linked at alternate ends on metal1

    def resistor(self, x0, y0, item, base):
        count = segments(item)[0]
        cell = self.devices[resistor_name(item)]
        heads = sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == METAL[1]), key=lambda b: b[0][1])
        near, far = y0 + (heads[0][0][1] + heads[0][1][1]) / 2, y0 + (heads[-1][0][1] + heads[-1][1][1]) / 2
        half = (heads[0][1][1] - heads[0][0][1]) / 2
        pitch = item["w"] + 1.4
        centres = [x0 + k * pitch + item["w"] / 2 for k in range(count)]
        for k in range(count):
            self.place(cell, x0 + k * pitch, y0)
        for k in range(count - 1):
            y = far if k % 2 == 0 else near
            self.rect(METAL[1], centres[k], y - half, centres[k + 1], y + half)
        first, second = item["nodes"][:2]
        first_x, second_x = resistor_drops(x0, item)
        self.riser(first, first_x, near, base)
        if count % 2:
            # the far head's riser runs down beside the segment, clear of the near head's via
            self.rect(METAL[1], centres[-1], far - half, second_x + 0.15, far + half)
            self.riser(second, second_x, far, base)
        else:
            self.riser(second, second_x, near, base)
        return x0 + resistor_width(item)


def draw(build, schematic):
    instances = read_schematic(schematic)
    pcells = {"ntap": ("ntap1", {"w": "1u", "l": "1u"}), "ptap": ("ptap1", {"w": "1u", "l": "1u"})}
    for name in ROW:
        item = instances[name]
        pcells[mos_name(item)] = (item["kind"].split("_")[-1], {"w": f"{item['w']:g}u", "l": f"{item['l']:g}u"})
    passes, mirror, other = (instances[name] for name in ARRAY)
    if any(mirror.get(key) != other.get(key) for key in ("w", "l", "m")):
        raise SystemExit("the two mirror sets differ")
    pass_width = passes["w"] / passes.get("ng", 1)
    pcells["array_pass"] = ("pmos", {"w": f"{snap(pass_width):g}u", "l": f"{passes['l']:g}u"})
    pcells["array_mirror"] = ("pmos", {"w": f"{mirror['w']:g}u", "l": f"{mirror['l']:g}u"})
    ramp_a, ramp_b = (instances[name] for name in RAMPS)
    if (ramp_a["w"], ramp_a["l"]) != (ramp_b["w"], ramp_b["l"]):
        raise SystemExit("the two ramps differ")
    pcells["ramp"] = ("cmim", {"w": f"{ramp_a['w']:g}u", "l": f"{ramp_a['l']:g}u"})
    for name in FEEDBACK + RESISTORS:
        item = instances[name]
        length = segments(item)[1]
        pcells[resistor_name(item)] = (item["kind"], {"w": f"{item['w']:g}u", "l": f"{length:g}u", "b": "0"})

    # tap strip as wide as the widest array row
    unit_pitch = {key: float(pcells[key][1]["l"].rstrip("u")) + 0.68 + UNIT_GAP for key in ("array_pass", "array_mirror")}
    units = int(mirror["m"])
    count = int(passes.get("ng", 1) * passes.get("m", 1))
    columns = pass_columns(count, (units + 2) * unit_pitch["array_mirror"], unit_pitch["array_pass"])
    width = snap(max((units + 2) * unit_pitch["array_mirror"], (columns + 2) * unit_pitch["array_pass"]))
    pcells["tap_strip"] = ("ntap1", {"w": f"{width:g}u", "l": "1u"})

    devices = kit_devices(build / "osc_devices.gds", pcells)
    devices["tap_strip"].filter([(32, 0)])
    kinds = {item["kind"] for item in instances.values() if item["kind"] in PINS}
    stdcells = {cell.name: cell for cell in gdstk.read_gds(str(STDCELLS)).cells if cell.name in kinds}
    osc = Osc(devices, stdcells)

    # device row
    x = 3.5
    starts = {}
    logic = []
    for name, item in instances.items():
        if item["kind"] in PINS:
            pins = PINS[item["kind"]]
            logic.append((item["kind"], dict(zip(pins, item["nodes"][:len(pins)]))))
    for name in ROW:
        if name == SENSE[1][0]:
            x = fitted_row(osc, x - 2.5, logic) + 3.0
        item = instances[name]
        drain, gate, source, body = item["nodes"]
        starts[name] = x
        x = osc.mos(mos_name(item), x, drain, gate, source, body)
    row_end = x

    # upper blocks over the channel: each ramp over its own group and the feedback resistors over
    # the sense stages, then the array, then the other resistors, each level centred on the row
    nets = list(dict.fromkeys(["vss", "ramp_a", "ramp_b", "vdd"] + [net for net, _, _ in osc.below]))
    extra = ["gate_o", "force_hi", "source_a", "source_b", "preset_mid"]
    nets += [net for net in extra if net not in nets]
    tallest = max(instances[name]["w"] for name in ROW)
    channel = snap(max(12.0, tallest + 4.0))
    top = channel + len(nets) * TRACK
    centres = [sum(xs) / len(xs) for xs in ([x for net, x, _ in osc.below if net == ramp] for ramp in ("ramp_a", "ramp_b"))]
    osc.ramps(centres, top + 10, ramp_a["w"])
    for name, sense in zip(FEEDBACK, SENSE):
        osc.resistor(starts[sense[0]], top + 4, instances[name], top + 1)
    middle = (3.5 + row_end) / 2
    level = max(top + 10 + ramp_a["w"] + 8, top + 8 + max(instances[name]["l"] for name in FEEDBACK))
    level = osc.array(middle - width / 2, level + 3, instances, devices["tap_strip"], unit_pitch, width) + 6

    # the resistors' drops pass the array and the ramps, so they keep clear of every drop below
    span = sum(resistor_width(instances[name]) for name in RESISTORS)
    for shift in range(200):
        x = middle - span / 2 + shift * 0.5
        drops = []
        for name in RESISTORS:
            drops += [(name, spot, 0) for spot in resistor_drops(x, instances[name])]
            x += resistor_width(instances[name])
        if all(abs(spot - other) >= 0.8 for _, spot, _ in drops for _, other, _ in osc.above):
            break
    x = middle - span / 2 + shift * 0.5
    for name in RESISTORS:
        x = osc.resistor(x, level + 3, instances[name], level)
    check_drops(osc.above)
    osc.channel(channel, nets, PORTS, matched=("ramp_a", "ramp_b"))

    library = gdstk.Library("nictherm_osc")
    library.add(osc.cell, *osc.used.values())
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/osc.gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--png", help="also draw a picture of the layout")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = draw(out.parent, Path(arguments.schematic))
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"osc: {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    if arguments.png:
        picture(out, arguments.png)


if __name__ == "__main__":
    main()
