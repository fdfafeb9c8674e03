"""Figures of one whole-circuit run of benches/system.sp, from its log."""

import os
import sys
from pathlib import Path

from .measure import MeasurementError, decode_bits, read_figures

BUSES = {"code": 12, "ob": 8, "oa": 8, "fine": 6}
SEQUENCE = ["raw_vdd", "raw_t_ready", "raw_t_run", "raw_i_avg", "raw_fault"]
CONVERSION = ["raw_t_done", "raw_va_start", "raw_va_end", "raw_vb_start", "raw_vb_end"]


def bus_names():
    return [f"raw_{bus}{index}" for bus, width in BUSES.items() for index in range(width)]


def figures(text):
    """Figures of the run. A run whose conversion ended at the time-out gives fault = 1 and only
    the figures of the whole sequence, so that a row on the trim, the offsets, the code or the
    conversion finds its figure missing."""
    raw = read_figures(text, SEQUENCE)
    vdd = raw["raw_vdd"]
    if not 0.9 < vdd < 1.5:
        raise MeasurementError(f"supply of {vdd} V is outside the sensor's range")
    if not raw["raw_t_run"] < raw["raw_t_ready"]:
        raise MeasurementError("run and ready are out of order")
    sequence = {
        "power_uw": -raw["raw_i_avg"] * vdd * 1e6,
        "ready_us": raw["raw_t_ready"] * 1e6,
        "fault": decode_bits([raw["raw_fault"]], vdd, signed=False),
    }
    if sequence["fault"]:
        return sequence

    raw.update(read_figures(text, CONVERSION + bus_names()))

    def bus(name, signed=True):
        return decode_bits([raw[f"raw_{name}{index}"] for index in range(BUSES[name])], vdd, signed)

    if not raw["raw_t_run"] < raw["raw_t_done"] < raw["raw_t_ready"]:
        raise MeasurementError("run, done and ready are out of order")
    errors = [abs(raw[f"raw_v{ch}_start"] - raw[f"raw_v{ch}_end"]) / raw[f"raw_v{ch}_end"] for ch in "ab"]
    offset_after = bus("oa")
    return {
        "code": bus("code"),
        "trim": bus("fine", signed=False),
        "offset_before_lsb": bus("ob"),
        "offset_after_signed_lsb": offset_after,
        "offset_after_lsb": abs(offset_after),
        "conversion_us": (raw["raw_t_ready"] - raw["raw_t_run"]) * 1e6,
        "gen_error_pct": 100 * max(errors),
        **sequence,
    }


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if len(sys.argv) > 1:
        log = Path(sys.argv[1])
    try:
        values = figures(log.read_text())
    except (OSError, MeasurementError) as error:
        sys.exit(f"system: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
