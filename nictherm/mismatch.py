"""Mismatch bench: channel offset of one sample before and after the 27 C trim, term by term."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import accuracy, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"
LADDER_DECK = ROOT / "benches" / "mismatch_ladder.sp"
LEVELS = (ROOT / "spice" / "gen.spice",)
SWEEP_STEM = "sweep"
LEAKAGE_STEM = "leakage"

TEMPS_C = (-40, 27, 105)
CALIBRATION_TEMP_C = 27
FIT_TEMPS_C = (-40, 105)
TRIM_CODES = 64
TRIM_START = 32
CHANNELS = ("a", "b")
TERMS = ("ladder", "amplifiers", "mirrors", "leakage", "capacitors", "inverters")

SWEEP_COLUMNS = ["v-sweep", "vmeter_a#branch", "vmeter_b#branch", "res_a_hi", "res_a_lo", "res_b_hi",
                 "res_b_lo", "vh", "vl", "vlb", "xcore.ramp_a", "xcore.ramp_b", "xcore.cross_a",
                 "xcore.cross_b", "vprobe_a#branch", "vprobe_b#branch"]
LEAKAGE_COLUMNS = ["v-sweep", "vprobe_a#branch", "vprobe_b#branch"]
LOG_NAMES = ["vdd", "cap_a", "cap_b", "i_a_cal", "i_b_cal", "v_a_cal", "v_b_cal"]
LADDER_NAMES = ["ladder_vh", "ladder_ref_a", "ladder_ref_b", "ladder_code0", "ladder_code63"]

_RAW = re.compile(r"^raw_([a-z0-9_]+)\s*=\s*(\S*)\s*$")


def raw_values(text, names):
    """Values of a deck's `raw_name = number` lines; every name must appear with a positive number."""
    found = {}
    for line in text.splitlines():
        match = _RAW.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        found[name] = measure.number(value, line)
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasurementError("missing in simulator output: " + ", ".join(missing))
    for name in names:
        if found[name] <= 0:
            raise measure.MeasurementError(f"{name} is not positive ({found[name]:g})")
    return {name: found[name] for name in names}


def crossing(xs, ys, level):
    """x where y first falls through level, linear between the points either side."""
    for index in range(1, len(ys)):
        if ys[index - 1] >= level > ys[index]:
            share = (ys[index - 1] - level) / (ys[index - 1] - ys[index])
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    raise measure.MeasurementError("the threshold sweep does not cross the inverter threshold")


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise measure.MeasurementError(f"{x:g} V lies outside the sweep")


def table(text, columns, name):
    """Rows of a wrdata table, one block of equal length for each temperature."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise measure.MeasurementError(f"the {name} has other columns than expected")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise measure.MeasurementError(f"garbled {name}: {error}") from error
    if any(len(row) != len(columns) or not all(map(math.isfinite, row)) for row in rows):
        raise measure.MeasurementError(f"a row of the {name} is short or not finite")
    points = len(rows) // len(TEMPS_C)
    if points < 2 or points * len(TEMPS_C) != len(rows):
        raise measure.MeasurementError(f"the {name} has {len(rows)} rows for {len(TEMPS_C)} temperatures")
    index = {column: position for position, column in enumerate(columns)}
    return {temp: {column: [row[index[column]] for row in rows[block * points:(block + 1) * points]]
                   for column in columns}
            for block, temp in enumerate(TEMPS_C)}


def joined_sweeps(folder, stem):
    """The deck's sweep files of each temperature as one table, in TEMPS_C order."""
    header, rows = None, []
    for temp in TEMPS_C:
        path = folder / f"{stem}_{temp:g}"
        try:
            lines = [line for line in path.read_text().splitlines() if line.strip()]
        except OSError as error:
            raise measure.MeasurementError(f"a sweep is missing in {folder}: {error}") from error
        if not lines or (header is not None and lines[0] != header):
            raise measure.MeasurementError(f"{path.name} is empty or has other columns")
        header = lines[0]
        rows += lines[1:]
    return "\n".join([header, *rows]) + "\n"


def sweep_values(sweep_text, leakage_text, vdd):
    """Channel currents, forced voltages, thresholds, ramp currents and ramp leakage at each temperature."""
    sweep = table(sweep_text, SWEEP_COLUMNS, "threshold sweep")
    leakage = table(leakage_text, LEAKAGE_COLUMNS, "leakage sweep")
    values = {}
    for temp in TEMPS_C:
        block, lifted = sweep[temp], leakage[temp]
        for channel, low_tap in (("a", "vl"), ("b", "vlb")):
            tag = f"{channel}_t{temp}"
            ramp = block[f"xcore.ramp_{channel}"]
            threshold = crossing(ramp, block[f"xcore.cross_{channel}"], vdd / 2)
            values[f"i_{tag}"] = block[f"vmeter_{channel}#branch"][0]
            values[f"v_{tag}"] = block[f"res_{channel}_hi"][0] - block[f"res_{channel}_lo"][0]
            values[f"ref_{tag}"] = block["vh"][0] - block[low_tap][0]
            values[f"vth_{tag}"] = threshold
            values[f"mirror_{tag}"] = -interpolate(ramp, block[f"vprobe_{channel}#branch"], threshold)
            values[f"leak_{tag}"] = interpolate(lifted["v-sweep"], lifted[f"vprobe_{channel}#branch"], threshold)
    for name, value in values.items():
        if value <= 0 and not name.startswith("leak_"):
            raise measure.MeasurementError(f"{name} is not positive ({value:g})")
    return values


def nominal_header(header):
    """The sample's header with the kit's mismatch sections swapped for the plain ones."""
    lines, swapped = [], 0
    for line in header.splitlines():
        match = re.match(r"(\s*\.lib\s+\S+\s+)(\S+)_mismatch(\s*)$", line, re.IGNORECASE)
        if match:
            line = match.group(1) + match.group(2) + match.group(3)
            swapped += 1
        lines.append(line)
    if not swapped:
        raise measure.MeasurementError("the header draws no mismatch, so this is not a sample")
    return "\n".join(lines) + "\n"


def with_csparams(text, values):
    """The deck with its .csparam lines set to values; every name must be there."""
    missing = set(values)
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.csparam (\w+)=", line)
        if match and match.group(1) in values:
            line = f".csparam {match.group(1)}={values[match.group(1)]:g}"
            missing.discard(match.group(1))
        lines.append(line)
    if missing:
        raise measure.MeasurementError("the deck lacks .csparam " + ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def deck_text(deck, title, header, netlist, pdk_root, levels=True):
    """A bench deck on signoff's header; the netlist comes before the levels above it.

    The kit's standard cells follow, because the benches drive the core through kit buffers and
    the extracted core's netlist brings only the cells that the core holds."""
    if not any(line.lstrip().lower().startswith(".lib") for line in header.splitlines()):
        raise measure.MeasurementError("the header names no model library")
    body = accuracy.inline("\n".join(deck.read_text().splitlines()[1:]))
    return "\n".join([title, header, f".include {netlist}",
                      *([f".include {path}" for path in LEVELS] if levels else []),
                      f".include {pdk_root}/{accuracy.STDCELLS}", body, ""])


def ramp_capacitors(netlist_text):
    """Names of the core's cap_cmim instances on each ramp, from the schematic or the extraction."""
    found = {channel: [] for channel in CHANNELS}
    for line in accuracy.core_subckt(netlist_text).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3].lower() == "cap_cmim":
            for channel in CHANNELS:
                if fields[1] == f"ramp_{channel}":
                    found[channel].append(fields[0].lower())
    if not found["a"] or len(found["a"]) != len(found["b"]):
        raise measure.MeasurementError(
            f"the core's ramps hold {len(found['a'])} and {len(found['b'])} capacitor units")
    return found


def with_capacitors(text, capacitors):
    """The deck's capacitor sums over the ramp units that the netlist names."""
    out, replaced = [], 0
    for line in text.splitlines():
        match = re.match(r"^let cap_([ab]) = ", line)
        if match:
            units = capacitors[match.group(1)]
            line = f"let cap_{match.group(1)} = " + " + ".join(f"@c.xcore.{name}.c1[c]" for name in units)
            replaced += 1
        out.append(line)
    if replaced != len(CHANNELS):
        raise measure.MeasurementError("the deck lacks a capacitor sum for each ramp")
    return "\n".join(out) + "\n"


def simulate(name, workdir, text, pdk_root):
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    for stem in (SWEEP_STEM, LEAKAGE_STEM):
        for temp in TEMPS_C:
            (folder / f"{stem}_{temp:g}").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(accuracy.spiceinit(pdk_root))
    (folder / "run.sp").write_text(text)
    # notes on stderr can split an echoed line when both streams share a file, so they are kept apart
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes,
                                 env=dict(os.environ, HOME=str(folder)))
        _, status, usage = os.wait4(child.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise measure.MeasurementError(f"ngspice failed in run {name}; see {folder / 'run.log'}")
    return folder, usage.ru_utime + usage.ru_stime


def bench_values(folder):
    values = raw_values((folder / "run.log").read_text(), LOG_NAMES)
    sweep = joined_sweeps(folder, SWEEP_STEM)
    leakage = joined_sweeps(folder, LEAKAGE_STEM)
    values.update(sweep_values(sweep, leakage, values["vdd"]))
    return values


# channel errors, each the log of a ramp time factor against the nominal run

def ladder_error(sample, nominal, channel):
    key = f"ladder_ref_{channel}"
    return math.log(nominal[key] / sample[key])


def amplifier_error(sample, nominal, channel, temp):
    forced, tap = f"v_{channel}_t{temp}", f"ref_{channel}_t{temp}"
    return math.log((nominal[forced] / nominal[tap]) / (sample[forced] / sample[tap]))


def amplifier_calibration_error(sample, nominal, channel):
    forced, tap = f"v_{channel}_cal", f"ref_{channel}_t{CALIBRATION_TEMP_C}"
    return math.log((nominal[forced] / nominal[tap]) / (sample[forced] / sample[tap]))


def pair_error(sample, nominal, channel):
    forced, current = f"v_{channel}_cal", f"i_{channel}_cal"
    return math.log((sample[forced] / sample[current]) / (nominal[forced] / nominal[current]))


def mirror_error(sample, nominal, channel, temp):
    """Mirror unit against its pass device, with the ramp leakage added back."""
    def ratio(run):
        tag = f"{channel}_t{temp}"
        return (run[f"mirror_{tag}"] + run[f"leak_{tag}"]) / run[f"i_{tag}"]
    return math.log(ratio(nominal) / ratio(sample))


def leakage_error(sample, nominal, channel, temp):
    """Share of the mirror current lost on the ramp node."""
    def share(run):
        tag = f"{channel}_t{temp}"
        return (run[f"mirror_{tag}"] + run[f"leak_{tag}"]) / run[f"mirror_{tag}"]
    return math.log(share(sample) / share(nominal))


def capacitor_error(sample, nominal, channel):
    return math.log(sample[f"cap_{channel}"] / nominal[f"cap_{channel}"])


def inverter_error(sample, nominal, channel, temp):
    key = f"vth_{channel}_t{temp}"
    return math.log(sample[key] / nominal[key])


def term_errors(sample, nominal, channel, temp):
    return {
        "ladder": ladder_error(sample, nominal, channel),
        "amplifiers": amplifier_error(sample, nominal, channel, temp),
        "mirrors": mirror_error(sample, nominal, channel, temp),
        "leakage": leakage_error(sample, nominal, channel, temp),
        "capacitors": capacitor_error(sample, nominal, channel),
        "inverters": inverter_error(sample, nominal, channel, temp),
    }


def calibration_terms(sample, nominal, channel):
    """On the pair half the mirror, ramp and inverter are those of the 27 C run."""
    terms = term_errors(sample, nominal, channel, CALIBRATION_TEMP_C)
    terms["amplifiers"] = amplifier_calibration_error(sample, nominal, channel)
    terms["pair"] = pair_error(sample, nominal, channel)
    return terms


def ramp_time(run, channel, temp):
    tag = f"{channel}_t{temp}"
    return run[f"cap_{channel}"] * run[f"vth_{tag}"] / run[f"mirror_{tag}"]


def weights_c(nominal):
    """Degrees per unit of log error between the channels, through the nominal slope."""
    def difference(temp):
        return ramp_time(nominal, "a", temp) - ramp_time(nominal, "b", temp)
    low, high = FIT_TEMPS_C
    slope = (difference(high) - difference(low)) / (high - low)
    if slope <= 0:
        raise measure.MeasurementError("the nominal ramp times do not part with temperature")
    return {temp: ramp_time(nominal, "b", temp) / slope for temp in TEMPS_C}


def trim_step(sample):
    """One unit of the fine sub-ladder as a share of B's forced voltage."""
    unit = (sample["ladder_code63"] - sample["ladder_code0"]) / (TRIM_CODES - 1)
    if unit <= 0:
        raise measure.MeasurementError("vlb does not rise with the fine code")
    return unit / sample["ladder_ref_b"]


def trim_lengthening(units, step):
    """Log of B's ramp time factor with vlb raised by this many units."""
    return -math.log(1 - units * step)


def trim_search(offset, step):
    """Code nearest to cancelling the offset, within the fine code range."""
    low, high = -TRIM_START, TRIM_CODES - 1 - TRIM_START
    units = max(low, min(high, round((1 - math.exp(-offset)) / step)))
    candidates = [units + delta for delta in (-1, 0, 1) if low <= units + delta <= high]
    return min(candidates, key=lambda candidate: abs(offset - trim_lengthening(candidate, step)))


def trim_margin_units(offset_units):
    """Distance of the offset before trim from the nearer end of the fine code range."""
    return min(offset_units + TRIM_START, TRIM_CODES - 1 - TRIM_START - offset_units)


def evaluate(sample, nominal):
    weights = weights_c(nominal)
    step = trim_step(sample)
    calibration = {channel: calibration_terms(sample, nominal, channel) for channel in CHANNELS}
    offsets = {name: calibration["a"][name] - calibration["b"][name] for name in calibration["a"]}
    offset = sum(offsets.values())
    offset_units = (1 - math.exp(-offset)) / step
    units = trim_search(offset, step)
    trimmed = trim_lengthening(units, step)

    out, residuals = {}, {}
    for temp in TEMPS_C:
        terms_a = term_errors(sample, nominal, "a", temp)
        terms_b = term_errors(sample, nominal, "b", temp)
        tag = accuracy.label(temp)
        for name in TERMS:
            difference = terms_a[name] - terms_b[name]
            out[f"{name}_before_{tag}_c"] = weights[temp] * difference
            out[f"{name}_drift_{tag}_c"] = weights[temp] * (difference - offsets[name])
        out[f"pair_drift_{tag}_c"] = -weights[temp] * offsets["pair"]
        out[f"trim_left_{tag}_c"] = weights[temp] * (offset - trimmed)
        residuals[temp] = weights[temp] * (sum(terms_a.values()) - sum(terms_b.values()) - trimmed)
        out[f"terms_residual_{tag}_c"] = residuals[temp]
    out["pair_before_27_c"] = weights[CALIBRATION_TEMP_C] * offsets["pair"]
    out["offset_before_c"] = weights[CALIBRATION_TEMP_C] * offset
    out["offset_before_units"] = offset_units
    out["trim_code"] = TRIM_START + units
    out["trim_step_pct"] = 100 * step
    out["trim_margin_units"] = trim_margin_units(offset_units)
    out["terms_residual_c"] = max(abs(value) for value in residuals.values())
    return out


# the model's calibration and conversions on the sample and on the nominal circuit

# The oscillator carries no channel mismatch, and the residual is read from the pulse, whose
# counts these values only scale, so the model bench's typical-corner values stand in for an
# oscillator run in every sample. The sensing resistors keep their nominal values in the sample:
# their own spread moves the reading in both modes alike, which the pair calibration cannot see
# and the residual does not hold.
OSCILLATOR = {"half_period": 16.4e-9, "first_share": 0.53, "reset_delay": 3.56e-9}

def ladder_table(run):
    """vh, vl and vlb of every code, linear between the codes 0, 32 and 63 that the ladder deck
    measures."""
    top = run["ladder_vh"]
    anchors = {0: run["ladder_code0"], 32: top - run["ladder_ref_b"], 63: run["ladder_code63"]}
    codes = sorted(anchors)
    vlb = {code: interpolate(codes, [anchors[anchor] for anchor in codes], code) for code in range(TRIM_CODES)}
    return {"vh": top, "vl": top - run["ladder_ref_a"], "vlb": vlb}


def model_ratios(binary, folder, frontend, taps, osc):
    """Trim code that the model's calibration finds, and the log of the ramp times' ratio A over B
    at each temperature from it."""
    from . import model

    files = {}
    for temp in TEMPS_C:
        files[temp] = folder / f"params_{accuracy.label(temp)}.txt"
        model.write_parameters(files[temp], model.parameters(frontend, taps, osc, temp))
    trim = int(model.run_model(binary, files[CALIBRATION_TEMP_C])["trim"])
    ratios = {}
    for temp in TEMPS_C:
        found = model.run_model(binary, files[temp], trim)
        if found["ramp_a_ns"] <= 0 or found["ramp_b_ns"] <= 0:
            raise measure.MeasurementError(f"a model ramp time is not positive at {temp} C")
        ratios[temp] = math.log(found["ramp_a_ns"] / found["ramp_b_ns"])
    return trim, ratios


def model_residuals_c(sample_ratios, nominal_ratios):
    """Sample against nominal after each one's own trim, in C through the nominal slope.

    The ratios are logs of ramp time A over B, so an error common to both channels, which the
    two-point fit takes out and no channel mismatch makes, does not enter. The nominal's own trim
    leaves a small ratio at 27 C, which is taken off its curve, so the sample is judged against a
    circuit balanced exactly at 27 C."""
    low, high = FIT_TEMPS_C
    slope = (nominal_ratios[high] - nominal_ratios[low]) / (high - low)
    if slope <= 0:
        raise measure.MeasurementError("the nominal model's ramp ratio does not rise with temperature")
    balance = nominal_ratios[CALIBRATION_TEMP_C]
    return {temp: (sample_ratios[temp] - nominal_ratios[temp] + balance) / slope for temp in TEMPS_C}


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
        seed = os.environ["SIGNOFF_SEED"]
    except (KeyError, OSError) as error:
        sys.exit(f"mismatch: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    runs, cpu_s = {}, 0.0
    try:
        capacitors = ramp_capacitors(netlist_text)
        for kind, kind_header in (("sample", header), ("nominal", nominal_header(header))):
            title = f"nictherm mismatch {kind}, seed {seed}"
            text = with_capacitors(deck_text(DECK, title, kind_header, netlist, pdk_root), capacitors)
            folder, seconds = simulate(kind, workdir, text, pdk_root)
            runs[kind] = bench_values(folder)
            cpu_s += seconds
            folder, seconds = simulate(f"{kind}_ladder", workdir,
                                       deck_text(LADDER_DECK, title, kind_header, netlist, pdk_root), pdk_root)
            runs[kind].update(raw_values((folder / "run.log").read_text(), LADDER_NAMES))
            cpu_s += seconds
        values = evaluate(runs["sample"], runs["nominal"])

        # model fed by both runs
        from . import model
        if not model.BINARY.is_file():
            raise measure.MeasurementError(f"{model.BINARY} is missing; make model builds it")
        osc = {temp: dict(OSCILLATOR) for temp in TEMPS_C}
        frontends = {kind: model.frontend_values(runs[kind]) for kind in ("nominal", "sample")}
        ratios = {}
        for temp in TEMPS_C:
            for channel in CHANNELS:
                frontends["sample"][temp][f"r_{channel}"] = frontends["nominal"][temp][f"r_{channel}"]
        for kind in ("nominal", "sample"):
            taps = {temp: ladder_table(runs[kind]) for temp in TEMPS_C}
            trim, ratios[kind] = model_ratios(model.BINARY, workdir / kind, frontends[kind], taps, osc)
            values[f"model_trim_{kind}"] = trim
        residuals = model_residuals_c(ratios["sample"], ratios["nominal"])
        for temp, residual in residuals.items():
            values[f"residual_{accuracy.label(temp)}_c"] = residual
        values["residual_c"] = max(abs(value) for value in residuals.values())
    except measure.MeasurementError as error:
        sys.exit(f"mismatch: {error}")
    values["cpu_s"] = cpu_s
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
