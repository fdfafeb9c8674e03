"""The real-number model's values from block benches at a corner, and runs of the model: its
own calibration at 27 C and cal_skip conversions from a given trim."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import frontend, measure

ROOT = Path(__file__).resolve().parent.parent
LADDER_DECK = ROOT / "benches" / "model_ladder.sp"
OSC_DECK = ROOT / "benches" / "model_osc.sp"
BINARY = ROOT / "build" / "model" / "model_run"
TEMPS_C = frontend.TEMPS_C
CALIBRATION_TEMP_C = frontend.CALIBRATION_TEMP_C
TRIM_CODES = 64
ANCHOR_CODES = (0, 32, 63)
CHANNELS = frontend.CHANNELS

# the probe sweeps each ramp from 0 V to past its threshold, then the ramps run free; a 4 mV step
# moves the threshold by 0.02 mV against a 2 mV step, the same in both channels, and the leakage,
# which bends over that span, takes four steps
SWEEP = {"sweep_low": 0.0, "sweep_high": 0.55, "sweep_step": 0.004, "leak_steps": 4, "ramp_stop": 15e-6}

_TAP = re.compile(r"^tap (vlb|vh|vl) (\d+)(?: (\d+))? = (\S+)\s*$")
_OSC = re.compile(r"^osc (half_period|first_share|reset_delay) (\d+) = (\S+)\s*$")
_CONVERSION = re.compile(r"^conversion fine = (\d+) cal = ([01]) sign = ([01]) pulse_ns = (\S+)\s*$")
_RESULT = re.compile(r"^(trim|offset_before|offset_after|code|pulse_ns|ramp_a_ns|ramp_b_ns|half_period_ns|cycles)"
                     r" = (\S+)\s*$")


def ladder_taps(text, temps=TEMPS_C):
    """vh, vl and vlb of every code at each of temps, from the ladder deck's log.

    The deck gives every code at 27 C and codes 0, 32 and 63 elsewhere, where vlb takes the 27 C
    table shifted by the measured change, linear in the code between those three. The deck
    numbers its runs in the order of temps."""
    taps = {temp: {"vlb": {}} for temp in temps}
    for line in text.splitlines():
        match = _TAP.match(line.strip())
        if not match:
            continue
        name, index, code, value = match.groups()
        if int(index) >= len(temps):
            raise measure.MeasurementError(f"temperature index out of range in line: {line.strip()}")
        temp = temps[int(index)]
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
        values["vlb"] = {code: full[code] + frontend.interpolate(ANCHOR_CODES, [shift[c] for c in ANCHOR_CODES], code)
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


def parameters(front_end, taps, osc, temp, calibration_temp=CALIBRATION_TEMP_C):
    """The model's values at one bench temperature; the calibration pair's are those of the
    temperature at which the sequence calibrated."""
    values = {name: value for name, value in front_end[temp].items()
              if not name.startswith(("gain_cal_", "r_pair_"))}
    for channel in CHANNELS:
        for name in (f"gain_cal_{channel}", f"r_pair_{channel}"):
            values[name] = front_end[calibration_temp][name]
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


def search_trace(text):
    """Fine code, mode, sign and pulse of every conversion of a calibration, in order."""
    steps = []
    for line in text.splitlines():
        match = _CONVERSION.match(line.strip())
        if match:
            fine, cal, sign, pulse = match.groups()
            steps.append((int(fine), cal == "1", sign == "1", measure.number(pulse, line)))
    if len(steps) != 9:
        raise measure.MeasurementError(f"a calibration holds nine conversions, not {len(steps)}")
    return steps


def run_model(binary, parameter_file, trim=None, timeout_s=120):
    """One start of the model: a calibration, whose conversions come with the results, or with a
    trim a cal_skip conversion."""
    arguments = [str(binary), f"+params={parameter_file}"]
    if trim is not None:
        arguments += ["+cal_skip", f"+trim={trim}"]
    try:
        done = subprocess.run(arguments, capture_output=True, text=True, timeout=timeout_s)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise measure.MeasurementError(f"the model did not run: {error}") from error
    if done.returncode != 0:
        raise measure.MeasurementError(f"the model failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    found = model_results(done.stdout)
    if trim is None:
        found["conversions"] = search_trace(done.stdout)
    return found


def calibrate_then_convert(binary, calibration_file, conversion_files):
    """The model's own calibration, then a cal_skip conversion from its trim for each file."""
    calibration = run_model(binary, calibration_file)
    trim = int(calibration["trim"])
    return calibration, {key: run_model(binary, path, trim) for key, path in conversion_files.items()}


def code_error_lsb(model_codes, transistor_codes):
    """Worse model-against-transistor code difference over the conversion temperatures."""
    if set(model_codes) != set(transistor_codes) or not model_codes:
        raise measure.MeasurementError("model and transistor codes are not at the same temperatures")
    return max(abs(model_codes[temp] - transistor_codes[temp]) for temp in model_codes)


def block_decks(header, netlist, netlist_text, pdk_root):
    """The front-end, ladder and oscillator decks on signoff's header and netlist."""
    capacitors = frontend.ramp_capacitors(netlist_text)
    return {
        "frontend": frontend.with_csparams(frontend.with_mirror_gates(frontend.with_capacitors(
            frontend.deck_text(frontend.DECK, "nictherm model: front end", header, netlist, pdk_root), capacitors),
            netlist_text), SWEEP),
        "ladder": frontend.deck_text(LADDER_DECK, "nictherm model: ladder", header, netlist, pdk_root, levels=False),
        "osc": frontend.deck_text(OSC_DECK, "nictherm model: oscillator", header, netlist, pdk_root, levels=False),
    }


def block_run(name, workdir, text, pdk_root):
    """One block deck's run; the front end settles first, since its many analyses each start an
    operating point of their own."""
    if name == "frontend":
        return frontend.settle_then_run(name, workdir, text, pdk_root)
    return frontend.simulate(name, workdir, text, pdk_root)


def block_values(done):
    """Front end, ladder and oscillator values at the check temperatures, the ramp equation's
    free-ramp check, and the benches' CPU, from each deck's run folder and CPU seconds."""
    folder = done["frontend"][0]
    run = frontend.bench_values(folder)
    integrals = frontend.whole_ramps(frontend.joined_sweeps(folder, frontend.SWEEP_STEM), run)
    equations, _, checks = frontend.free_ramps(folder, run)
    return {
        "front_end": frontend.frontend_values(run, integrals, equations),
        "taps": ladder_taps((done["ladder"][0] / "run.log").read_text()),
        "osc": oscillator((done["osc"][0] / "run.log").read_text()),
        "ramp_checks": checks,
        "cpu_s": sum(seconds for _, seconds in done.values()),
    }


def block_benches(workdir, header, netlist, netlist_text, pdk_root, pool):
    decks = block_decks(header, netlist, netlist_text, pdk_root)
    done = dict(zip(decks, pool.map(lambda item: block_run(item[0], workdir, item[1], pdk_root), decks.items())))
    return block_values(done)


def parameter_files(folder, blocks, calibration_temp=CALIBRATION_TEMP_C):
    """One parameter file a check temperature, written into folder."""
    files = {}
    for temp in TEMPS_C:
        files[temp] = folder / f"params_{measure.label(temp)}.txt"
        write_parameters(files[temp], parameters(blocks["front_end"], blocks["taps"], blocks["osc"], temp,
                                                 calibration_temp))
    return files


def block_figures(blocks):
    """What the block benches give beside the codes: the ramp equation of each channel, the
    oscillator's half period, and the free ramps at each check temperature against the
    equation's prediction, a diagnostic that nothing is fitted to."""
    out = {}
    equation = blocks["front_end"][CALIBRATION_TEMP_C]
    for channel in CHANNELS:
        out[f"ramp_cap_{channel}_pf"] = 1e12 * equation[f"cap_{channel}"]
        out[f"ramp_couple_{channel}_ff"] = 1e15 * equation[f"couple_{channel}"]
        out[f"ramp_delay_{channel}_ns"] = 1e9 * equation[f"delay_{channel}"]
        out[f"ramp_delay_slope_{channel}_ns_ua"] = 1e15 * equation[f"delay_slope_{channel}"]
    for temp in TEMPS_C:
        tag = measure.label(temp)
        out[f"half_period_{tag}_ns"] = 1e9 * blocks["osc"][temp]["half_period"]
        free, predicted = {}, {}
        for channel in CHANNELS:
            free[channel], predicted[channel] = blocks["ramp_checks"][(channel, temp)]
            out[f"free_ramp_{channel}_{tag}_ns"] = 1e9 * free[channel]
            out[f"ramp_error_{channel}_{tag}_ns"] = 1e9 * (predicted[channel] - free[channel])
        out[f"pulse_error_{tag}_ns"] = 1e9 * ((predicted["a"] - predicted["b"]) - (free["a"] - free["b"]))
    out["cpu_blocks_s"] = blocks["cpu_s"]
    return out


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    """The block benches and the model alone, for records and crossings: the model calibrates and
    converts every check temperature from its own trim. The accuracy bench judges the model
    against the transistors."""
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
    except (KeyError, OSError) as error:
        sys.exit(f"model: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not BINARY.is_file():
        sys.exit(f"model: {BINARY} is missing; make model builds it")

    try:
        with ThreadPoolExecutor(max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))) as pool:
            blocks = block_benches(workdir, header, netlist, netlist_text, pdk_root, pool)
        files = parameter_files(workdir, blocks)
        calibration, converted = calibrate_then_convert(BINARY, files[CALIBRATION_TEMP_C], files)
    except measure.MeasurementError as failure:
        sys.exit(f"model: {failure}")
    values = {"model_trim": int(calibration["trim"]),
              "model_offset_before_lsb": int(calibration["offset_before"]),
              "model_offset_after_lsb": int(calibration["offset_after"])}
    for temp in TEMPS_C:
        values[f"model_code_{measure.label(temp)}"] = int(converted[temp]["code"])
    values.update(block_figures(blocks))
    print_figures(values)


if __name__ == "__main__":
    main()
