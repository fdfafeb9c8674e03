"""Deck text that every bench builds on: project includes written out, the simulator's start
file, and the core's subcircuit in a netlist."""

import re
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def inline(text):
    """Project includes written out in place, with $ROOT resolved, as signoff does for decks."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(inline((ROOT / match.group(1)).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    compiled = sorted(osdi.glob("*.osdi"))
    if not compiled:
        raise measure.MeasurementError(f"no compiled device models in {osdi}")
    lines += [f"osdi {path}" for path in compiled]
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """Lines of a netlist with every continuation line joined to the line it continues."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.rstrip())
    return joined


def core_subckt(netlist_text):
    """The core's subcircuit text in a netlist."""
    match = re.search(r"^\.subckt\s+core\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise measure.MeasurementError("the netlist holds no core")
    return match.group(0)


def extracted_core(netlist_text):
    """True when the netlist's core is an extraction: numbered devices and wiring capacitors."""
    body = core_subckt(netlist_text)
    wiring = re.search(r"^Cw\d+\s", body, re.MULTILINE)
    drawn_names = re.search(r"^xramp_a1\s", body, re.IGNORECASE | re.MULTILINE)
    return bool(wiring) and not drawn_names


def core_instance_end(lines, subckt):
    """Index of the last line of the deck's one core instance, which must end on subckt."""
    starts = [index for index, line in enumerate(lines) if re.match(r"xcore\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise measure.MeasurementError(f"the deck holds {len(starts)} core instances, not one")
    end = starts[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    last = lines[end].split()[-1]
    if last.lower() != subckt:
        raise measure.MeasurementError(f"the core instance ends on {last}, not {subckt}")
    return end
