"""Records too long for CI, on the model: the transfer curve in 1 C steps at each corner from the
model bench's values, and the calibration over many mismatch samples."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from . import measure, model

CORNERS = ("tt", "slow", "fast")
CURVE_TEMPS_C = tuple(range(-40, 106))
BENCH_TEMPS_C = model.TEMPS_C
_FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise measure.MeasurementError(f"garbled line in {path}: {line}")
        values[fields[0]] = measure.number(fields[1], line)
    if not values:
        raise measure.MeasurementError(f"{path} is empty")
    return values


def through_points(points, temp):
    """Value at temp on the polynomial through the (temperature, value) points."""
    total = 0.0
    for i, (temp_i, value_i) in enumerate(points):
        weight = 1.0
        for j, (temp_j, _) in enumerate(points):
            if j != i:
                weight *= (temp - temp_j) / (temp_i - temp_j)
        total += weight * value_i
    return total


def interpolated(tables, temp):
    """Every value at temp, on the cubic through the bench temperatures."""
    names = set(tables[BENCH_TEMPS_C[0]])
    if any(set(table) != names for table in tables.values()):
        raise measure.MeasurementError("the bench temperatures hold different values")
    return {name: through_points([(bench, tables[bench][name]) for bench in BENCH_TEMPS_C], temp) for name in names}


def transfer_curve(binary, folder, work):
    """Codes from -40 to 105 C in 1 C steps from the model's own 27 C calibration."""
    tables = {temp: read_parameters(folder / f"params_{label(temp)}.txt") for temp in BENCH_TEMPS_C}
    files = {}
    for temp in CURVE_TEMPS_C:
        files[temp] = work / f"params_{temp}.txt"
        model.write_parameters(files[temp], interpolated(tables, temp))
    calibration, converted = model.calibrate_then_convert(binary, folder / "params_27.txt", files)
    codes = {temp: int(found["code"]) for temp, found in converted.items()}
    counts = {temp: found["pulse_ns"] / found["half_period_ns"] for temp, found in converted.items()}
    return int(calibration["trim"]), codes, counts


def fit_errors_c(codes):
    """Error of every temperature after the two-point fit at -40 and 105 C."""
    low, high = (codes[temp] for temp in measure.FIT_TEMPS_C)
    if high == low:
        raise measure.MeasurementError("equal codes at the fit temperatures")
    slope = (measure.FIT_TEMPS_C[1] - measure.FIT_TEMPS_C[0]) / (high - low)
    intercept = measure.FIT_TEMPS_C[0] - slope * low
    return {temp: slope * code + intercept - temp for temp, code in codes.items()}, slope


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def sample_figures(folder):
    """Figures that the mismatch bench printed for one sample."""
    found = {}
    for line in (folder / "command.log").read_text().splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = measure.number(match.group(2), line)
    needed = ("offset_before_units", "offset_before_c", "model_trim_sample", "residual_27_c", "residual_c")
    missing = [name for name in needed if name not in found]
    if missing:
        raise measure.MeasurementError(f"{folder.name} lacks " + ", ".join(missing))
    return found


def curve_record(runs, binary, rst, png, corners=CORNERS, section="transfer curve"):
    lines, curves = [], {}
    with tempfile.TemporaryDirectory() as scratch:
        for corner in corners:
            folder = runs / corner
            work = Path(scratch) / corner
            work.mkdir()
            trim, codes, counts = transfer_curve(binary, folder, work)
            errors, slope = fit_errors_c(codes)
            bows, _ = fit_errors_c(counts)
            curves[corner] = (codes, errors, bows)
            worst = max(errors, key=lambda temp: abs(errors[temp]))
            bow = max(bows.values(), key=abs)
            steps = [codes[temp + 1] - codes[temp] for temp in CURVE_TEMPS_C[:-1]]
            lines.append((corner, trim, codes[-40], codes[27], codes[105], slope, errors[worst], worst, bow,
                          min(steps), max(steps)))
    rows = ["=======  ====  =======  ======  =======  ========  ===========  ========  ========  ==========",
            "Corner   Trim  -40 °C   27 °C   105 °C   °C/LSB    Worst error  at °C     Bow °C    Code steps",
            "=======  ====  =======  ======  =======  ========  ===========  ========  ========  =========="]
    for corner, trim, cold, middle, hot, slope, error, worst, bow, low, high in lines:
        rows.append(f"{corner:<7}  {trim:<4}  {cold:<7}  {middle:<6}  {hot:<7}  {slope:<8.4f}  "
                    f"{error:<+11.3f}  {worst:<8}  {bow:<+8.3f}  {low} to {high}")
    rows.append(rows[0])
    write_section(rst, section, rows)
    if png:
        plot_curves(curves, png)
    return lines


def mismatch_record(runs, rst, png):
    samples = sorted(runs.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise measure.MeasurementError(f"no sample folders in {runs}")
    figures = [sample_figures(folder) for folder in samples]
    before = [figure["offset_before_units"] for figure in figures]
    after = [figure["residual_27_c"] for figure in figures]
    residual = [figure["residual_c"] for figure in figures]
    over = sum(1 for value in residual if value > 0.5)
    rows = ["==========================================  ==========",
            "Figure                                      Value",
            "==========================================  ==========",
            f"samples                                     {len(figures)}",
            f"offset before trim, widest (units)          {max(before, key=abs):+.2f}",
            f"offset before trim, sigma (units)           {stdev(before):.2f}",
            f"offset after trim at 27 °C, widest (°C)     {max(after, key=abs):+.3f}",
            f"residual over the range, worst (°C)         {max(residual):.3f}",
            f"residual, mean (°C)                         {sum(residual) / len(residual):.3f}",
            f"samples over 0.5 °C                         {over}",
            "==========================================  =========="]
    write_section(rst, "mismatch samples", rows)
    if png:
        plot_mismatch(before, residual, png)
    return len(figures), over


def stdev(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / max(1, len(values) - 1))


def write_section(rst, name, rows):
    """Replaces the lines between '.. NAME' and the next '.. end' marker in rst."""
    text = rst.read_text()
    start, end = f".. {name}\n", ".. end\n"
    if start not in text or end not in text.split(start, 1)[1]:
        raise measure.MeasurementError(f"{rst} lacks the markers of {name}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    rst.write_text(head + start + "\n" + "\n".join(rows) + "\n\n" + end + tail)


def plot_curves(curves, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, (codes, errors, bows) in curves.items():
        temps = sorted(codes)
        line, = upper.plot(temps, [codes[temp] for temp in temps], label=corner)
        lower.plot(temps, [errors[temp] for temp in temps], color=line.get_color(), linewidth=0.5, alpha=0.5)
        lower.plot(temps, [bows[temp] for temp in temps], color=line.get_color(), linewidth=2)
    upper.set_ylabel("output code (LSB)")
    lower.set_ylabel("error after fit (°C)")
    lower.set_title("codes (thin) and count before rounding (thick)", fontsize=9)
    lower.set_xlabel("temperature (°C)")
    upper.legend()
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def plot_mismatch(before, residual, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3))
    left.hist(before, bins=20)
    left.set_xlabel("offset before trim (units)")
    right.hist(residual, bins=20)
    right.axvline(0.5, color="red")
    right.set_xlabel("residual after trim (°C)")
    left.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def search_record(binary, params, png):
    steps = model.run_model(binary, params)["conversions"]
    if png:
        plot_search(steps, png)
    return steps


def plot_search(steps, png):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = ["before", "bit 5", "bit 4", "bit 3", "bit 2", "bit 1", "bit 0", "after", "convert"]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.step(range(len(steps)), [step[0] for step in steps], where="mid")
    upper.set_ylabel("fine code")
    lower.bar(range(len(steps)), [step[3] for step in steps],
              color=["tab:blue" if step[1] else "tab:gray" for step in steps])
    lower.axhline(0, color="black", linewidth=0.5)
    lower.set_ylabel("pulse, B early > 0 (ns)")
    lower.set_xticks(range(len(steps)), names, rotation=30)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("curve", "mismatch", "search"))
    parser.add_argument("runs", type=Path, help="the bench's spec folder from signoff sim")
    parser.add_argument("--rst", type=Path)
    parser.add_argument("--png", type=Path)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--section", nargs="+", default=None)
    arguments = parser.parse_args()
    try:
        if arguments.record != "search" and arguments.rst is None:
            raise measure.MeasurementError("--rst names the record to write")
        if arguments.record == "search":
            for step in search_record(model.BINARY, arguments.runs / "tt" / "params_27.txt", arguments.png):
                print(" ".join(str(value) for value in step))
        elif arguments.record == "curve":
            if not model.BINARY.is_file():
                raise measure.MeasurementError(f"{model.BINARY} is missing; make model builds it")
            section = " ".join(arguments.section) if arguments.section else "transfer curve"
            for line in curve_record(arguments.runs, model.BINARY, arguments.rst, arguments.png,
                                     tuple(arguments.corners), section):
                print(" ".join(str(value) for value in line))
        else:
            count, over = mismatch_record(arguments.runs, arguments.rst, arguments.png)
            print(f"samples = {count}")
            print(f"over = {over}")
    except (measure.MeasurementError, OSError) as error:
        sys.exit(f"records: {error}")


if __name__ == "__main__":
    main()
