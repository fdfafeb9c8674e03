"""Front-end block bench: generators, ramp mirrors, ramps and threshold inverters in DC at each
bench temperature, as the model and the mismatch bench read them."""

import math
import os
import re
import subprocess
from pathlib import Path

from . import decks, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "mismatch.sp"
LADDER_DECK = ROOT / "benches" / "mismatch_ladder.sp"
LEVELS = (ROOT / "spice" / "gen.spice",)
SWEEP_STEM = "sweep"
LEAKAGE_STEM = "leakage"
FREE_STEM = "free"
SCALED_STEM = "scaled"

# every front-end deck sweeps the check temperatures, in this order, and puts the channels on the
# calibration pair at 27 C and at both ends of the range
TEMPS_C = (-40, 0, 27, 70, 105)
CALIBRATION_TEMP_C = 27
PAIR_TEMPS_C = (-40, 27, 105)
CHANNELS = ("a", "b")
# the free ramps at 27 C with the channel currents scaled on the bench, beside the plain one: in
# "high" A runs on the higher current and B on the lower, in "low" the reverse
SCALES = ("high", "low")
OTHER_SCALE = {"high": "low", "low": "high"}
# the ramp node's lower crossing for the capacitance, as a share of the threshold, above the step
# that the reset switch leaves as it opens
LOW_SHARE = 0.1
RESISTOR_MODELS = ("rsil", "rhigh", "rppd")

SWEEP_COLUMNS = ["v-sweep", "vmeter_a#branch", "vmeter_b#branch", "res_a_hi", "res_a_lo", "res_b_hi",
                 "res_b_lo", "vh", "vl", "vlb", "xcore.ramp_a", "xcore.ramp_b", "xcore.cross_a",
                 "xcore.cross_b", "vprobe_a#branch", "vprobe_b#branch"]
LEAKAGE_COLUMNS = ["v-sweep", "vprobe_a#branch", "vprobe_b#branch"]
FREE_COLUMNS = ["time", "run", "xcore.ramp_a", "xcore.ramp_b", "xcore.cross_a", "xcore.cross_b"]
LOG_NAMES = ["vdd", "cap_a", "cap_b"]
LADDER_NAMES = ["ladder_vh", "ladder_ref_a", "ladder_ref_b", "ladder_code0", "ladder_code63"]

_RAW = re.compile(r"^raw_([a-z0-9_]+)\s*=\s*(\S*)\s*$")
_PAIR = re.compile(r"^cal (-?\d+) ([iv])_([ab]) = (\S+)\s*$")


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
    """Temperatures of the deck's foreach loops: every temp_now loop must hold TEMPS_C and every
    pair_temp loop PAIR_TEMPS_C."""
    for variable, temps in (("temp_now", TEMPS_C), ("pair_temp", PAIR_TEMPS_C)):
        loops = [tuple(int(temp) for temp in line.split()[2:]) for line in text.splitlines()
                 if line.split()[:2] == ["foreach", variable]]
        if not loops or any(loop != temps for loop in loops):
            raise measure.MeasurementError(f"the deck's {variable} loops {loops} are not {temps}")
    return TEMPS_C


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
    body = decks.inline("\n".join(deck.read_text().splitlines()[1:]))
    return "\n".join([title, header, f".include {netlist}",
                      *([f".include {path}" for path in LEVELS] if levels else []),
                      f".include {pdk_root}/{decks.STDCELLS}", body, ""])


def with_mirror_gates(text, netlist_text):
    """The deck with its core instance on a copy of the netlist's core whose ramp mirrors take
    their gates from two extra ports, mirror_gate_a and mirror_gate_b, which the deck lifts above
    vdd for the leakage sweeps. Each pass array shares its gate with the mirror inside the core,
    so the deck cannot lift the mirror's gate alone from outside."""
    lines = text.splitlines()
    decks.core_instance_end(lines, "core_probe")

    core = decks.logical_lines(decks.core_subckt(netlist_text))
    moved = {channel: 0 for channel in CHANNELS}
    for index, line in enumerate(core):
        fields = line.split()
        if index == 0:
            core[0] = " ".join([".subckt", "core_probe", *fields[2:], "mirror_gate_a", "mirror_gate_b"])
        elif len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "sg13_lv_pmos":
            for channel in CHANNELS:
                if fields[1:3] == [f"ramp_{channel}", f"gate_{channel}"]:
                    fields[2] = f"mirror_gate_{channel}"
                    core[index] = " ".join(fields)
                    moved[channel] += 1
    if any(count != 1 for count in moved.values()):
        raise measure.MeasurementError(f"the core's ramp mirrors are not one device a channel: {moved}")
    core[-1] = ".ends core_probe"
    return "\n".join(lines[:1] + core + lines[1:]) + "\n"


def ramp_capacitors(netlist_text):
    """Names of the core's cap_cmim instances on each ramp, from the schematic or the extraction."""
    found = {channel: [] for channel in CHANNELS}
    for line in decks.core_subckt(netlist_text).splitlines():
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
    for stem in (SWEEP_STEM, LEAKAGE_STEM, FREE_STEM):
        for temp in TEMPS_C:
            (folder / f"{stem}_{temp:g}").unlink(missing_ok=True)
    for stem in (FREE_STEM, SCALED_STEM):
        for scale in SCALES:
            (folder / f"{stem}_{scale}").unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(decks.spiceinit(pdk_root))
    (folder / "run.sp").write_text(text)
    # notes on stderr can split an echoed line when both streams share a file, so they are kept apart
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=notes,
                                 env=dict(os.environ, HOME=str(folder)))
        _, status, usage = os.wait4(child.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise measure.MeasurementError(f"ngspice failed in run {name}; see {folder / 'run.log'}")
    return folder, usage.ru_utime + usage.ru_stime


def with_nodesets(text, nodes_text):
    """The deck with the settling run's node voltages as nodesets ahead of its control section."""
    nodesets = []
    for line in nodes_text.splitlines():
        match = re.match(r"^\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*$", line.strip())
        if match:
            nodesets.append(f".nodeset {match.group(1)}={measure.number(match.group(2), line):.6g}")
    if len(nodesets) < 10:
        raise measure.MeasurementError("the settling run wrote no operating point")
    if "\n.control\n" not in text:
        raise measure.MeasurementError("the deck has no control section")
    return text.replace("\n.control\n", "\n" + "\n".join(nodesets) + "\n.control\n", 1)


def settle_then_run(name, workdir, text, pdk_root):
    """A settling run of a deck with a settle switch, then the main run from its operating
    point as nodesets; the main run's folder and the CPU of both."""
    (workdir / f"{name}_settle" / "nodes.ic").unlink(missing_ok=True)
    folder, settle_s = simulate(f"{name}_settle", workdir, with_csparams(text, {"settle": 1}), pdk_root)
    try:
        nodes = (folder / "nodes.ic").read_text()
    except OSError as error:
        raise measure.MeasurementError(f"the settling run of {name} wrote no nodes: {error}") from error
    folder, run_s = simulate(name, workdir, with_nodesets(text, nodes), pdk_root)
    return folder, settle_s + run_s


def pair_values(text):
    """Current and forced voltage of each channel on its calibration pair half, at each of
    PAIR_TEMPS_C, from the deck's `cal TEMP i_a = number` lines."""
    found = {}
    for line in text.splitlines():
        match = _PAIR.match(line.strip())
        if match:
            temp, kind, channel, value = match.groups()
            found[f"{kind}_{channel}_cal_t{int(temp)}"] = measure.number(value, line)
    for temp in PAIR_TEMPS_C:
        for channel in CHANNELS:
            for kind in "iv":
                name = f"{kind}_{channel}_cal_t{temp}"
                if found.get(name, 0) <= 0:
                    raise measure.MeasurementError(f"no positive {name} in the front-end log")
    return found


def bench_values(folder):
    text = (folder / "run.log").read_text()
    values = raw_values(text, LOG_NAMES)
    values.update(pair_values(text))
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


def edge_time(times, values, level, rising, after=0.0):
    """First time after `after` that values pass level in the given direction, linear between
    the points either side."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise measure.MeasurementError(f"no {'rising' if rising else 'falling'} pass of {level:g} V")


def free_ramp(text, vdd, thresholds, name):
    """Times of one free ramp transient for each channel: run's rising edge, the ramp node at
    LOW_SHARE of its threshold and at the threshold, and the inverter's falling output."""
    wave = table(text, FREE_COLUMNS, f"free ramp {name}", temps=(name,))[name]
    time = wave["time"]
    start = edge_time(time, wave["run"], vdd / 2, rising=True)
    found = {}
    for channel in CHANNELS:
        node, threshold = wave[f"xcore.ramp_{channel}"], thresholds[channel]
        found[channel] = {
            "start": start,
            "low": edge_time(time, node, LOW_SHARE * threshold, rising=True, after=start),
            "threshold": edge_time(time, node, threshold, rising=True, after=start),
            "out": edge_time(time, wave[f"xcore.cross_{channel}"], vdd / 2, rising=False, after=start),
        }
    return found


def ramp_point(times, voltages, currents, threshold):
    """Charging current, capacitance and delay of one channel's free ramp.

    The capacitance comes from the node's own crossings, the time between LOW_SHARE of the
    threshold and the threshold over the integral of dV / I between them, so no delay enters it.
    The delay is what is left of run's edge to the inverter's output: the reset switch's release
    and the inverter's own delay."""
    whole = ramp_integral(voltages, currents, threshold)
    part = whole - ramp_integral(voltages, currents, LOW_SHARE * threshold)
    capacitance = (times["threshold"] - times["low"]) / part
    delay = times["out"] - times["start"] - capacitance * whole
    return {"current": threshold / whole, "cap": capacitance, "delay": delay}


def line_fit(xs, ys):
    """Intercept and slope of the least-squares line through the points."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if count < 2 or spread <= 0:
        raise measure.MeasurementError("a line needs two points at different currents")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def ramp_equation(points):
    """The ramp equation of one channel from its free ramps, each with its own charging current i
    and the other channel's i_o: C = cap + couple (1 - i_o / i) and t_d = delay + delay_slope / i.

    The two ramp nodes share a coupling capacitance, which adds to a node's capacitance while it
    rises faster than the other and takes from it while it rises slower."""
    cap, couple = line_fit([1 - point["other"] / point["current"] for point in points],
                           [point["cap"] for point in points])
    delay, delay_slope = line_fit([1 / point["current"] for point in points], [point["delay"] for point in points])
    return {"cap": cap, "couple": couple, "delay": delay, "delay_slope": delay_slope}


def ramp_time(equation, current, other, integral):
    """Run's edge to the inverter's output by the ramp equation, for a charging current's
    integral of dV / I from 0 V to the threshold, beside the other channel's current."""
    capacitance = equation["cap"] + equation["couple"] * (1 - other / current)
    return capacitance * integral + equation["delay"] + equation["delay_slope"] / current


def channel_ramp(block, channel):
    """Voltages and charging currents of one channel from a probe sweep block. The probe source
    takes the mirror's current, so its branch current is the charging current with the sign
    turned."""
    return block[f"xcore.ramp_{channel}"], [-current for current in block[f"vprobe_{channel}#branch"]]


def free_ramps(folder, run):
    """The free ramps of a front-end run: the ramp equation of each channel, fitted at 27 C on
    the plain ramp and the two with scaled currents, and each check temperature's free ramp with
    the equation's prediction beside it."""
    vdd = run["vdd"]
    every = table(joined_sweeps(folder, SWEEP_STEM), SWEEP_COLUMNS, "probe sweep")
    thresholds = {channel: run[f"vth_{channel}_t{CALIBRATION_TEMP_C}"] for channel in CHANNELS}
    sweeps = {"plain": every[CALIBRATION_TEMP_C]}
    for scale in SCALES:
        sweeps[scale] = table(read(folder / f"{SCALED_STEM}_{scale}"), SWEEP_COLUMNS, f"{scale} probe sweep",
                              temps=(scale,))[scale]
    runs = {CALIBRATION_TEMP_C: {"a": "plain", "b": "plain"},
            **{scale: {"a": scale, "b": OTHER_SCALE[scale]} for scale in SCALES}}
    points = {channel: [] for channel in CHANNELS}
    for key, scales in runs.items():
        times = free_ramp(read(folder / f"{FREE_STEM}_{key}"), vdd, thresholds, key)
        found = {channel: ramp_point(times[channel], *channel_ramp(sweeps[scales[channel]], channel),
                                     thresholds[channel])
                 for channel in CHANNELS}
        for channel, other in zip(CHANNELS, reversed(CHANNELS)):
            points[channel].append(dict(found[channel], other=found[other]["current"]))
    equations = {channel: ramp_equation(points[channel]) for channel in CHANNELS}

    checks = {}
    for temp in TEMPS_C:
        levels = {channel: run[f"vth_{channel}_t{temp}"] for channel in CHANNELS}
        times = free_ramp(read(folder / f"{FREE_STEM}_{temp:g}"), vdd, levels, temp)
        integrals = {channel: ramp_integral(*channel_ramp(every[temp], channel), levels[channel])
                     for channel in CHANNELS}
        currents = {channel: levels[channel] / integrals[channel] for channel in CHANNELS}
        for channel, other in zip(CHANNELS, reversed(CHANNELS)):
            checks[(channel, temp)] = (times[channel]["out"] - times[channel]["start"],
                                       ramp_time(equations[channel], currents[channel], currents[other],
                                                 integrals[channel]))
    return equations, points, checks


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise measure.MeasurementError(f"a front-end file is missing: {error}") from error


def whole_ramps(sweep_text, run):
    """Integral of dV / I from 0 V to the threshold, for each channel and temperature of a
    front-end run whose probe sweep spans the whole ramp. The probe source takes the mirror's
    current, so its branch current is the charging current with the sign turned."""
    sweep = table(sweep_text, SWEEP_COLUMNS, "probe sweep")
    found = {}
    for temp in TEMPS_C:
        for channel in CHANNELS:
            threshold = run[f"vth_{channel}_t{temp}"]
            found[(channel, temp)] = ramp_integral(*channel_ramp(sweep[temp], channel), threshold)
    return found


def frontend_values(run, integrals=None, equations=None):
    """Generator, mirror, ramp and threshold values of each channel at each temperature, from a
    front-end run's values as bench_values reads them.

    With integrals (from whole_ramps) and each channel's ramp equation (from free_ramps), the
    mirror ratio is averaged over the ramp, and the capacitance, its current coefficient and the
    delay are those fitted at 27 C, so the model's ramps at every other temperature are
    predictions. Without them, as in the mismatch bench's short sweep, the ratio is taken at the
    threshold, the capacitance as drawn, and there is no delay."""
    flat = {"cap": None, "couple": 0.0, "delay": 0.0, "delay_slope": 0.0}
    values = {}
    for temp in TEMPS_C:
        out = values[temp] = {}
        for channel in CHANNELS:
            tag = f"{channel}_t{temp}"
            current, forced, threshold, leak = (run[f"i_{tag}"], run[f"v_{tag}"], run[f"vth_{tag}"],
                                                run[f"leak_{tag}"])
            if integrals:
                charging = threshold / integrals[(channel, temp)]
                equation = equations[channel]
            else:
                charging = run[f"mirror_{tag}"]
                equation = dict(flat, cap=run[f"cap_{channel}"])
            for name, value in equation.items():
                out[f"{name}_{channel}"] = value
            out[f"gain_{channel}"] = forced / run[f"ref_{tag}"]
            out[f"r_{channel}"] = forced / current
            out[f"vth_{channel}"] = threshold
            out[f"leak_{channel}"] = leak
            out[f"mirror_{channel}"] = (charging + leak) / current
            if temp in PAIR_TEMPS_C:
                pair = f"{channel}_cal_t{temp}"
                out[f"gain_cal_{channel}"] = run[f"v_{pair}"] / run[f"ref_{tag}"]
                out[f"r_pair_{channel}"] = run[f"v_{pair}"] / run[f"i_{pair}"]
    return values
