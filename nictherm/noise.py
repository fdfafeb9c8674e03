"""Noise bench: code noise from one conversion to the next, an estimate from .noise, since ngspice
has no periodic noise analysis."""

import bisect
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, frontend, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"
OSC_DECK = ROOT / "benches" / "noise_osc.sp"
TEMPS_C = (-40, 27, 105)
CHANNELS = frontend.CHANNELS
RESISTORS = ("sil", "high", "ppd")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Flicker noise is integrated from 1 Hz. Noise slower than that wanders over a second of
# readings like the die temperature itself, and the sensor cannot tell the two apart, so it
# is drift rather than conversion-to-conversion scatter. Each decade lower adds the same share
# of flicker noise, so the figure grows slowly with this bound.
FLICKER_LOW_HZ = 1.0

# the ramp's sinc^2 weight is followed exactly up to this many cycles of 1/T and replaced by
# its mean above, on a grid of this many points a decade, about 20 points a lobe at the switch
KERNEL_CYCLES = 20
POINTS_PER_DECADE = 1000

# a kit resistor's noise at 1 MHz against 4kT/R
RESISTOR_NOISE_RANGE = (0.8, 1.25)

_VALUE = re.compile(r"^temp (-?\d+) (\w+) = (\S+)\s*$")
CORE_NAMES = ("vth_a", "vth_b", "i_a", "i_b", "out_a", "out_b")
OSC_NAMES = ("vth_o", "i_o", "latch_o", "r_sil", "r_high", "r_ppd", "out_o", "complete", "half_period", "slope_o")


# spectra and their integrals

def read_spectra(path, columns):
    """A wrdata table of noise densities: frequency first, then the given number of columns,
    every value finite, not negative and the frequencies rising."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasurementError(f"a noise table is missing: {error}") from error
    if not lines or len(lines[0]) != columns + 1 or lines[0][0] != "frequency":
        raise measure.MeasurementError(f"{Path(path).name} has other columns than expected")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise measure.MeasurementError(f"garbled {Path(path).name}: {error}") from error
    if len(rows) < 2 or any(len(row) != columns + 1 for row in rows):
        raise measure.MeasurementError(f"{Path(path).name} is short")
    if not all(math.isfinite(value) and value >= 0 for row in rows for value in row):
        raise measure.MeasurementError(f"{Path(path).name} holds a negative or non-finite value")
    freqs = [row[0] for row in rows]
    if freqs[0] <= 0 or any(high <= low for low, high in zip(freqs, freqs[1:])):
        raise measure.MeasurementError(f"the frequencies of {Path(path).name} do not rise")
    # densities come as V/sqrt(Hz), so each is squared into a power density
    return freqs, [[row[index] ** 2 for row in rows] for index in range(1, columns + 1)]


def density(freqs, psd, freq):
    """Power density at freq, a power law between the points either side."""
    index = min(max(bisect.bisect_right(freqs, freq), 1), len(freqs) - 1)
    low, high = freqs[index - 1], freqs[index]
    left, right = psd[index - 1], psd[index]
    if left <= 0 or right <= 0:
        return left + (right - left) * (freq - low) / (high - low)
    return left * (right / left) ** (math.log(freq / low) / math.log(high / low))


def weighted_integral(freqs, psd, weight, low, high):
    """Integral of psd(f) weight(f) df from low to high on a log grid."""
    if not freqs[0] <= low < high <= freqs[-1]:
        raise measure.MeasurementError(f"the spectrum from {freqs[0]:g} to {freqs[-1]:g} Hz "
                                       f"does not span {low:g} to {high:g} Hz")
    steps = max(2, math.ceil(POINTS_PER_DECADE * math.log10(high / low)))
    total = 0.0
    previous_f = low
    previous = density(freqs, psd, low) * weight(low)
    for step in range(1, steps + 1):
        freq = low * (high / low) ** (step / steps)
        value = density(freqs, psd, freq) * weight(freq)
        total += (previous + value) * (freq - previous_f) / 2
        previous_f, previous = freq, value
    return total


def band_variance(freqs, psd, low=FLICKER_LOW_HZ, high=None):
    """Integral of the density from low to high. Without high it runs to the last point, and
    on above it as 1/f^2, the roll-off of a first-order response."""
    if high is not None:
        return weighted_integral(freqs, psd, lambda freq: 1.0, low, high)
    return weighted_integral(freqs, psd, lambda freq: 1.0, low, freqs[-1]) + psd[-1] * freqs[-1]


def ramp_charge_variance(freqs, psd, duration, low=FLICKER_LOW_HZ):
    """Variance of the charge that a current of this one-sided density delivers over duration:
    the integral of S(f) T^2 sinc^2(fT) df, so white noise gives S T / 2. Above the last point
    the density is held flat."""
    if duration <= 0:
        raise measure.MeasurementError(f"a ramp time of {duration:g} s")
    switch = KERNEL_CYCLES / duration
    if freqs[-1] < switch:
        raise measure.MeasurementError(f"the spectrum ends at {freqs[-1]:g} Hz, below {switch:g} Hz")

    def kernel(freq):
        x = math.pi * freq * duration
        return duration ** 2 * (math.sin(x) / x) ** 2

    def mean_kernel(freq):
        return 1 / (2 * math.pi ** 2 * freq ** 2)

    return (weighted_integral(freqs, psd, kernel, low, switch)
            + weighted_integral(freqs, psd, mean_kernel, switch, freqs[-1])
            + psd[-1] / (2 * math.pi ** 2 * freqs[-1]))


def inverter_variance(freqs, out_psd, in_psd, low=FLICKER_LOW_HZ):
    """Input-referred noise voltage of an inverter over its own bandwidth: its output noise
    integrated, over its gain below the bandwidth squared."""
    if freqs[0] > low or in_psd[0] <= 0:
        raise measure.MeasurementError("the inverter's spectrum has no input-referred density at its start")
    gain_squared = out_psd[0] / in_psd[0]
    if gain_squared <= 1:
        raise measure.MeasurementError(f"an inverter at its threshold with a gain of {math.sqrt(gain_squared):.3g}")
    return band_variance(freqs, out_psd, low) / gain_squared


# the bench's runs

def run_values(text, names, temps=TEMPS_C):
    """The `temp T name = value` lines of a run; every name at every temperature."""
    found = {temp: {} for temp in temps}
    for line in text.splitlines():
        match = _VALUE.match(line.strip())
        if match and int(match.group(1)) in found:
            found[int(match.group(1))][match.group(2)] = measure.number(match.group(3), line)
    for temp in temps:
        missing = [name for name in names if name not in found[temp]]
        if missing:
            raise measure.MeasurementError(f"missing at {temp} C: " + ", ".join(missing))
    return found


def check_core(values, vdd):
    for temp, run in values.items():
        for channel in CHANNELS:
            if not 0.3 * vdd < run[f"vth_{channel}"] < 0.7 * vdd:
                raise measure.MeasurementError(f"threshold {channel} at {temp} C is {run[f'vth_{channel}']:g} V")
            if not 1e-8 < run[f"i_{channel}"] < 1e-5:
                raise measure.MeasurementError(f"ramp current {channel} at {temp} C is {run[f'i_{channel}']:g} A")
            if not 1e-12 < run[f"cap_{channel}"] < 1e-10:
                raise measure.MeasurementError(f"ramp capacitance {channel} at {temp} C is {run[f'cap_{channel}']:g} F")
            if abs(run[f"out_{channel}"] - vdd / 2) > 0.15 * vdd:
                raise measure.MeasurementError(f"inverter {channel} at {temp} C sits at {run[f'out_{channel}']:g} V, "
                                               "off its switching point")


def check_oscillator(values, vdd):
    for temp, run in values.items():
        if not 0.3 * vdd < run["vth_o"] < 0.7 * vdd:
            raise measure.MeasurementError(f"oscillator threshold at {temp} C is {run['vth_o']:g} V")
        if not 1e-7 < run["i_o"] < 1e-4:
            raise measure.MeasurementError(f"oscillator ramp current at {temp} C is {run['i_o']:g} A")
        if run["latch_o"] > 0.1 * vdd:
            raise measure.MeasurementError(f"the oscillator latch holds ramp a in reset at {temp} C")
        if abs(run["out_o"] - vdd / 2) > 0.15 * vdd:
            raise measure.MeasurementError(f"the oscillator comparator at {temp} C sits at {run['out_o']:g} V")
        if run["complete"] != 1:
            raise measure.MeasurementError(f"the oscillator transient at {temp} C stopped early")
        if not 1e-9 < run["half_period"] < 1e-7 or run["slope_o"] <= 0:
            raise measure.MeasurementError(f"oscillator flips out of range at {temp} C")


def resistor_ratios(values, checks):
    """Each kit resistor's noise density against 4kT/R at each temperature."""
    ratios = {}
    for temp, run in values.items():
        _, columns = checks[temp]
        for kind, psd in zip(RESISTORS, columns):
            thermal = 4 * BOLTZMANN * (temp + KELVIN) / run[f"r_{kind}"]
            ratios[(kind, temp)] = psd[0] / thermal
    low, high = RESISTOR_NOISE_RANGE
    for (kind, temp), ratio in ratios.items():
        if not low <= ratio <= high:
            raise measure.MeasurementError(f"r{kind} makes {ratio:.3g} of 4kT/R at {temp} C")
    return ratios


def mirror_devices(netlist_text):
    """The core's ramp mirror of each channel, by its nodes, in the schematic or the extraction."""
    found = {channel: [] for channel in CHANNELS}
    for line in decks.core_subckt(netlist_text).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "sg13_lv_pmos":
            for channel in CHANNELS:
                if fields[1:3] == [f"ramp_{channel}", f"gate_{channel}"]:
                    found[channel].append(fields[0].lower())
    if any(len(names) != 1 for names in found.values()):
        raise measure.MeasurementError(f"the core's ramp mirrors are not one device a channel: {found}")
    return {channel: names[0] for channel, names in found.items()}


def with_mirrors(text, mirrors):
    """The deck's noise tables name each channel's mirror as the netlist does."""
    for channel, name in mirrors.items():
        schematic = f"onoise_n.xcore.xmirror_{channel}."
        if schematic not in text:
            raise measure.MeasurementError(f"the deck lacks the mirror {channel}'s noise column")
        text = text.replace(schematic, f"onoise_n.xcore.{name}.")
    return text


def settle_then_run(name, workdir, text, pdk_root):
    """frontend.settle_then_run, with the noise tables of an earlier run cleared first."""
    main = workdir / name
    if main.is_dir():
        for old in main.iterdir():
            if old.is_file() and old.name.startswith(("current_", "inverter_", "check_")):
                old.unlink()
    return frontend.settle_then_run(name, workdir, text, pdk_root)


# time noise

def channel_terms(folder, run, temp, channel):
    """Variance in s^2 of one channel's threshold crossing, term by term, and its ramp time."""
    current, capacitance, threshold = run[f"i_{channel}"], run[f"cap_{channel}"], run[f"vth_{channel}"]
    duration = capacitance * threshold / current
    slope = current / capacitance
    freqs, (total, mirror, resistor) = read_spectra(folder / f"current_{channel}_{temp}", 3)
    rest = [whole - own - sense for whole, own, sense in zip(total, mirror, resistor)]
    if any(part < -1e-3 * whole for part, whole in zip(rest, total)):
        raise measure.MeasurementError(f"the mirror and resistor of channel {channel} make more noise than "
                                       f"the whole ramp at {temp} C")
    rest = [max(0.0, part) for part in rest]
    terms = {name: ramp_charge_variance(freqs, psd, duration) / current ** 2
             for name, psd in (("mirror", mirror), ("resistor", resistor), ("generator", rest))}
    freqs, (out_psd, in_psd) = read_spectra(folder / f"inverter_{channel}_{temp}", 2)
    terms["inverter"] = inverter_variance(freqs, out_psd, in_psd) / slope ** 2
    # reset noise, kT/C left on the ramp as its switch opens, is not from .noise
    terms["reset"] = BOLTZMANN * (temp + KELVIN) / capacitance / slope ** 2
    return terms, duration


def oscillator_terms(folder, run, temp, count):
    """Variance in s^2 of one flip, term by term, and of the part that every flip of a count
    shares: noise below 1/(N T_flip), which no flip-to-flip averaging removes."""
    current, flip, slope = run["i_o"], run["half_period"], run["slope_o"]
    capacitance = current / slope
    pulse = max(count, 1) * flip
    freqs, (total,) = read_spectra(folder / f"current_o_{temp}", 1)
    terms = {"current": ramp_charge_variance(freqs, total, flip) / current ** 2}
    slow = band_variance(freqs, total, high=1 / pulse) * flip ** 2 / current ** 2
    freqs, (out_psd, in_psd) = read_spectra(folder / f"inverter_o_{temp}", 2)
    terms["inverter"] = inverter_variance(freqs, out_psd, in_psd) / slope ** 2
    slow += band_variance(freqs, in_psd, high=1 / pulse) / slope ** 2
    terms["reset"] = BOLTZMANN * (temp + KELVIN) / capacitance / slope ** 2
    return terms, slow


def count_variance_lsb(flip_variance, slow_variance, count, flip):
    """Count jitter in LSB^2 over N flips: each flip's own error adds as sqrt(N), since every
    ramp starts from its reset, and the shared slow part adds as N."""
    count = max(count, 1)
    return (count * flip_variance + count ** 2 * slow_variance) / flip ** 2


def code_noise_lsb(channel_variances, count_variance, flip):
    """Code noise in LSB rms: the channels' crossings, independent, over a flip, with the count's jitter."""
    return math.sqrt(sum(channel_variances) / flip ** 2 + count_variance)


def worst(values):
    """The largest value and its key."""
    if not values:
        raise measure.MeasurementError("no code noise to judge")
    key = max(values, key=lambda item: values[item])
    return values[key], key


def evaluate(core_folder, core, osc_folder, osc, checks):
    out, noise = {}, {}
    for temp in TEMPS_C:
        tag = measure.label(temp)
        channels, ramps = {}, {}
        for channel in CHANNELS:
            channels[channel], ramps[channel] = channel_terms(core_folder, core[temp], temp, channel)
        flip = osc[temp]["half_period"]
        count = abs(ramps["a"] - ramps["b"]) / flip
        flips, slow = oscillator_terms(osc_folder, osc[temp], temp, count)
        count_lsb2 = count_variance_lsb(sum(flips.values()), slow, count, flip)
        totals = [sum(terms.values()) for terms in channels.values()]
        noise[temp] = code_noise_lsb(totals, count_lsb2, flip)

        for channel in CHANNELS:
            out[f"ramp_{channel}_{tag}_us"] = 1e6 * ramps[channel]
            for name, variance in channels[channel].items():
                out[f"noise_{name}_{channel}_{tag}_ns"] = 1e9 * math.sqrt(variance)
            out[f"noise_channel_{channel}_{tag}_ns"] = 1e9 * math.sqrt(sum(channels[channel].values()))
        out[f"half_period_{tag}_ns"] = 1e9 * flip
        out[f"count_{tag}"] = count
        for name, variance in flips.items():
            out[f"jitter_flip_{name}_{tag}_ps"] = 1e12 * math.sqrt(variance)
        out[f"jitter_flip_{tag}_ps"] = 1e12 * math.sqrt(sum(flips.values()))
        out[f"jitter_shared_{tag}_ps"] = 1e12 * math.sqrt(slow)
        out[f"noise_pulse_{tag}_lsb"] = math.sqrt(sum(totals)) / flip
        out[f"noise_count_{tag}_lsb"] = math.sqrt(count_lsb2)
        out[f"code_noise_{tag}_lsb"] = noise[temp]

    value, temp = worst(noise)
    out["code_noise_lsb"] = value
    out["code_noise_worst_temp_c"] = temp
    ratios = resistor_ratios(osc, checks)
    for kind in RESISTORS:
        out[f"resistor_noise_r{kind}"] = max((ratios[(kind, temp)] for temp in TEMPS_C), key=lambda r: abs(r - 1))
    for channel in CHANNELS:
        if min(out[f"noise_resistor_{channel}_{measure.label(temp)}_ns"] for temp in TEMPS_C) <= 0:
            raise measure.MeasurementError(f"res_{channel} puts no noise on its ramp")
    out["flicker_low_hz"] = FLICKER_LOW_HZ
    return out


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        netlist_text = Path(netlist).read_text()
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"noise: signoff's environment is incomplete: {error}")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    try:
        core_text = with_mirrors(frontend.with_capacitors(
            frontend.deck_text(DECK, "nictherm noise: core", header, netlist, pdk_root),
            frontend.ramp_capacitors(netlist_text)), mirror_devices(netlist_text))
        osc_text = frontend.deck_text(OSC_DECK, "nictherm noise: oscillator", header, netlist, pdk_root)
        jobs = {"core": core_text, "osc": osc_text}
        with ThreadPoolExecutor(max(1, int(os.environ.get("OMP_NUM_THREADS", "1")))) as pool:
            done = dict(zip(jobs, pool.map(lambda item: settle_then_run(item[0], workdir, item[1], pdk_root),
                                           jobs.items())))
        (core_folder, _), (osc_folder, _) = done["core"], done["osc"]
        core_log = (core_folder / "run.log").read_text()
        osc_log = (osc_folder / "run.log").read_text()
        vdd = frontend.raw_values(core_log, ["vdd"])["vdd"]
        if abs(vdd - corner_vdd) > 1e-6:
            raise measure.MeasurementError(f"the deck ran at {vdd:g} V, not the corner's {corner_vdd:g} V")
        core = run_values(core_log, CORE_NAMES)
        osc = run_values(osc_log, OSC_NAMES)
        capacitors = frontend.raw_values(core_log, ["cap_a", "cap_b"])
        for run in core.values():
            run.update(capacitors)
        check_core(core, vdd)
        check_oscillator(osc, vdd)
        checks = {temp: read_spectra(osc_folder / f"check_{temp}", 3) for temp in TEMPS_C}
        values = evaluate(core_folder, core, osc_folder, osc, checks)
    except measure.MeasurementError as error:
        sys.exit(f"noise: {error}")
    values["cpu_s"] = sum(seconds for _, seconds in done.values())
    print(f"estimate from .noise, with flicker noise from {FLICKER_LOW_HZ:g} Hz and reset noise as kT/C")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
