"""Active area of each block and the estimated wire load of each net, read from spice/."""

import argparse
import math
import os
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ["ota_n", "ota_p", "gen", "ladder", "res_a", "res_b", "res_o", "core", "osc", "nictherm"]

# kit devices: routed terminals and area kind
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rsil", "rppd", "rhigh"}
MIM = {"cap_cmim"}

# route capacitance, from Metal1 and Metal2 at minimum width, rounded up
WIRE_FF_PER_UM = 0.1
UTILISATION = 0.5

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_subcircuits(paths):
    """Every .subckt in the files: ports, default parameters and instance lines."""
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        current = None
        for line in lines:
            tokens = line.split()
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                defaults = dict(t.lower().split("=", 1) for t in tokens[2:] if "=" in t)
                current = {"ports": ports, "defaults": defaults, "instances": []}
                subcircuits[tokens[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                words = [t for t in tokens[1:] if "=" not in t]
                params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
                current["instances"].append({"name": tokens[0], "nodes": words[:-1], "cell": words[-1], "params": params})
            elif current is not None and head[0] in "rcl":
                current["instances"].append({"name": tokens[0], "nodes": tokens[1:3], "cell": head[0], "params": {}})
    return subcircuits


def value(params, key, defaults, fallback=None):
    text = params.get(key, fallback)
    if text is None:
        raise ValueError(f"missing {key}")
    text = text.strip("{}'")
    if text in defaults:
        text = defaults[text]
    return number(text)


def area(cell, library, parameters=None):
    """MOS, resistor and MIM area in um2 of one cell, its sub-cells included."""
    totals = defaultdict(float)
    if cell not in library:
        raise KeyError(f"no subcircuit {cell}")
    definition = library[cell]
    defaults = dict(definition["defaults"])
    defaults.update(parameters or {})
    for instance in definition["instances"]:
        kind, params = instance["cell"], instance["params"]
        if kind in ("r", "c", "l"):
            continue
        copies = value(params, "m", defaults, "1")
        if kind in MOS | RESISTORS | MIM:
            size = value(params, "w", defaults) * value(params, "l", defaults) * 1e12 * copies
            totals["mos" if kind in MOS else "res" if kind in RESISTORS else "mim"] += size
        else:
            inner = {k: str(value(params, k, defaults)) for k in params if k != "m"}
            for key, size in area(kind, library, inner).items():
                totals[key] += size * copies
    return totals


def terminals(instance, library):
    """Nodes of an instance that a route reaches; bulk, substrate and cell rails are not routed."""
    kind, nodes = instance["cell"], instance["nodes"]
    if kind in MOS:
        return nodes[:3]
    if kind in RESISTORS:
        return nodes[:2]
    if kind.startswith("sg13g2_"):
        ports = library[kind]["ports"]
        return [n for n, p in zip(nodes, ports) if p.upper() not in ("VDD", "VSS")]
    return nodes


def wire_loads(cell, library):
    """Estimated wire capacitance of every net of a cell but its ground, in fF."""
    definition = library[cell]
    side = math.sqrt(sum(area(cell, library).values()) / UTILISATION)
    counts = defaultdict(int)
    for port in definition["ports"]:
        counts[port] += 1
    for instance in definition["instances"]:
        if instance["cell"] in ("r", "c", "l"):
            continue
        for node in terminals(instance, library):
            counts[node] += 1
    ground = "vss" if "vss" in counts else None
    return side, {net: WIRE_FF_PER_UM * 0.5 * side * math.sqrt(n) for net, n in counts.items() if net not in (ground, "0")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wires", nargs="*", metavar="CELL", help="print the wire-load lines of these cells")
    args = parser.parse_args()

    library = read_subcircuits([STDCELLS] + sorted((ROOT / "spice").glob("*.spice")))

    if args.wires is not None:
        for cell in args.wires:
            side, loads = wire_loads(cell, library)
            print(f"* {cell}: floorplan side {side:.0f} um")
            print("* wire loads")
            for net, load in loads.items():
                print(f"cw_{net} {net} vss {load:.1f}f")
        return

    print(f"| {'block':<9} | {'MOS um2':>9} | {'resistor um2':>12} | {'MIM um2':>9} | {'total um2':>9} |")
    print(f"|{'-' * 11}|{'-' * 11}|{'-' * 14}|{'-' * 11}|{'-' * 11}|")
    for block in BLOCKS:
        totals = area(block, library)
        whole = sum(totals.values())
        print(f"| {block:<9} | {totals['mos']:>9.0f} | {totals['res']:>12.0f} | {totals['mim']:>9.0f} | {whole:>9.0f} |")


if __name__ == "__main__":
    main()
