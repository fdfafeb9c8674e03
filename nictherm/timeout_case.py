"""A conversion that ends at the controller's time-out, for the tests.

A bench-only copy of the system deck converts from a stored trim on a copy of the core whose ramp A
leaks to ground through LEAK_OHM, which holds it far below the threshold. done never rises, so
the controller ends the conversion at the time-out and raises fault. The run's log, under a header
that tells how it was made, is tests/cases/system_timeout_tt.log.
"""

import os
import re
import sys
from pathlib import Path

from . import accuracy, decks, measure

LEAK_OHM = 100e3
TRIM = 32
CASE = "system_timeout_tt.log"


def with_leak(deck, netlist_text, leak_ohm=LEAK_OHM):
    """The deck with the core instance on a copy of the netlist's core whose ramp A leaks to vss."""
    lines = deck.splitlines()
    end = decks.core_instance_end(lines, "core")
    lines[end] = " ".join(lines[end].split()[:-1] + ["core_leak"])

    core = decks.core_subckt(netlist_text)
    if not re.search(r"\sramp_a\s", core):
        raise measure.MeasurementError("the netlist's core has no ramp_a node")
    copy = re.sub(r"^\.subckt\s+core\s", ".subckt core_leak ", core, count=1, flags=re.IGNORECASE)
    copy = copy[:-len(".ends")] + f"rleak_bench ramp_a vss {leak_ohm:g}\n.ends core_leak"
    return "\n".join(lines[:1] + copy.splitlines() + lines[1:]) + "\n"


def header(run, temp, vdd, extracted, leak_ohm=LEAK_OHM):
    core = "extracted" if extracted else "schematic"
    tolerance = "reltol 1e-4 after a failed try at 1e-3" if run.retried else "reltol 1e-3"
    return [f"* bench-only edit of benches/system.sp: ramp A of a copy of the core leaks to vss through "
            f"{leak_ohm / 1e3:g} kohm, so done never rises",
            f"* run: cal_skip conversion from trim {run.trim} at tt ({vdd:g} V, {temp:g} C), {core} core, "
            f"{tolerance}, {run.cpu_s:.1f} CPU s",
            "* made again by make timeout-case (nictherm/timeout_case.py on benches/timeout.toml)"]


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"timeout_case: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    run = accuracy.Run("timeout", temp, vdd, 1, TRIM, "120u")
    try:
        netlist_text = Path(netlist).read_text()
        accuracy.simulate(run, workdir, header_text, netlist, pdk_root,
                          edit=lambda deck: with_leak(deck, netlist_text))
        if not run.figures["fault"]:
            raise measure.MeasurementError("the conversion ended on done, not at the time-out")
        log = (workdir / run.name / "run.log").read_text()
        lines = header(run, temp, vdd, decks.extracted_core(netlist_text))
    except (OSError, measure.MeasurementError) as error:
        sys.exit(f"timeout_case: {error}")
    (workdir / CASE).write_text("\n".join(lines) + "\n" + log)
    print(f"fault = {run.figures['fault']}")
    print(f"cpu_s = {run.cpu_s:.1f}")


if __name__ == "__main__":
    main()
