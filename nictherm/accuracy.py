"""Accuracy bench: calibrate at 27 C, then convert the check temperatures and supplies from that code."""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, system

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "system.sp"
CONFIG = ROOT / "signoff" / "nictherm.toml"
SUPPLIES_V = (1.08, 1.32)
CALIBRATION_TEMP_C = 27.0
LOOSE_OPTIONS = ".option reltol=1e-3 rshunt=1e12 bypass=1"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class Run:
    def __init__(self, name, temp, vdd, skip, trim, tmax):
        self.name, self.temp, self.vdd, self.skip, self.trim, self.tmax = name, temp, vdd, skip, trim, tmax
        self.figures, self.cpu_s, self.retried = None, None, False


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


def leaf_cells():
    """Schematics of the listed blocks; the netlist's own cell comes first and wins."""
    library = tomllib.loads(CONFIG.read_text())["library"]
    return [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]


def without_corner(header):
    """Lines of signoff's header less its temperature and supply, which each run sets itself."""
    return [line for line in header.splitlines()
            if not re.match(r"\s*\.(temp|param\s+vdd\s*=)", line, re.IGNORECASE)]


def deck_text(header, netlist, run, pdk_root, loose=True):
    """The system deck at one temperature and supply, on signoff's header and netlist."""
    kept = without_corner(header)
    if not any(line.lstrip().lower().startswith(".lib") for line in kept):
        raise measure.MeasurementError("the header names no model library")
    body = DECK.read_text().splitlines()[1:]
    settings = {"skip": run.skip, "trim": run.trim, "tmax": run.tmax}
    for index, line in enumerate(body):
        match = re.match(r"\.param (\w+)=", line)
        if match and match.group(1) in settings:
            body[index] = f".param {match.group(1)}={settings.pop(match.group(1))}"
    if settings:
        raise measure.MeasurementError("benches/system.sp lacks .param " + ", ".join(settings))
    text = inline("\n".join(body))
    # every run first takes reltol 1e-3, which halves the timepoints of every oscillator flip.
    # rshunt (1 pA at 1 V, against nA of ramp leakage) cleared a timestep too small in one
    # conversion, and bypass skips devices whose terminals did not move, which took a tenth off
    # a conversion with the same codes
    options = [LOOSE_OPTIONS] if loose else []
    return "\n".join([f"nictherm accuracy run {run.name}", *kept, *options,
                      f".temp {run.temp:g}", f".param vdd={run.vdd:g}",
                      f".include {netlist}", *[f".include {path}" for path in leaf_cells()],
                      f".include {pdk_root}/{STDCELLS}", text, ""])


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    compiled = sorted(osdi.glob("*.osdi"))
    if not compiled:
        raise measure.MeasurementError(f"no compiled device models in {osdi}")
    lines += [f"osdi {path}" for path in compiled]
    return "\n".join(lines) + "\n"


def stopped_short(text):
    """True when ngspice gave up on a timestep too small."""
    return "timestep too small" in text.lower()


def simulate(run, workdir, header, netlist, pdk_root, edit=None):
    """One run, first at the loose tolerance. A run that fails there in any way, a timestep too
    small or a stop short of its figures, is run again at the configuration's own tolerance,
    which decides, and its CPU counts both. edit, if given, rewrites the deck's text, for
    bench-only variants of the circuit."""
    folder = workdir / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    run.cpu_s = 0.0
    for loose in (True, False):
        deck = deck_text(header, netlist, run, pdk_root, loose)
        (folder / "run.sp").write_text(edit(deck) if edit else deck)
        with open(folder / "run.log", "w") as log:
            child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                     stderr=subprocess.STDOUT, env=dict(os.environ, HOME=str(folder)))
            _, status, usage = os.wait4(child.pid, 0)
        run.cpu_s += usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text()
        try:
            if os.waitstatus_to_exitcode(status) != 0:
                raise measure.MeasurementError(f"ngspice failed in run {run.name}; see {folder / 'run.log'}")
            if loose and stopped_short(text):
                raise measure.MeasurementError(f"run {run.name} stopped on a timestep too small")
            run.figures = system.figures(text)
            return run
        except measure.MeasurementError:
            if not loose:
                raise
        (folder / "run.loose.log").write_text(text)
        run.retried = True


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


def plan(corner_vdd, trim, supplies=True):
    runs = [Run(f"t{temp:g}", temp, corner_vdd, 1, trim, "120u")
            for temp in measure.CHECK_TEMPS_C if temp != CALIBRATION_TEMP_C]
    if not supplies:
        return runs
    for vdd in SUPPLIES_V:
        if abs(vdd - corner_vdd) > 1e-6:
            runs += [Run(f"t{temp:g}_v{vdd:g}", temp, vdd, 1, trim, "120u") for temp in measure.FIT_TEMPS_C]
    return runs


def evaluate(calibration, runs, corner_vdd, supplies=True):
    codes = {CALIBRATION_TEMP_C: calibration.figures["code"]}
    supply = {vdd: {} for vdd in SUPPLIES_V}
    for run in runs:
        if abs(run.vdd - corner_vdd) < 1e-6:
            codes[run.temp] = run.figures["code"]
        for vdd in SUPPLIES_V:
            if abs(run.vdd - vdd) < 1e-6 and run.temp in measure.FIT_TEMPS_C:
                supply[vdd][run.temp] = run.figures["code"]
    slope, _ = measure.two_point_fit(codes)
    out = {
        "error_max_c": measure.error_max_c(codes),
        "resolution_c_per_lsb": measure.resolution_c_per_lsb(codes),
        "conversion_max_us": max([calibration.figures["conversion_us"]] +
                                 [run.figures["conversion_us"] for run in runs if abs(run.vdd - corner_vdd) < 1e-6]),
        "code_shift_c": measure.code_shift_c(supply[SUPPLIES_V[0]], supply[SUPPLIES_V[1]], slope) if supplies else None,
        "slope_c_per_lsb": slope,
        "trim": calibration.figures["trim"],
        "offset_before_lsb": calibration.figures["offset_before_lsb"],
        "offset_after_lsb": calibration.figures["offset_after_signed_lsb"],
        "cpu_calibration_s": calibration.cpu_s,
        "cpu_conversion_max_s": max(run.cpu_s for run in runs),
        "cpu_total_s": calibration.cpu_s + sum(run.cpu_s for run in runs),
        "conversions_retried": sum(1 for run in runs if run.retried),
        "calibration_retried": int(calibration.retried),
    }
    for temp, error in measure.errors_c(codes).items():
        out[f"error_{label(temp)}_c"] = error
    for temp, code in sorted(codes.items()):
        out[f"code_{label(temp)}"] = code
    for vdd, values in supply.items():
        for temp, code in sorted(values.items()):
            out[f"code_{label(temp)}_{int(round(vdd * 100))}"] = code
    return out


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"accuracy: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    extracted = "--extracted" in sys.argv[1:]

    try:
        if extracted and not extracted_core(Path(netlist).read_text()):
            raise measure.MeasurementError("the core in the netlist is not the extracted one")
        calibration = simulate(Run("cal27", CALIBRATION_TEMP_C, corner_vdd, 0, 32, "320u"),
                               workdir, header, netlist, pdk_root)
        runs = plan(corner_vdd, calibration.figures["trim"], supplies=not extracted)
        # signoff hands each command its cores through OMP_NUM_THREADS
        with ThreadPoolExecutor(max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))) as pool:
            list(pool.map(lambda run: simulate(run, workdir, header, netlist, pdk_root), runs))
        values = evaluate(calibration, runs, corner_vdd, supplies=not extracted)
    except measure.MeasurementError as error:
        sys.exit(f"accuracy: {error}")
    for name, value in values.items():
        if value is None:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
