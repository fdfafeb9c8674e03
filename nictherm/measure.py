"""Measurements on Nictherm's output codes and simulator logs."""

import math
import re

CHECK_TEMPS_C = (-40.0, 0.0, 27.0, 70.0, 105.0)
FIT_TEMPS_C = (-40.0, 105.0)

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


def number(text, line):
    """A finite number read from one log line; anything else is refused with the line."""
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"garbled value in line: {line.strip()}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"non-finite value in line: {line.strip()}")
    return value


def read_figures(text, names):
    """Values of `name = number` lines of a log; the last one wins."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), line)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing in simulator output: " + ", ".join(missing))
    return found


def decode_bits(levels, vdd, signed=True):
    """Integer from node voltages, LSB first; a level between 30% and 70% of vdd is refused."""
    if not levels:
        raise MeasurementError("no bits to decode")
    value = 0
    for index, level in enumerate(levels):
        if level is None or not math.isfinite(level):
            raise MeasurementError(f"bit {index} has no level")
        if level > 0.7 * vdd:
            value |= 1 << index
        elif level >= 0.3 * vdd:
            raise MeasurementError(f"bit {index} at {level:.3f} V is neither low nor high")
    if signed and value >= 1 << (len(levels) - 1):
        value -= 1 << len(levels)
    return value


def two_point_fit(codes):
    """Slope (C/LSB) and intercept of the line through the codes at -40 and 105 C."""
    low, high = (codes[temp] for temp in FIT_TEMPS_C)
    if high == low:
        raise MeasurementError("equal codes at the fit temperatures")
    slope = (FIT_TEMPS_C[1] - FIT_TEMPS_C[0]) / (high - low)
    return slope, FIT_TEMPS_C[0] - slope * low


def errors_c(codes):
    """Error of each check temperature after the two-point fit, in C."""
    slope, intercept = two_point_fit(codes)
    return {temp: slope * codes[temp] + intercept - temp for temp in CHECK_TEMPS_C}


def error_max_c(codes):
    return max(abs(error) for error in errors_c(codes).values())


def resolution_c_per_lsb(codes):
    """Worst temperature step of one LSB between adjacent check temperatures."""
    worst = 0.0
    for cold, hot in zip(CHECK_TEMPS_C, CHECK_TEMPS_C[1:]):
        step = codes[hot] - codes[cold]
        if step <= 0:
            raise MeasurementError(f"code does not rise from {cold:g} to {hot:g} C")
        worst = max(worst, (hot - cold) / step)
    return worst


def code_shift_c(low_supply, high_supply, slope_c_per_lsb):
    """Worst code change from the low to the high supply, in C through the fit's slope."""
    if set(low_supply) != set(high_supply) or not low_supply:
        raise MeasurementError("supply codes are not at the same temperatures")
    return max(abs(high_supply[temp] - low_supply[temp]) * abs(slope_c_per_lsb) for temp in low_supply)


def label(temp):
    """A temperature as it stands in a figure's name: m40 for -40 C."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"
