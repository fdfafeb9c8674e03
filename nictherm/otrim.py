"""Oscillator resistor trim: the one code that leaves the least error after the fit at every corner.

The ramp current of the oscillator is (vh - vl) / R_O, so a flip is C V_th R_O / (vh - vl) plus the
comparator delay, which does not scale with R_O. A count is the pulse over a flip, so the codes of
the accuracy bench at code c0 give those at any code c:

    N(c, T) = N(c0, T) / ((1 - s) R_O(c, T) / R_O(c0, T) + s)

with s the delay's share of a flip (the osc bench's td_share_pct). R_O(c, T) comes from a DC
temperature sweep of res_o at every code on the kit's models. The code chosen is the one whose
worst error after the two-point fit, over the corners, is least.

    python3 -m nictherm.otrim FOLDER [--code 8]

FOLDER is the output of `signoff sim -j 8 signoff/nictherm.toml accuracy osc --out FOLDER`, which
holds each corner's printed figures and model header.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import measure
from .accuracy import without_corner
from .decks import ROOT, spiceinit
from .measure import label

CODES = range(16)
CORNERS = ("tt", "slow", "fast")


def read_log(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasurementError(f"no log {path}") from error
    return measure.read_figures(text, names)


def corner_codes(folder, corner):
    """Codes at the five check temperatures from the accuracy bench's command log."""
    names = [f"code_{label(temp)}" for temp in measure.CHECK_TEMPS_C]
    figures = read_log(Path(folder) / "spec" / "accuracy" / corner / "command.log", names)
    return {temp: figures[f"code_{label(temp)}"] for temp in measure.CHECK_TEMPS_C}


def delay_share(folder, corner):
    """Comparator delay's share of a flip, from the osc bench, as a fraction."""
    figures = read_log(Path(folder) / "spec" / "osc" / corner / "run.log", ["td_share_pct"])
    share = figures["td_share_pct"] / 100
    if not 0 <= share < 0.5:
        raise measure.MeasurementError(f"delay share {share:.3f} at {corner} is not a share of a flip")
    return share


def predict(codes, ratio, share):
    """Codes at another trim code, from the codes at c0 and R_O(c, T) / R_O(c0, T)."""
    if set(ratio) != set(codes):
        raise measure.MeasurementError("resistance ratios and codes are not at the same temperatures")
    return {temp: code / ((1 - share) * ratio[temp] + share) for temp, code in codes.items()}


def choose(errors):
    """The code with the least worst error over the corners; errors[code][corner] in C."""
    if not errors:
        raise measure.MeasurementError("no codes to choose from")
    worst = {code: max(by_corner.values()) for code, by_corner in errors.items()}
    return min(worst, key=lambda code: (worst[code], code)), worst


def resistance_deck(header):
    """res_o at every code between vh and vl as in generator O, swept over temperature."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise measure.MeasurementError("the header gives no vdd")
    vdd = float(match.group(1))
    lines = ["res_o over code and temperature", *without_corner(header), f".include {ROOT / 'spice' / 'res_o.spice'}",
             f"vh top 0 {0.75 * vdd:g}", f"vl lo 0 {0.25 * vdd:g}", f"vone one 0 {vdd:g}"]
    for code in CODES:
        bits = " ".join("one" if code >> bit & 1 else "0" for bit in range(4))
        lines += [f"v{code} top hi{code} 0", f"x{code} hi{code} lo 0 {bits} res_o"]
    temps = " ".join(f"{temp:g}" for temp in measure.CHECK_TEMPS_C)
    lines += [".control", f"foreach t {temps}", "  option temp = $t", "  op"]
    for code in CODES:
        lines += [f"  let r = {0.5 * vdd:g}/v{code}#branch", f"  echo resistance $t {code} = $&r"]
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(header, pdk_root):
    """R_O(c, T) in ohms, {code: {temp: ohms}}."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit(pdk_root))
        Path(folder, "res.sp").write_text(resistance_deck(header))
        done = subprocess.run(["ngspice", "-b", "res.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, HOME=folder))
    if done.returncode != 0:
        raise measure.MeasurementError("ngspice failed on the res_o sweep:\n" + done.stdout[-2000:])
    return parse_resistances(done.stdout)


def parse_resistances(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^resistance (-?[\d.]+) (\d+) = (\S+)$", line.strip())
        if match:
            try:
                ohms = float(match.group(3))
            except ValueError as error:
                raise measure.MeasurementError(f"garbled line: {line.strip()}") from error
            if not 1e3 < ohms < 1e6:
                raise measure.MeasurementError(f"res_o out of range: {line.strip()}")
            found.setdefault(int(match.group(2)), {})[float(match.group(1))] = ohms
    for code in CODES:
        if set(found.get(code, {})) != set(measure.CHECK_TEMPS_C):
            raise measure.MeasurementError(f"res_o sweep lacks code {code} at some temperature")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--code", type=int, default=8, help="the trim code of the accuracy run")
    parser.add_argument("--rst", help="also write the table to this reStructuredText file")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    try:
        errors = {code: {} for code in CODES}
        for corner in CORNERS:
            codes = corner_codes(args.folder, corner)
            share = delay_share(args.folder, corner)
            header = (Path(args.folder) / "spec" / "accuracy" / corner / "header.spice").read_text()
            ohms = resistances(header, pdk_root)
            lines.append(f"{corner}: codes at trim {args.code}: " +
                         ", ".join(f"{code:g} at {temp:g} °C" for temp, code in codes.items()) +
                         f"; delay share {100 * share:.2f}%; R_O at 27 °C {ohms[args.code][27.0] / 1e3:.2f} kΩ")
            for code in CODES:
                ratio = {temp: ohms[code][temp] / ohms[args.code][temp] for temp in codes}
                errors[code][corner] = measure.error_max_c(predict(codes, ratio, share))
        best, worst = choose(errors)
    except (measure.MeasurementError, OSError) as error:
        sys.exit(f"otrim: {error}")
    rule = "====  " + "  ".join("======" for _ in CORNERS) + "  ======"
    table = [rule, "code  " + "  ".join(f"{corner:>6}" for corner in CORNERS) + "   worst", rule]
    for code in CODES:
        table.append(f"{code:4d}  " + "  ".join(f"{errors[code][corner]:6.3f}" for corner in CORNERS) +
                     f"  {worst[code]:6.3f}")
    table.append(rule)
    print("\n".join(lines + [""] + table))
    print(f"chosen = {best}")
    if args.rst:
        title = "Oscillator trim code"
        text = [title, "=" * len(title), "",
                "Generated by nictherm/otrim.py, which ``make otrim`` runs, from the accuracy and osc benches at",
                f"three corners at trim code {args.code}; do not edit. The error after the fit, in °C,",
                "that each code would leave, predicted from the codes below and res_o's resistance at",
                "each code and temperature (see the module's docstring).", "",
                *[f"- {line}" for line in lines], "", *table, "",
                f"The code with the least worst error is {best}.", ""]
        Path(args.rst).write_text("\n".join(text))


if __name__ == "__main__":
    main()
