"""Accuracy bench: calibrate at 27 C, then convert the check temperatures and supplies from that
code; the model, fed by its block benches at the corner, converts the same temperatures from the
same code."""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, model, system
from .decks import STDCELLS, extracted_core, inline, spiceinit
from .measure import label

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "system.sp"
CONFIG = ROOT / "signoff" / "nictherm.toml"
SUPPLIES_V = (1.08, 1.32)
CALIBRATION_TEMP_C = 27.0
# the model is judged at the fit temperatures on the locked row, and between them on its own
MID_TEMPS_C = (0.0, 70.0)
LOOSE_OPTIONS = ".option reltol=1e-3 rshunt=1e12 bypass=1"


class Run:
    def __init__(self, name, temp, vdd, skip, trim, tmax):
        self.name, self.temp, self.vdd, self.skip, self.trim, self.tmax = name, temp, vdd, skip, trim, tmax
        self.figures, self.cpu_s, self.retried = None, None, False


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


def refuse_faults(runs):
    """A run that ended at the controller's time-out gives no code, so the bench stops on it."""
    for run in runs:
        if run.figures.get("fault"):
            raise measure.MeasurementError(f"run {run.name} ended at the controller's time-out")


def plan(corner_vdd, trim):
    runs = [Run(f"t{temp:g}", temp, corner_vdd, 1, trim, "120u")
            for temp in measure.CHECK_TEMPS_C if temp != CALIBRATION_TEMP_C]
    for vdd in SUPPLIES_V:
        if abs(vdd - corner_vdd) > 1e-6:
            runs += [Run(f"t{temp:g}_v{vdd:g}", temp, vdd, 1, trim, "120u") for temp in measure.FIT_TEMPS_C]
    return runs


def evaluate(calibration, runs, corner_vdd):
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
        "code_shift_c": measure.code_shift_c(supply[SUPPLIES_V[0]], supply[SUPPLIES_V[1]], slope),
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


def model_figures(blocks, workdir, trim, codes):
    """The model's calibration, and its conversions of every check temperature from the
    transistors' trim, against the transistors' codes."""
    if set(codes) != set(measure.CHECK_TEMPS_C):
        raise measure.MeasurementError(f"transistor codes at {sorted(codes)} C, not at every check temperature")
    files = model.parameter_files(workdir, blocks)
    own = model.run_model(model.BINARY, files[CALIBRATION_TEMP_C])
    model_codes = {float(temp): int(model.run_model(model.BINARY, path, trim)["code"]) for temp, path in files.items()}
    out = {
        "model_code_error_lsb": model.code_error_lsb({temp: model_codes[temp] for temp in measure.FIT_TEMPS_C},
                                                     {temp: codes[temp] for temp in measure.FIT_TEMPS_C}),
        "model_code_error_mid_lsb": model.code_error_lsb({temp: model_codes[temp] for temp in MID_TEMPS_C},
                                                         {temp: codes[temp] for temp in MID_TEMPS_C}),
        "model_trim": int(own["trim"]),
        "model_trim_error_codes": abs(int(own["trim"]) - trim),
        "model_offset_before_lsb": int(own["offset_before"]),
    }
    for temp, code in sorted(model_codes.items()):
        out[f"model_code_{label(temp)}"] = code
    out.update(model.block_figures(blocks))
    return out


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"accuracy: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        if not extracted_core(netlist_text):
            raise measure.MeasurementError("the core in the netlist is not the extracted one")
        if not model.BINARY.is_file():
            raise measure.MeasurementError(f"{model.BINARY} is missing; make model builds it")
        # signoff hands each command its cores through OMP_NUM_THREADS; the model's block benches
        # run beside the calibration, and the conversions wait for its trim
        with ThreadPoolExecutor(max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))) as pool:
            calibrating = pool.submit(simulate, Run("cal27", CALIBRATION_TEMP_C, corner_vdd, 0, 32, "320u"),
                                      workdir, header, netlist, pdk_root)
            decks = model.block_decks(header, netlist, netlist_text, pdk_root)
            blocks = {name: pool.submit(model.block_run, name, workdir, text, pdk_root)
                      for name, text in decks.items()}
            calibration = calibrating.result()
            refuse_faults([calibration])
            runs = plan(corner_vdd, calibration.figures["trim"])
            list(pool.map(lambda run: simulate(run, workdir, header, netlist, pdk_root), runs))
            refuse_faults(runs)
            blocks = model.block_values({name: job.result() for name, job in blocks.items()})
        values = evaluate(calibration, runs, corner_vdd)
        codes = {temp: values[f"code_{label(temp)}"] for temp in measure.CHECK_TEMPS_C}
        values.update(model_figures(blocks, workdir, calibration.figures["trim"], codes))
        values["cpu_total_s"] += blocks["cpu_s"]
    except measure.MeasurementError as error:
        sys.exit(f"accuracy: {error}")
    model.print_figures(values)


if __name__ == "__main__":
    main()
