"""Front-end block bench: generators, ramp mirrors, ramps and threshold inverters in DC at each
bench temperature, as the model and the mismatch bench read them."""

import math
import os
import re
import subprocess
from pathlib import Path

from . import accuracy, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"
LADDER_DECK = ROOT / "benches" / "mismatch_ladder.sp"
LEVELS = (ROOT / "spice" / "gen.spice",)
SWEEP_STEM = "sweep"
LEAKAGE_STEM = "leakage"

# every front-end deck sweeps these, in this order; 60 C lies where the count's bow is largest
TEMPS_C = (-40, 27, 60, 105)
CALIBRATION_TEMP_C = 27
CHANNELS = ("a", "b")
RESISTOR_MODELS = ("rsil", "rhigh", "rppd")

SWEEP_COLUMNS = ["v-sweep", "vmeter_a#branch", "vmeter_b#branch", "res_a_hi", "res_a_lo", "res_b_hi",
                 "res_b_lo", "vh", "vl", "vlb", "xcore.ramp_a", "xcore.ramp_b", "xcore.cross_a",
                 "xcore.cross_b", "vprobe_a#branch", "vprobe_b#branch"]
LEAKAGE_COLUMNS = ["v-sweep", "vprobe_a#branch", "vprobe_b#branch"]
LOG_NAMES = ["vdd", "cap_a", "cap_b", "i_a_cal", "i_b_cal", "v_a_cal", "v_b_cal"]
LADDER_NAMES = ["ladder_vh", "ladder_ref_a", "ladder_ref_b", "ladder_code0", "ladder_code63"]

_RAW = re.compile(r"^raw_([a-z0-9_]+)\s*=\s*(\S*)\s*$")
_RAMP = re.compile(r"^ramp ([ab]) (-?[0-9.]+) = (\S+)\s*$")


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


def table(text, columns, name, temps=TEMPS_C):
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
    points = len(rows) // len(temps)
    if points < 2 or points * len(temps) != len(rows):
        raise measure.MeasurementError(f"the {name} has {len(rows)} rows for {len(temps)} temperatures")
    index = {column: position for position, column in enumerate(columns)}
    return {temp: {column: [row[index[column]] for row in rows[block * points:(block + 1) * points]]
                   for column in columns}
            for block, temp in enumerate(temps)}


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


def sweep_values(sweep_text, leakage_text, vdd, temps=TEMPS_C):
    """Channel currents, forced voltages, thresholds, ramp currents and ramp leakage at each temperature."""
    sweep = table(sweep_text, SWEEP_COLUMNS, "threshold sweep", temps)
    leakage = table(leakage_text, LEAKAGE_COLUMNS, "leakage sweep", temps)
    values = {}
    for temp in temps:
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


def deck_temps(text):
    """Temperatures of every foreach loop in a deck; each loop must hold TEMPS_C."""
    loops = [tuple(int(temp) for temp in line.split()[2:]) for line in text.splitlines()
             if line.strip().startswith("foreach temp_now")]
    if not loops or any(loop != TEMPS_C for loop in loops):
        raise measure.MeasurementError(f"the deck's temperature loops {loops} are not {TEMPS_C}")
    return loops[0]


# the nominal circuit

def nominal_header(header):
    """The sample's header with the MOS, capacitor and bipolar mismatch sections swapped for the
    plain ones. The resistor section stays, because its draws centre on +1 sigma, and the nominal
    netlist sits there with mm_ok=0."""
    lines, swapped = [], 0
    for line in header.splitlines():
        match = re.match(r"(\s*\.lib\s+\S+\s+)(\S+)_mismatch(\s*)$", line, re.IGNORECASE)
        if match and not match.group(2).lower().startswith("res_"):
            line = match.group(1) + match.group(2) + match.group(3)
            swapped += 1
        lines.append(line)
    if not swapped:
        raise measure.MeasurementError("the header draws no mismatch, so this is not a sample")
    return "\n".join(lines) + "\n"


def nominal_netlist(text):
    """The netlist with mm_ok=0 on every kit resistor, which holds each at its draws' mean."""
    lines = text.splitlines()
    out, held = [], 0
    for index, line in enumerate(lines):
        out.append(line)
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        end = index
        while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
            end += 1
        words = " ".join([line] + [lines[more].lstrip()[1:] for more in range(index + 1, end + 1)]).split()
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower() in RESISTOR_MODELS:
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise measure.MeasurementError(f"{fields[0]} sets mm_ok already")
            held += 1
            if end == index:
                out[-1] = line + " mm_ok=0"
            else:
                lines[end] = lines[end] + " mm_ok=0"
    if not held:
        raise measure.MeasurementError("the netlist holds no kit resistor")
    return "\n".join(out) + "\n"


# decks and runs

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


# the model's front-end values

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
        current_high = interpolate(voltages, currents, high)
        if current_low <= 0 or current_high <= 0:
            raise measure.MeasurementError("the ramp current is not positive below the threshold")
        total += (high - low) * (1 / current_low + 1 / current_high) / 2
    return total


def free_ramps(text):
    """Time from run rising to each threshold inverter's crossing at 27 C, by channel."""
    found = {}
    for line in text.splitlines():
        match = _RAMP.match(line.strip())
        if match:
            channel, temp, value = match.groups()
            if float(temp) != CALIBRATION_TEMP_C:
                raise measure.MeasurementError(f"a free ramp at {temp} C, where only 27 C is run")
            found[channel] = measure.number(value, line)
    for channel in CHANNELS:
        if not 0 < found.get(channel, -1) < 1e-4:
            raise measure.MeasurementError(f"no free ramp time of channel {channel} at 27 C")
    return found


def whole_ramps(sweep_text, run):
    """Integral of dV / I from 0 V to the threshold, for each channel and temperature of a
    front-end run whose probe sweep spans the whole ramp. The probe source takes the mirror's
    current, so its branch current is the charging current with the sign turned."""
    sweep = table(sweep_text, SWEEP_COLUMNS, "probe sweep")
    found = {}
    for temp in TEMPS_C:
        block = sweep[temp]
        for channel in CHANNELS:
            charging = [-current for current in block[f"vprobe_{channel}#branch"]]
            found[(channel, temp)] = ramp_integral(block[f"xcore.ramp_{channel}"], charging,
                                                   run[f"vth_{channel}_t{temp}"])
    return found


def frontend_values(run, integrals=None, free=None):
    """Generator, mirror, ramp and threshold values of each channel at each temperature, from a
    front-end run's values as bench_values reads them.

    With integrals (from whole_ramps) and the free ramp times at 27 C, the mirror ratio is
    averaged over the ramp, and each channel's capacitance is the one that makes the model's
    ramp at 27 C last as long as the free ramp: the drawn MIM with the ramp node's wiring,
    junction and inverter load and the inverter's delay. The same capacitance serves every
    temperature, so the model's ramps elsewhere are predictions. Without them, as in the mismatch
    bench's short sweep, the ratio is taken at the threshold and the capacitance as drawn."""
    values = {}
    for temp in TEMPS_C:
        out = values[temp] = {}
        for channel in CHANNELS:
            tag = f"{channel}_t{temp}"
            current, forced, threshold, leak = (run[f"i_{tag}"], run[f"v_{tag}"], run[f"vth_{tag}"],
                                                run[f"leak_{tag}"])
            if integrals:
                charging = threshold / integrals[(channel, temp)]
                out[f"cap_{channel}"] = free[channel] / integrals[(channel, CALIBRATION_TEMP_C)]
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
