"""Calibration with a channel offset that balances just below fine code 48.

A bench-only copy of the top level lowers generator B's low tap by OFFSET_V, 15.4 units of
0.598 mV. On the calibration pair, whose B half is half a unit short, the channels balance near
fine 32.4 at tt without it, so with it they balance near 47.7 and the trial at 48 is the closest
call of the search. The copy lives only in this bench's deck.
"""

import os
import re
import sys
from pathlib import Path

from . import accuracy, measure

OFFSET_V = 0.0092
GEN_B = re.compile(r"^(xgen_b\s+vdd\s+vss\s+en\s+vh\s+)vlb(\s.*)$", re.IGNORECASE | re.MULTILINE)


def with_offset(deck, offset_v=OFFSET_V):
    """The deck with generator B's low tap fed from vlb less offset_v."""
    found = GEN_B.findall(deck)
    if len(found) != 1:
        raise measure.MeasurementError(f"the deck holds {len(found)} generator B instances, not one")
    return GEN_B.sub(lambda match: f"{match.group(1)}vlb_search{match.group(2)}\n"
                                   f"vsearch vlb_search vlb dc {-offset_v:g}", deck)


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"search48: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    run = accuracy.Run("search48", temp, corner_vdd, 0, 32, "320u")
    try:
        figures = accuracy.simulate(run, workdir, header, netlist, pdk_root, edit=with_offset).figures
        accuracy.refuse_faults([run])
    except measure.MeasurementError as error:
        sys.exit(f"search48: {error}")
    print(f"trim = {figures['trim']}")
    print(f"offset_before_lsb = {figures['offset_before_lsb']}")
    print(f"offset_after_lsb = {figures['offset_after_lsb']}")


if __name__ == "__main__":
    main()
