"""Controller bench on the model under Verilator, and the controller's reset test in Icarus."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "model" / "logic_tb"
RESET_TEST = ROOT / "build" / "rtl" / "logic_reset.vvp"

# the bench ends itself by cycle count within a second; this only guards against a hang
TIMEOUT_S = 300

MISS = "miss "


def count_line(text, name):
    """The whole number of the one `name = N` line of a log."""
    values = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} '{name} =' lines in the output, not one")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise MeasurementError(f"garbled {name}: {value!r}")
    return int(value)


def bench_figures(text):
    """Failed checks, checks and the missed checks' lines of the bench's output."""
    failures = count_line(text, "failures")
    checks = count_line(text, "checks")
    misses = [line for line in text.splitlines() if line.startswith(MISS)]
    if checks == 0:
        raise MeasurementError("the bench ran no check")
    if failures > checks:
        raise MeasurementError(f"{failures} failures of {checks} checks")
    if len(misses) != failures:
        raise MeasurementError(f"{len(misses)} missed checks listed against {failures} failures")
    return failures, checks, misses


def reset_figure(text):
    return count_line(text, "reset_unknowns")


def run(command, log, timeout_s=TIMEOUT_S):
    """Output of a command run from the project's root; its log goes to log."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError as error:
        raise MeasurementError(f"cannot run {command[0]}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{Path(command[-1]).name} still running after {timeout_s} s") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{Path(command[-1]).name} exited with {done.returncode}; see {log}")
    return done.stdout, cpu_s


def built(path):
    if not path.is_file():
        raise MeasurementError(f"{path.relative_to(ROOT)} is not built; run make logic-build")
    return path


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    errors = []

    try:
        text, cpu_s = run([str(built(BENCH))], workdir / "logic_tb.log")
        failures, checks, misses = bench_figures(text)
        print(f"failures = {failures}")
        print(f"checks = {checks}")
        for line in misses:
            print(line)
        print(f"bench cpu {cpu_s:.2f} s")
    except MeasurementError as error:
        errors.append(f"logic bench: {error}")

    try:
        text, _ = run([os.environ.get("VVP", "vvp"), "-n", str(built(RESET_TEST))], workdir / "logic_reset.log")
        print(f"reset_unknowns = {reset_figure(text)}")
    except MeasurementError as error:
        errors.append(f"reset test: {error}")

    if errors:
        sys.exit("\n".join(errors))


if __name__ == "__main__":
    main()
