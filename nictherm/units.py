"""An extracted block with each array's parallel MOS units merged into one device, and the
devices that the schematic names alone under their schematic names."""

import argparse
import re
import sys
from collections import Counter, OrderedDict
from pathlib import Path

from .decks import logical_lines
from .measure import MeasurementError

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a size: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(line):
    """Name, nodes, model and parameters of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not MOS.match(fields[5]):
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasurementError(f"no {key} in: {line}")
    if "m" in params and number(params["m"]) != 1:
        raise MeasurementError(f"a copy count m={params['m']} would share one mismatch draw: {line}")
    return {"name": fields[0], "nodes": fields[1:5], "model": fields[5], "params": params}


def facing(unit, head, name):
    """The unit's junction parameter that sits on the head device's side: a unit drawn with drain
    and source the other way round gives its source area to the head's drain."""
    if unit["nodes"][0] == head["nodes"][0]:
        return name
    return {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name)


def merged(text):
    """The netlist with every group of MOS units in parallel (same model, length and bulk, drain and
    source in either order, same gate) as one device of the summed width, junctions and ng, and
    without dummies, whose drain, gate and source are all on one net. Every other line is kept."""
    lines = logical_lines(text)
    groups = OrderedDict()
    first = {}
    kept = []
    counts = {"units": 0, "devices": 0, "dummies": 0}
    for index, line in enumerate(lines):
        found = device(line)
        if found is None:
            kept.append((index, line))
            continue
        counts["units"] += 1
        drain, gate, source, bulk = found["nodes"]
        if drain == gate == source:
            counts["dummies"] += 1
            continue
        key = (found["model"].lower(), found["params"]["l"], gate, bulk, tuple(sorted((drain, source))))
        groups.setdefault(key, []).append(found)
        first.setdefault(key, index)
    for key, units in groups.items():
        head = units[0]
        if len(units) == 1:
            kept.append((first[key], lines[first[key]]))
            counts["devices"] += 1
            continue
        params = OrderedDict(head["params"])
        for name in SUMMED:
            if name in params:
                if any(name not in unit["params"] for unit in units):
                    raise MeasurementError(f"{name} on some units of {head['name']} and not on others")
                params[name] = f"{sum(number(unit['params'][facing(unit, head, name)]) for unit in units):.6g}"
        params["ng"] = str(sum(int(number(unit["params"].get("ng", "1"))) for unit in units))
        fields = [head["name"], *head["nodes"], head["model"]] + [f"{k}={v}" for k, v in params.items()]
        kept.append((first[key], " ".join(fields)))
        counts["devices"] += 1
    kept.sort(key=lambda item: item[0])
    if not counts["units"]:
        raise MeasurementError("the netlist holds no MOS device")
    return "\n".join(line for _, line in kept) + "\n", counts


def signature(fields):
    """A device's model and terminals, drain and source in either order for a MOS."""
    model = fields[-1].lower()
    if MOS.match(model):
        drain, gate, source, bulk = fields[1:5]
        return model, gate, bulk, tuple(sorted((drain, source)))
    return (model, *fields[1:-1])


def instances(text, kinds):
    """Name and signature of every instance of a kit device in the first subcircuit of the text;
    kinds is the set of device models known, MOS ones matched by pattern."""
    found = []
    for line in logical_lines(text):
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) >= 3 and fields[0][0] in "xX" and (fields[-1].lower() in kinds or MOS.match(fields[-1])):
            found.append((fields[0], signature(fields)))
    return found


def named(text, schematic_text):
    """The netlist with every device that is the only one of its model and terminals, both here and
    in the schematic, under the schematic's instance name, so that a bench can probe it as on the
    schematic. Parallel units must be merged first."""
    kinds = {"cap_cmim", "rsil", "rhigh", "rppd"}
    ours = instances(text, kinds)
    theirs = instances(schematic_text, kinds)
    if not theirs:
        raise MeasurementError("the schematic holds no kit device")
    ours_count = Counter(key for _, key in ours)
    theirs_count = Counter(key for _, key in theirs)
    wanted = {key: name for name, key in theirs if theirs_count[key] == 1 and ours_count[key] == 1}
    taken = {name.lower() for name, _ in ours}
    renames = {}
    for name, key in ours:
        target = wanted.get(key)
        if target and target.lower() != name.lower():
            if target.lower() in taken:
                raise MeasurementError(f"{target} is already a device name of the extraction")
            renames[name] = target
    out = []
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0] in renames:
            line = " ".join([renames[fields[0]]] + fields[1:])
        out.append(line)
    return "\n".join(out) + "\n", len(renames)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="Magic's flat netlist of the block")
    parser.add_argument("target", type=Path)
    parser.add_argument("--schematic", type=Path, required=True, help="the block's schematic, for device names")
    arguments = parser.parse_args()
    try:
        text, counts = merged(arguments.source.read_text())
        text, renamed = named(text, arguments.schematic.read_text())
    except (OSError, MeasurementError) as error:
        sys.exit(f"units: {error}")
    arguments.target.write_text(f"* generated by nictherm/units.py from {arguments.source.name}\n" + text)
    print(f"{arguments.target}: {counts['units']} MOS units as {counts['devices']} devices, "
          f"{counts['dummies']} dummies left out, {renamed} devices under their schematic names")


if __name__ == "__main__":
    main()
