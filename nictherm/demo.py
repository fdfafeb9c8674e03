"""The system bench's typical-corner run told in words: trim, offsets, code and temperature."""

import re
import sys
from pathlib import Path

from . import decks, system
from .measure import FIT_TEMPS_C, MeasurementError, read_figures, two_point_fit

# codes at -40 and 105 C from the accuracy bench at tt in the last clean-clone CI run
# (extracted core, oscillator trim code 8)
TYPICAL_FIT_CODES = {FIT_TEMPS_C[0]: -157, FIT_TEMPS_C[1]: 183}

CORNER = "tt"


def temperature_c(code):
    """Temperature that a code means by the typical corner's two-point fit."""
    slope, intercept = two_point_fit(TYPICAL_FIT_CODES)
    return slope * code + intercept


def core_netlist(run):
    """Whether the run's core was the extracted layout or the schematic, from its cells file."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"no cells file in {run}")
    return "extracted" if decks.extracted_core(cells.read_text(errors="replace")) else "schematic"


def bench_temperature_c(run):
    """The die temperature that the run's deck was simulated at."""
    deck = run / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"no deck in {run}")
    found = re.findall(r"^\.temp\s+(\S+)\s*$", deck.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} .temp lines in {deck}, not one")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"garbled temperature in {deck}: {found[0]}") from error


def summary(folder):
    run = Path(folder) / "spec" / "system" / CORNER
    log = run / "run.log"
    if not log.is_file():
        raise MeasurementError(f"no system run at {CORNER} in {folder}")
    text = log.read_text(errors="replace")
    values = system.figures(text)
    vdd = read_figures(text, ["raw_vdd"])["raw_vdd"]
    netlist = core_netlist(run)
    lines = [f"System bench at the typical corner ({CORNER}, {vdd:g} V, {bench_temperature_c(run):g} C), whole "
             f"circuit on transistors with the {netlist} core:"]
    if values["fault"]:
        lines.append("  A conversion timed out and raised the fault flag, so the run gives no trim, offset or "
                     "code.")
        return lines, values["fault"]
    lines += [f"  The trim search found fine code {values['trim']}.",
              f"  The channel offset was {values['offset_before_lsb']} LSB before the search and "
              f"{values['offset_after_signed_lsb']} LSB after it.",
              f"  The output code is {values['code']}, which is {temperature_c(values['code']):.2f} C by "
              "the typical corner's two-point fit.",
              "  No conversion timed out, so the fault flag stayed low."]
    return lines, values["fault"]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/demo"
    try:
        lines, fault = summary(folder)
    except (OSError, MeasurementError) as error:
        sys.exit(f"demo: {error}")
    print("\n".join(lines))
    if fault:
        sys.exit(1)


if __name__ == "__main__":
    main()
