"""Mismatch bench: channel offset of one sample before and after the 27 C trim, term by term."""

import math
import os
import sys
from pathlib import Path

from . import frontend, measure, model

TEMPS_C = frontend.TEMPS_C
CALIBRATION_TEMP_C = frontend.CALIBRATION_TEMP_C
FIT_TEMPS_C = (-40, 105)
TRIM_CODES = 64
TRIM_START = 32
CHANNELS = frontend.CHANNELS
TERMS = ("ladder", "amplifiers", "resistors", "mirrors", "leakage", "capacitors", "inverters")


# channel errors, each the log of a ramp time factor against the nominal run

def ladder_error(sample, nominal, channel):
    key = f"ladder_ref_{channel}"
    return math.log(nominal[key] / sample[key])


def amplifier_error(sample, nominal, channel, temp):
    forced, tap = f"v_{channel}_t{temp}", f"ref_{channel}_t{temp}"
    return math.log((nominal[forced] / nominal[tap]) / (sample[forced] / sample[tap]))


def amplifier_calibration_error(sample, nominal, channel):
    forced, tap = f"v_{channel}_cal_t{CALIBRATION_TEMP_C}", f"ref_{channel}_t{CALIBRATION_TEMP_C}"
    return math.log((nominal[forced] / nominal[tap]) / (sample[forced] / sample[tap]))


def pair_error(sample, nominal, channel):
    forced, current = f"v_{channel}_cal_t{CALIBRATION_TEMP_C}", f"i_{channel}_cal_t{CALIBRATION_TEMP_C}"
    return math.log((sample[forced] / sample[current]) / (nominal[forced] / nominal[current]))


def resistor_error(sample, nominal, channel, temp):
    """The sensing resistor's own spread, which the pair calibration never sees."""
    def resistance(run):
        tag = f"{channel}_t{temp}"
        return run[f"v_{tag}"] / run[f"i_{tag}"]
    return math.log(resistance(sample) / resistance(nominal))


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
        "resistors": resistor_error(sample, nominal, channel, temp),
        "mirrors": mirror_error(sample, nominal, channel, temp),
        "leakage": leakage_error(sample, nominal, channel, temp),
        "capacitors": capacitor_error(sample, nominal, channel),
        "inverters": inverter_error(sample, nominal, channel, temp),
    }


def calibration_terms(sample, nominal, channel):
    """On the pair half the mirror, ramp and inverter are those of the 27 C run, and the pair
    stands in for the sensing resistor."""
    terms = term_errors(sample, nominal, channel, CALIBRATION_TEMP_C)
    terms["amplifiers"] = amplifier_calibration_error(sample, nominal, channel)
    terms["resistors"] = 0.0
    terms["pair"] = pair_error(sample, nominal, channel)
    return terms


def ramp_time(run, channel, temp):
    tag = f"{channel}_t{temp}"
    return run[f"cap_{channel}"] * run[f"vth_{tag}"] / run[f"mirror_{tag}"]


def pulse_weights_c(ramps_a, ramps_b):
    """Degrees per unit of log error between the channels at each temperature of the nominal
    ramp times given.

    The sensor counts the pulse t_A - t_B, and the trim moves channel B, so a ratio error at a
    temperature moves the pulse by B's ramp time there, which the pulse's own slope turns into
    degrees."""
    low, high = FIT_TEMPS_C
    slope = ((ramps_a[high] - ramps_b[high]) - (ramps_a[low] - ramps_b[low])) / (high - low)
    if slope <= 0:
        raise measure.MeasurementError("the nominal ramp times do not part with temperature")
    return {temp: ramps_b[temp] / slope for temp in ramps_b}


def weights_c(nominal):
    return pulse_weights_c({temp: ramp_time(nominal, "a", temp) for temp in TEMPS_C},
                           {temp: ramp_time(nominal, "b", temp) for temp in TEMPS_C})


def worst_c(residuals):
    """The residual of largest magnitude, with its sign, and its temperature."""
    if not residuals:
        raise measure.MeasurementError("no residual to judge")
    temp = max(residuals, key=lambda key: abs(residuals[key]))
    return residuals[temp], temp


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
        tag = measure.label(temp)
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
    out["terms_residual_c"] = abs(worst_c(residuals)[0])
    return out


# the model's calibration and conversions on the sample and on the nominal circuit

# The oscillator carries no channel mismatch, and the residual is read from the pulse, whose
# counts these values only scale, so the model bench's typical-corner values stand in for an
# oscillator run in every sample.
OSCILLATOR = {"half_period": 16.4e-9, "first_share": 0.53, "reset_delay": 3.56e-9}

def ladder_table(run):
    """vh, vl and vlb of every code, linear between the codes 0, 32 and 63 that the ladder deck
    measures."""
    top = run["ladder_vh"]
    anchors = {0: run["ladder_code0"], 32: top - run["ladder_ref_b"], 63: run["ladder_code63"]}
    codes = sorted(anchors)
    vlb = {code: frontend.interpolate(codes, [anchors[anchor] for anchor in codes], code)
           for code in range(TRIM_CODES)}
    return {"vh": top, "vl": top - run["ladder_ref_a"], "vlb": vlb}


def trim_remainder(calibration, ramp_b_ns, values, calibration_temp=CALIBRATION_TEMP_C):
    """Log ratio that the search leaves on the pair, against the pair's designed half-unit skew:
    the part of the trim's rounding that a continuous trim would not leave. The last conversion on
    the pair is the offset after the search, and its pulse is t_A - t_B."""
    after = [pulse for _, on_pair, _, pulse in calibration["conversions"] if on_pair][-1]
    pair = values[calibration_temp]
    return after / ramp_b_ns - math.log(pair["r_pair_a"] / pair["r_pair_b"])


def model_ramps(binary, folder, values, taps, osc, calibration_temp=CALIBRATION_TEMP_C):
    """Trim code that the model's calibration at calibration_temp finds, the ramp times of both
    channels at each temperature from it, in ns, and the rounding that the trim left."""
    folder.mkdir(parents=True, exist_ok=True)
    blocks = {"front_end": values, "taps": taps, "osc": osc}
    files = model.parameter_files(folder, blocks, calibration_temp)
    calibration, converted = model.calibrate_then_convert(binary, files[calibration_temp], files)
    ramps = {}
    for temp, found in converted.items():
        if found["ramp_a_ns"] <= 0 or found["ramp_b_ns"] <= 0:
            raise measure.MeasurementError(f"a model ramp time is not positive at {temp} C")
        ramps[temp] = (found["ramp_a_ns"], found["ramp_b_ns"])
    remainder = trim_remainder(calibration, ramps[calibration_temp][1], values, calibration_temp)
    return int(calibration["trim"]), ramps, remainder


def model_residuals_c(sample_ramps, nominal_ramps, nominal_remainder):
    """Sample against nominal after each one's own trim, in C at each temperature.

    Each side's ratio is the log of ramp time A over B, so an error common to both channels,
    which the two-point fit takes out and no channel mismatch makes, does not enter. The
    nominal's own trim rounds too, and that rounding is taken off its curve, so the sample is
    judged against the nominal circuit with a continuous trim. The weights are those of the
    per-term figures, on the nominal model's ramp times."""
    def ratios(ramps):
        return {temp: math.log(ramp_a / ramp_b) for temp, (ramp_a, ramp_b) in ramps.items()}
    sample, nominal = ratios(sample_ramps), ratios(nominal_ramps)
    if set(sample) != set(nominal):
        raise measure.MeasurementError("the sample and the nominal are not at the same temperatures")
    weights = pulse_weights_c({temp: ramps[0] for temp, ramps in nominal_ramps.items()},
                              {temp: ramps[1] for temp, ramps in nominal_ramps.items()})
    return {temp: weights[temp] * (sample[temp] - nominal[temp] + nominal_remainder) for temp in sample}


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
        if not model.BINARY.is_file():
            raise measure.MeasurementError(f"{model.BINARY} is missing; make model builds it")
        capacitors = frontend.ramp_capacitors(netlist_text)

        # the nominal sits at the mean of the kit's draws: plain MOS and capacitor sections, and
        # the resistor mismatch section with every resistor held at mm_ok=0
        nominal_netlist = workdir / "nominal_cells.spice"
        nominal_text = frontend.nominal_netlist(netlist_text)
        nominal_netlist.write_text(nominal_text)
        kinds = {"sample": (header, netlist, netlist_text),
                 "nominal": (frontend.nominal_header(header), str(nominal_netlist), nominal_text)}
        for kind, (kind_header, kind_netlist, kind_text) in kinds.items():
            title = f"nictherm mismatch {kind}, seed {seed}"
            text = frontend.with_mirror_gates(frontend.with_capacitors(
                frontend.deck_text(frontend.DECK, title, kind_header, kind_netlist, pdk_root), capacitors),
                kind_text)
            folder, seconds = frontend.settle_then_run(kind, workdir, text, pdk_root)
            runs[kind] = frontend.bench_values(folder)
            cpu_s += seconds
            folder, seconds = frontend.simulate(
                f"{kind}_ladder", workdir,
                frontend.deck_text(frontend.LADDER_DECK, title, kind_header, kind_netlist, pdk_root), pdk_root)
            runs[kind].update(frontend.raw_values((folder / "run.log").read_text(), frontend.LADDER_NAMES))
            cpu_s += seconds
        values = evaluate(runs["sample"], runs["nominal"])

        # the model fed by both runs, each with its own sensing resistors, calibrated at 27 C as
        # every figure is, and at both ends of the range for a power-up calibration there
        osc = {temp: dict(OSCILLATOR) for temp in TEMPS_C}
        for calibration_temp in (CALIBRATION_TEMP_C, *FIT_TEMPS_C):
            ramps, remainders = {}, {}
            suffix = "" if calibration_temp == CALIBRATION_TEMP_C else f"_cal_{measure.label(calibration_temp)}"
            for kind in ("nominal", "sample"):
                taps = {temp: ladder_table(runs[kind]) for temp in TEMPS_C}
                trim, ramps[kind], remainders[kind] = model_ramps(
                    model.BINARY, workdir / f"{kind}_model{suffix}", frontend.frontend_values(runs[kind]), taps, osc,
                    calibration_temp)
                values[f"model_trim_{kind}{suffix}"] = trim
                values[f"model_remainder_{kind}{suffix}_pct"] = 100 * remainders[kind]
            residuals = model_residuals_c(ramps["sample"], ramps["nominal"], remainders["nominal"])
            for temp, residual in residuals.items():
                values[f"residual{suffix}_{measure.label(temp)}_c"] = residual
            worst, worst_temp = worst_c(residuals)
            values[f"residual{suffix}_c"] = abs(worst)
            values[f"residual{suffix}_worst_temp_c"] = worst_temp
        for channel in CHANNELS:
            shift = resistor_error(runs["sample"], runs["nominal"], channel, CALIBRATION_TEMP_C)
            values[f"r_{channel}_shift_pct"] = 100 * math.expm1(shift)
    except measure.MeasurementError as error:
        sys.exit(f"mismatch: {error}")
    values["cpu_s"] = cpu_s
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
