"""The controller through the stock OpenROAD flow, and the routed design's slack and violations."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
FOLDERS = {"RESULTS_DIR": "results", "LOG_DIR": "logs", "REPORTS_DIR": "reports", "OBJECTS_DIR": "objects"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
_SIZE = re.compile(r"^(cells|area_um2) (\S+)\s*$", re.MULTILINE)
_VIOLATED = re.compile(r"\(VIOLATED\)")


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"garbled {what}: {text}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {text}: nothing constrained")
    return value


def worst_slacks(text):
    """Setup and hold slack of one corner's report_worst_slack lines."""
    found = {}
    for kind, value in _WORST.findall(text):
        if kind in found:
            raise MeasurementError(f"two worst {kind} slacks in one report")
        found[kind] = number(value, f"worst {kind} slack")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise MeasurementError("no worst " + " or ".join(missing) + " slack in the report")
    return found["max"], found["min"]


def worst_of(corners):
    """The least setup and the least hold slack of {corner: (setup, hold)}."""
    if not corners:
        raise MeasurementError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def route_violations(text):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"garbled route metrics: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise MeasurementError(f"no {ROUTE_METRIC} in the route metrics")
    value = metrics[ROUTE_METRIC]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasurementError(f"garbled {ROUTE_METRIC}: {value!r}")
    return value


def design_size(text):
    found = {name: number(value, name) for name, value in _SIZE.findall(text)}
    if set(found) != {"cells", "area_um2"}:
        raise MeasurementError("no cell count or area in the timing log")
    return int(found["cells"]), found["area_um2"]


def electrical_violations(text):
    return len(_VIOLATED.findall(text))


def make_command(flow_home, work, threads, *goals):
    folders = [f"{variable}={work / name}" for variable, name in FOLDERS.items()]
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *folders, f"NUM_CORES={threads}", *goals]


def corner_libraries(flow_home, work):
    """Liberty files of each corner, as the flow reads them."""
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(flow_home, work, 1, *names), cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError("the flow's settings can't be read: " + result.stderr.strip()[-500:])
    libraries = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES: (.+)$", result.stdout, re.MULTILINE)
        if not match or not match.group(1).split():
            raise MeasurementError(f"the flow has no Liberty files for the {corner} corner")
        libraries[corner] = match.group(1).split()
    return libraries


def run_flow(flow_home, work, threads):
    target = work / "logs" / "6_report.log"
    log = work / "flow.log"
    with log.open("w") as out:
        result = subprocess.run(make_command(flow_home, work, threads, str(target)), cwd=work,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise MeasurementError(f"the flow stopped with exit code {result.returncode}; {log}:\n" + "\n".join(tail))


def time_corner(work, corner, libraries, threads):
    """The STA log of the final design with one corner's Liberty loaded."""
    results = work / "results"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasurementError(f"the flow left no {name}")
    environment = dict(os.environ, CORNER_LIB=" ".join(libraries), FINAL_ODB=str(results / "6_final.odb"),
                       FINAL_SPEF=str(results / "6_final.spef"), CTRL_SDC_FILE=str(SDC))
    log = work / f"sta_{corner}.log"
    with log.open("w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(threads),
                                 str(STA_SCRIPT)], cwd=work, env=environment, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"timing at the {corner} corner stopped with exit code {result.returncode}; see {log}")
    return text


def thread_count():
    text = os.environ.get("OMP_NUM_THREADS", "").strip() or "1"
    if not text.isdigit() or int(text) < 1:
        sys.exit(f"flow: OMP_NUM_THREADS={text} is no thread count")
    return int(text)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    threads = thread_count()
    start = time.monotonic()

    # fresh folders, since make would keep the results of an older configuration
    work.mkdir(parents=True, exist_ok=True)
    for name in FOLDERS.values():
        shutil.rmtree(work / name, ignore_errors=True)

    figures = {}
    errors = []
    try:
        libraries = corner_libraries(flow_home, work)
        run_flow(flow_home, work, threads)
    except MeasurementError as error:
        sys.exit(f"flow: {error}")

    try:
        figures["route_violations"] = route_violations((work / "logs" / "5_2_route.json").read_text())
    except (OSError, MeasurementError) as error:
        errors.append(f"route violations: {error}")

    corners = {}
    logs = {}
    for corner in CORNERS:
        try:
            logs[corner] = time_corner(work, corner, libraries[corner], threads)
            corners[corner] = worst_slacks(logs[corner])
        except MeasurementError as error:
            errors.append(f"{corner} corner: {error}")
    if len(corners) == len(CORNERS):
        figures["setup_slack_ns"], figures["hold_slack_ns"] = worst_of(corners)
    for corner, (setup, hold) in corners.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    if logs:
        try:
            figures["cells"], figures["area_um2"] = design_size(next(iter(logs.values())))
        except MeasurementError as error:
            errors.append(str(error))
    if len(logs) == len(CORNERS):
        figures["electrical_violations"] = max(electrical_violations(text) for text in logs.values())

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    figures["wall_s"] = round(time.monotonic() - start, 1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")
    if errors:
        sys.exit("flow: " + "; ".join(errors))


if __name__ == "__main__":
    main()
