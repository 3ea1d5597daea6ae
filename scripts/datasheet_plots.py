"""easbridge datasheet plots"""

import argparse
import csv
import json
import pathlib
import sys

import numpy as np
from matplotlib.figure import Figure

import measure
from conversion import read_conversion_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_RUN = "build/signoff/easbridge"
# the conversion bench runs the transistor conversion in a folder of its own
CONVERSION_RUN = "spec/conversion/tt_ratio_mvv_5_span_mvv_10/transistor"
# written by the noise bench
NOISE_RUN = "spec/noise/tt/noise_conversions.csv"
FIGURES = ROOT / "doc" / "figures"
# 800 x 500 px
FIGURE_SIZE = (8.0, 5.0)
DPI = 100
TRANSFER_COLUMNS = ["span_mvv", "cycles", "ratio_mvv", "code"]
TRANSFER_COLUMNS_SUMMARISED = ["span_mvv", "ratio_mvv", "code"]
# written by the inl bench through make model-dense
DEFAULT_TRANSFER = "build/model_sweeps/dense.csv"
NOISE_COLUMNS = ["seed", "code", "cycles", "span_mvv", "vex_v"]


class PlotError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def shown(path):
    """A path as the project names it: from the root where it lies inside, else as given."""
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def read_conversion(run_folder):
    """y1, y2 and the phases of the typical +5 mV/V narrow conversion of a run folder."""
    path = pathlib.Path(run_folder) / CONVERSION_RUN / "conversion.txt"
    if not path.exists():
        raise PlotError(f"{path} is missing")
    try:
        table = read_conversion_table(path)
    except measure.MeasurementError as error:
        raise PlotError(str(error)) from error
    # forced time points can repeat a time, never go back
    if np.any(np.diff(table["time"]) < 0):
        raise PlotError(f"{path}: time goes back")
    return table, path


def read_csv(path, columns):
    """Rows of a CSV file as float arrays by column; every column needed, every value a number."""
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no rows")
    data = {}
    for name in columns:
        try:
            data[name] = np.array([float(row[name]) for row in rows])
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}: column {name} holds a value that is not a number") from error
        if not np.all(np.isfinite(data[name])):
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
    return data


def single(data, name, path):
    """The one value that a column holds in every row."""
    values = set(data[name].tolist())
    if len(values) != 1:
        raise PlotError(f"{path}: column {name} holds {len(values)} different values, expected one")
    return values.pop()


def sweep_summary(path):
    """The summary that the inl bench's long sweeps write beside their CSV, or None."""
    summary = pathlib.Path(path).with_suffix(".json")
    if not summary.exists():
        return None
    try:
        values = json.loads(summary.read_text())
        return {"cycles": int(values["cycles"]), "corner": str(values["corner"]), "revision": str(values["revision"])}
    except (ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{summary}: unreadable summary: {error}") from error


def read_transfer(path):
    """Model codes against input ratio by span, each sorted by ratio, the conversion length and the conditions.

    The conversion length comes from a cycles column, or else from the summary beside the file.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        has_cycles = "cycles" in handle.readline().strip().split(",")
    summary = None if has_cycles else sweep_summary(path)
    data = read_csv(path, TRANSFER_COLUMNS_SUMMARISED if summary else TRANSFER_COLUMNS)
    cycles = summary["cycles"] if summary else int(single(data, "cycles", path))
    conditions = f"{summary['corner']}, revision {summary['revision']}" if summary else ""
    spans = {}
    for span in sorted(set(data["span_mvv"].tolist())):
        if span not in measure.FULL_SCALE_MVV:
            raise PlotError(f"{path}: {span:g} mV/V is not a span of the converter")
        chosen = data["span_mvv"] == span
        order = np.argsort(data["ratio_mvv"][chosen])
        ratios, codes = data["ratio_mvv"][chosen][order], data["code"][chosen][order]
        if len(ratios) < 3 or len(set(ratios.tolist())) != len(ratios):
            raise PlotError(f"{path}: span {span:g} needs three or more distinct ratios")
        spans[int(span)] = (ratios, codes)
    return cycles, spans, conditions


def endpoint_inl(ratios, codes, cycles, span_mvv):
    """Deviation of the converted ratio from the line through its end points, in % of the span covered."""
    ratios = np.asarray(ratios, dtype=float)
    converted = measure.code_to_ratio(codes, cycles, measure.FULL_SCALE_MVV[span_mvv])
    slope = (converted[-1] - converted[0]) / (ratios[-1] - ratios[0])
    line = converted[0] + slope * (ratios - ratios[0])
    return 100.0 * (converted - line) / (ratios[-1] - ratios[0])


def read_noise(path):
    """Input-referred deviation of each noise conversion from their mean and one code's step, in uV, and the length."""
    data = read_csv(path, NOISE_COLUMNS)
    if len(data["code"]) < 2:
        raise PlotError(f"{path}: one conversion gives no spread")
    if len(set(data["seed"].tolist())) != len(data["seed"]):
        raise PlotError(f"{path}: a seed appears twice")
    cycles = int(single(data, "cycles", path))
    span = single(data, "span_mvv", path)
    vex = single(data, "vex_v", path)
    if span not in measure.FULL_SCALE_MVV or not vex > 0.0:
        raise PlotError(f"{path}: span {span:g} mV/V or excitation {vex:g} V is not the converter's")
    ratios = measure.code_to_ratio(data["code"], cycles, measure.FULL_SCALE_MVV[span])
    # mV/V times V is mV
    microvolts = 1000.0 * vex * (ratios - ratios.mean())
    code_step = 1000.0 * vex * measure.FULL_SCALE_MVV[span] / (cycles * (cycles + 1) / 4.0)
    return microvolts, code_step, cycles


def footer(figure, source):
    figure.text(0.01, 0.01, f"Generated by scripts/datasheet_plots.py from {source}", fontsize=7, color="0.35")


def save(figure, name, output, source):
    output.mkdir(parents=True, exist_ok=True)
    path = output / name
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by scripts/datasheet_plots.py from {source}"})
    log(f"wrote {shown(path)}")
    return path


def named(path, folder, name):
    """A file of a run as the run's name and the file's place in the run folder."""
    if not name:
        return shown(path)
    return f"{name}, {pathlib.Path(path).resolve().relative_to(pathlib.Path(folder).resolve())}"


def plot_conversion(run_folder, output, name=None):
    """y1 and y2 of one 32-cycle conversion."""
    table, path = read_conversion(run_folder)
    source = named(path, run_folder, name)
    log(f"read {len(table['time'])} time points from {source}")
    figure = Figure(figsize=FIGURE_SIZE)
    axes = figure.subplots()
    axes.plot(table["time"] * 1e6, table["y1"] * 1e3, label="y1, integrator 1", linewidth=0.8)
    axes.plot(table["time"] * 1e6, table["y2"] * 1e3, label="y2, integrator 2", linewidth=0.8)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Differential output (mV)")
    axes.set_title("+5 mV/V, +/-10 mV/V span, 32 cycles, tt (transistors)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source)
    return save(figure, "conversion_waveforms.png", output, source)


def plot_transfer(path, output):
    """Transfer curve and end-point INL of the model, each span in the file."""
    cycles, spans, conditions = read_transfer(path)
    source = shown(path)
    figure = Figure(figsize=FIGURE_SIZE)
    curve, inl = figure.subplots(1, 2)
    for span, (ratios, codes) in spans.items():
        deviation = endpoint_inl(ratios, codes, cycles, span)
        log(f"span {span}: {len(ratios)} points, largest INL {np.max(np.abs(deviation)):.5f}% of span")
        marker = "." if len(ratios) <= 100 else None
        curve.plot(ratios, codes, marker=marker, linewidth=0.8, label=f"+/-{span} mV/V")
        inl.plot(ratios / np.max(np.abs(ratios)), deviation, marker=marker, linewidth=0.8, label=f"+/-{span} mV/V")
    curve.set_xlabel("Input ratio (mV/V)")
    curve.set_ylabel(f"Code, {cycles} cycles")
    curve.set_title("Model transfer")
    if conditions:
        figure.suptitle(f"Model at {conditions}", fontsize=10)
    inl.set_xlabel("Input ratio (fraction of range)")
    inl.set_ylabel("INL, end-point fit (% of span)")
    inl.set_title("Model INL")
    for axes in (curve, inl):
        axes.grid(True, linewidth=0.3)
        axes.legend()
    figure.tight_layout(rect=(0, 0.03, 1, 0.96 if conditions else 1))
    footer(figure, source)
    return save(figure, "model_transfer_inl.png", output, source)


def plot_noise(path, output, source=None):
    """Histogram of the model's noise conversions, input-referred."""
    microvolts, code_step, cycles = read_noise(path)
    source = source or shown(path)
    rms = float(np.std(microvolts, ddof=1))
    log(f"{len(microvolts)} conversions, {rms:.3f} uV rms")
    figure = Figure(figsize=FIGURE_SIZE)
    axes = figure.subplots()
    # one bin per code, so that no bin holds two codes
    bins = np.arange(microvolts.min() - code_step / 2, microvolts.max() + code_step, code_step)
    axes.hist(microvolts, bins=bins, color="tab:blue", edgecolor="white")
    axes.set_xlabel("Input-referred deviation from the mean (uV)")
    axes.set_ylabel("Conversions")
    axes.set_title(f"Model noise, {len(microvolts)} conversions of {cycles} cycles, {rms:.2f} uV rms (estimate)")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source)
    return save(figure, "model_noise_histogram.png", output, source)


def main():
    parser = argparse.ArgumentParser(description="easbridge datasheet plots")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help="signoff run folder")
    parser.add_argument("--plots", default="conversion,transfer,noise", help="plots to draw, with commas")
    parser.add_argument("--transfer", default=DEFAULT_TRANSFER,
                        help="CSV of model codes: span_mvv, ratio_mvv, code, and cycles or a summary beside it")
    parser.add_argument("--noise", help="CSV of noise conversions: seed, code, cycles, span_mvv, vex_v; "
                        f"the run's {NOISE_RUN} unless given")
    parser.add_argument("--output", default=str(FIGURES), help="folder for the PNG files")
    parser.add_argument("--name", help="how the plots name the run, such as 'the CI run on revision abc1234'")
    args = parser.parse_args()
    chosen = args.plots.split(",")
    unknown = [name for name in chosen if name not in ("conversion", "transfer", "noise")]
    if unknown:
        raise PlotError(f"unknown plot {', '.join(unknown)}")
    output = pathlib.Path(args.output)

    if "transfer" in chosen and not (ROOT / args.transfer).exists():
        raise PlotError(f"{args.transfer} is missing: make model-dense writes it from the inl bench")
    noise = pathlib.Path(args.noise) if args.noise else ROOT / args.run / NOISE_RUN
    if "noise" in chosen and not noise.exists():
        raise PlotError(f"{noise} is missing: the noise bench writes it")

    if "conversion" in chosen:
        plot_conversion(ROOT / args.run, output, args.name)
    if "transfer" in chosen:
        plot_transfer(ROOT / args.transfer, output)
    if "noise" in chosen:
        plot_noise(noise, output, None if args.noise else named(noise, ROOT / args.run, args.name))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        log(f"error: {error}")
        sys.exit(1)
