"""Model bench: block benches give the real-number model its values at the corner; the model
calibrates at 27 C, and the model and the transistors convert -40 and 105 C from its code."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import accuracy, measure, mismatch

ROOT = Path(__file__).resolve().parent.parent
FRONTEND_DECK = ROOT / "benches" / "mismatch.sp"
LADDER_DECK = ROOT / "benches" / "model_ladder.sp"
OSC_DECK = ROOT / "benches" / "model_osc.sp"
BINARY = ROOT / "build" / "model" / "model_run"
TEMPS_C = mismatch.TEMPS_C
CALIBRATION_TEMP_C = mismatch.CALIBRATION_TEMP_C
CONVERSION_TEMPS_C = (-40, 105)
TRIM_CODES = mismatch.TRIM_CODES
ANCHOR_CODES = (0, 32, 63)
CHANNELS = mismatch.CHANNELS

# the probe sweeps each ramp from 0 V to past its threshold, then the ramps run free
SWEEP = {"sweep_low": 0.0, "sweep_high": 0.55, "ramp_stop": 15e-6}

_TAP = re.compile(r"^tap (vlb|vh|vl) (\d+)(?: (\d+))? = (\S+)\s*$")
_RAMP = re.compile(r"^ramp ([ab]) (-?[0-9.]+) = (\S+)\s*$")
_OSC = re.compile(r"^osc (half_period|first_share|reset_delay) (\d+) = (\S+)\s*$")
_RESULT = re.compile(r"^(trim|offset_before|offset_after|code|pulse_ns|ramp_a_ns|ramp_b_ns|half_period_ns|cycles)"
                     r" = (\S+)\s*$")


def ladder_taps(text):
    """vh, vl and vlb of every code at each bench temperature, from the ladder deck's log.

    The deck gives every code at 27 C and codes 0, 32 and 63 elsewhere, where vlb takes the 27 C
    table shifted by the measured change, linear in the code between those three."""
    taps = {temp: {"vlb": {}} for temp in TEMPS_C}
    for line in text.splitlines():
        match = _TAP.match(line.strip())
        if not match:
            continue
        name, index, code, value = match.groups()
        if int(index) >= len(TEMPS_C):
            raise measure.MeasurementError(f"temperature index out of range in line: {line.strip()}")
        temp = TEMPS_C[int(index)]
        if name == "vlb":
            if code is None or int(code) >= TRIM_CODES:
                raise measure.MeasurementError(f"bad code in line: {line.strip()}")
            taps[temp]["vlb"][int(code)] = measure.number(value, line)
        else:
            taps[temp][name] = measure.number(value, line)
    if len(taps[CALIBRATION_TEMP_C]["vlb"]) != TRIM_CODES:
        raise measure.MeasurementError("the ladder log lacks codes at 27 C")
    full = taps[CALIBRATION_TEMP_C]["vlb"]
    for temp, values in taps.items():
        if "vh" not in values or "vl" not in values or not set(ANCHOR_CODES) <= set(values["vlb"]):
            raise measure.MeasurementError(f"the ladder log is incomplete at {temp} C")
        shift = {code: values["vlb"][code] - full[code] for code in ANCHOR_CODES}
        values["vlb"] = {code: full[code] + mismatch.interpolate(ANCHOR_CODES, [shift[c] for c in ANCHOR_CODES], code)
                         for code in range(TRIM_CODES)}
        if not values["vh"] > values["vlb"][TRIM_CODES - 1] > values["vlb"][0] > 0:
            raise measure.MeasurementError(f"the ladder's taps are out of order at {temp} C")
    return taps


def oscillator(text, temps=TEMPS_C):
    """Half period and first flip share at each of temps, and the reset delay at 27 C, which
    every temperature takes. The deck numbers its runs in the order of temps."""
    found = {temp: {} for temp in temps}
    for line in text.splitlines():
        match = _OSC.match(line.strip())
        if not match:
            continue
        name, index, value = match.groups()
        if int(index) >= len(temps):
            raise measure.MeasurementError(f"temperature index out of range in line: {line.strip()}")
        found[temps[int(index)]][name] = measure.number(value, line)
    if CALIBRATION_TEMP_C not in found or "reset_delay" not in found[CALIBRATION_TEMP_C]:
        raise measure.MeasurementError("the oscillator log holds no reset delay")
    for temp, values in found.items():
        values["reset_delay"] = found[CALIBRATION_TEMP_C]["reset_delay"]
        if set(values) != {"half_period", "first_share", "reset_delay"}:
            raise measure.MeasurementError(f"the oscillator log is incomplete at {temp} C")
        if not (0 < values["half_period"] < 1e-6 and 0 < values["first_share"] < 1.5
                and 0 < values["reset_delay"] < values["half_period"]):
            raise measure.MeasurementError(f"oscillator values out of range at {temp} C: {values}")
    return found


def ramp_integral(voltages, currents, threshold):
    """Integral of dV / I from the first point to the threshold, trapezoidal on 1 / I."""
    if voltages[0] > 0.02 * threshold or voltages[-1] < threshold:
        raise measure.MeasurementError("the probe sweep does not span the ramp")
    total = 0.0
    for index in range(1, len(voltages)):
        low, high = voltages[index - 1], min(voltages[index], threshold)
        if high <= low:
            break
        current_low = currents[index - 1]
        current_high = mismatch.interpolate(voltages, currents, high)
        if current_low <= 0 or current_high <= 0:
            raise measure.MeasurementError("the ramp current is not positive below the threshold")
        total += (high - low) * (1 / current_low + 1 / current_high) / 2
    return total


def free_ramps(text):
    """Time from run rising to each threshold inverter's crossing, at each temperature."""
    found = {}
    for line in text.splitlines():
        match = _RAMP.match(line.strip())
        if match:
            channel, temp, value = match.groups()
            found[(channel, float(temp))] = measure.number(value, line)
    for temp in TEMPS_C:
        for channel in CHANNELS:
            if not 0 < found.get((channel, temp), -1) < 1e-4:
                raise measure.MeasurementError(f"no free ramp time of channel {channel} at {temp} C")
    return found


def whole_ramps(sweep_text, log_text, run):
    """Free ramp time and integral of dV / I from 0 V to the threshold, for each channel and
    temperature of a front-end run whose probe sweep spans the whole ramp."""
    ramps = free_ramps(log_text)
    sweep = mismatch.table(sweep_text, mismatch.SWEEP_COLUMNS, "probe sweep")
    found = {}
    for temp in TEMPS_C:
        block = sweep[temp]
        for channel in CHANNELS:
            charging = [-current for current in block[f"vprobe_{channel}#branch"]]
            integral = ramp_integral(block[f"xcore.ramp_{channel}"], charging, run[f"vth_{channel}_t{temp}"])
            found[(channel, temp)] = (ramps[(channel, float(temp))], integral)
    return found


def frontend_values(run, whole=None):
    """Generator, mirror, ramp and threshold values of each channel at each temperature, from a
    front-end run's values as mismatch.bench_values reads them.

    With whole (from whole_ramps), the mirror ratio is averaged over the ramp, and the capacitance
    is the drawn one scaled by the free ramp's time against the integral's, so that it holds the
    ramp node's wiring, junction and inverter load too. Without it, as in the mismatch bench's
    short sweep, the ratio is taken at the threshold and the capacitance as drawn."""
    values = {}
    for temp in TEMPS_C:
        out = values[temp] = {}
        for channel in CHANNELS:
            tag = f"{channel}_t{temp}"
            current, forced, threshold, leak = (run[f"i_{tag}"], run[f"v_{tag}"], run[f"vth_{tag}"],
                                                run[f"leak_{tag}"])
            if whole:
                free, integral = whole[(channel, temp)]
                charging = threshold / integral
                out[f"cap_{channel}"] = free / integral
            else:
                charging = run[f"mirror_{tag}"]
                out[f"cap_{channel}"] = run[f"cap_{channel}"]
            out[f"gain_{channel}"] = forced / run[f"ref_{tag}"]
            out[f"r_{channel}"] = forced / current
            out[f"vth_{channel}"] = threshold
            out[f"leak_{channel}"] = leak
            out[f"mirror_{channel}"] = (charging + leak) / current
            if temp == CALIBRATION_TEMP_C:
                out[f"gain_cal_{channel}"] = run[f"v_{channel}_cal"] / run[f"ref_{tag}"]
                out[f"r_pair_{channel}"] = run[f"v_{channel}_cal"] / run[f"i_{channel}_cal"]
    return values


def parameters(frontend, taps, osc, temp):
    """The model's values at one bench temperature; calibration values are those of 27 C."""
    values = dict(frontend[temp])
    for channel in CHANNELS:
        for name in (f"gain_cal_{channel}", f"r_pair_{channel}"):
            values[name] = frontend[CALIBRATION_TEMP_C][name]
    values["vh"], values["vl"] = taps[temp]["vh"], taps[temp]["vl"]
    for code, level in taps[temp]["vlb"].items():
        values[f"vlb_{code}"] = level
    values.update(osc[temp])
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.12e}\n" for name, value in sorted(values.items())))


def model_results(text):
    """The model run's printed results; every one must be there."""
    found = {}
    for line in text.splitlines():
        match = _RESULT.match(line.strip())
        if match:
            found[match.group(1)] = measure.number(match.group(2), line)
    missing = [name for name in ("trim", "offset_before", "offset_after", "code", "pulse_ns", "ramp_a_ns", "ramp_b_ns",
                                 "half_period_ns")
               if name not in found]
    if missing:
        raise measure.MeasurementError("missing in the model's output: " + ", ".join(missing))
    return found


def run_model(binary, parameter_file, trim=None, timeout_s=120):
    arguments = [str(binary), f"+params={parameter_file}"]
    if trim is not None:
        arguments += ["+cal_skip", f"+trim={trim}"]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout_s)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise measure.MeasurementError(f"the model did not run: {error}") from error
    if done.returncode != 0:
        raise measure.MeasurementError(f"the model failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    return model_results(done.stdout)


def code_error_lsb(model_codes, transistor_codes):
    """Worse model-against-transistor code difference over the conversion temperatures."""
    if set(model_codes) != set(transistor_codes) or not model_codes:
        raise measure.MeasurementError("model and transistor codes are not at the same temperatures")
    return max(abs(model_codes[temp] - transistor_codes[temp]) for temp in model_codes)


def block_benches(workdir, header, netlist, netlist_text, pdk_root):
    """Front end, ladder and oscillator values at the bench temperatures, and their CPU."""
    capacitors = mismatch.ramp_capacitors(netlist_text)
    frontend = with_capacitors_and_sweep(
        mismatch.deck_text(FRONTEND_DECK, "nictherm model: front end", header, netlist, pdk_root), capacitors)
    ladder = mismatch.deck_text(LADDER_DECK, "nictherm model: ladder", header, netlist, pdk_root, levels=False)
    osc = mismatch.deck_text(OSC_DECK, "nictherm model: oscillator", header, netlist, pdk_root, levels=False)
    jobs = {"frontend": frontend, "ladder": ladder, "osc": osc}
    with ThreadPoolExecutor(max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))) as pool:
        done = dict(zip(jobs, pool.map(lambda item: mismatch.simulate(item[0], workdir, item[1], pdk_root),
                                       jobs.items())))
    folder = done["frontend"][0]
    run = mismatch.bench_values(folder)
    whole = whole_ramps(mismatch.joined_sweeps(folder, mismatch.SWEEP_STEM), (folder / "run.log").read_text(), run)
    values = frontend_values(run, whole)
    taps = ladder_taps((done["ladder"][0] / "run.log").read_text())
    osc_values = oscillator((done["osc"][0] / "run.log").read_text())
    cpu_s = sum(seconds for _, seconds in done.values())
    return values, taps, osc_values, cpu_s


def with_capacitors_and_sweep(text, capacitors):
    return mismatch.with_csparams(mismatch.with_capacitors(text, capacitors), SWEEP)


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"model: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not BINARY.is_file():
        sys.exit(f"model: {BINARY} is missing; make model builds it")

    try:
        frontend, taps, osc, cpu_blocks = block_benches(workdir, header, netlist, netlist_text, pdk_root)
        files = {}
        for temp in TEMPS_C:
            files[temp] = workdir / f"params_{accuracy.label(temp)}.txt"
            write_parameters(files[temp], parameters(frontend, taps, osc, temp))
        calibration = run_model(BINARY, files[CALIBRATION_TEMP_C])
        trim = int(calibration["trim"])
        model_codes = {temp: int(run_model(BINARY, files[temp], trim)["code"]) for temp in CONVERSION_TEMPS_C}
        if "--model-only" in sys.argv[1:]:
            for temp in CONVERSION_TEMPS_C:
                print(f"model_code_{accuracy.label(temp)} = {model_codes[temp]}")
            print(f"model_trim = {trim}")
            print(f"cpu_blocks_s = {cpu_blocks:.6g}")
            return

        runs = [accuracy.Run(f"t{temp:g}", temp, corner_vdd, 1, trim, "120u") for temp in CONVERSION_TEMPS_C]
        with ThreadPoolExecutor(max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))) as pool:
            list(pool.map(lambda run: accuracy.simulate(run, workdir, header, netlist, pdk_root), runs))
        transistor_codes = {run.temp: int(run.figures["code"]) for run in runs}
        error = code_error_lsb(model_codes, transistor_codes)
    except measure.MeasurementError as failure:
        sys.exit(f"model: {failure}")

    print(f"code_error_lsb = {error}")
    print(f"model_trim = {trim}")
    print(f"model_offset_before_lsb = {int(calibration['offset_before'])}")
    print(f"model_offset_after_lsb = {int(calibration['offset_after'])}")
    for temp in CONVERSION_TEMPS_C:
        print(f"model_code_{accuracy.label(temp)} = {model_codes[temp]}")
        print(f"transistor_code_{accuracy.label(temp)} = {transistor_codes[temp]}")
    for temp in TEMPS_C:
        print(f"half_period_{accuracy.label(temp)}_ns = {1e9 * osc[temp]['half_period']:.6g}")
    print(f"cpu_blocks_s = {cpu_blocks:.6g}")
    print(f"cpu_conversions_s = {sum(run.cpu_s for run in runs):.6g}")


if __name__ == "__main__":
    main()
