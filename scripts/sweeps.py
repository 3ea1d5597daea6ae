"""easbridge long sweeps"""

import argparse
import csv
import hashlib
import pathlib
import re
import statistics
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/easbridge.toml"
CORNERS = ["tt", "slow", "fast"]
LOGS = ROOT / "build" / "sweeps"
DOCUMENT = ROOT / "doc" / "sweeps.md"
GDS = ROOT / "build" / "gds" / "eb_frontend.gds"
OFFSET_LIMIT_MVV = 0.25
OFFSET_STRETCH_MVV = 0.1
CODE_LIMIT = 2
PROGRESS_SECONDS = 300

# offset bench over fixed-seed mismatch samples
OFFSET_SAMPLES = 30
SIGNOFF_SAMPLES = 8
SPANS = (10, 40)
OFFSET_FIGURES = [f"offset_{span}_{part}mvv" for span in SPANS for part in ("transfer_", "hold_", "")] + ["offset_mvv"]
TOP_PLATE_FIGURES = ["top_plate_p_ff", "top_plate_n_ff", "top_plate_difference_ff",
                     "top_plate_exp_p_ff", "top_plate_exp_n_ff"]

# conversions over each span out to its edges, at every corner
AGREEMENT_INPUTS = {10: [-9.5, -5, 0, 5, 9.5], 40: [-38, -20, 20, 38]}
AGREEMENT_FIGURES = ["transistor_code", "model_code", "decision_errors", "ratio_error_mvv"]

# files whose change during a sweep would mix two designs in one record
RUN_INPUTS = ["cells", "benches", "layout", "model", "rtl", "signoff", "scripts"]
OWN_FILES = ["scripts/sweeps.py", "scripts/datasheet_plots.py"]


class SweepError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    """Short hash of HEAD, marked where tracked files differ from it."""
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if dirty else "")


def point_folder(point):
    """Run folder name that signoff gives a point such as 'tt ratio_mvv=5.0 span_mvv=10.0'."""
    return re.sub(r"[^\w.+-]", "_", point)


def offset_points():
    return [(corner, sample) for corner in CORNERS for sample in range(1, OFFSET_SAMPLES + 1)]


def agreement_points(span):
    return [(corner, float(ratio)) for corner in CORNERS for ratio in AGREEMENT_INPUTS[span]]


def agreement_point_name(corner, ratio, span):
    return f"{corner} ratio_mvv={float(ratio)} span_mvv={float(span)}"


def sweep_commands(jobs):
    """Each sweep's signoff invocations as (record name, command)."""
    corners = ",".join(CORNERS)
    offset = [("offset", ["signoff", "sim", CONFIG, "offset", "--corner", corners,
                          "--samples", str(OFFSET_SAMPLES), "-j", str(jobs), "--out", "build/sweeps/offset"])]
    agreement = []
    for span, inputs in AGREEMENT_INPUTS.items():
        ratios = ",".join(f"{ratio:g}" for ratio in inputs)
        agreement.append((f"model_agreement_{span}",
                          ["signoff", "sim", CONFIG, "conversion", "--corner", corners,
                           "--at", f"ratio_mvv={ratios}", "--at", f"span_mvv={span}",
                           "-j", str(jobs), "--out", f"build/sweeps/model_agreement_{span}"]))
    return {"offset": offset, "model_agreement": agreement}


def run_sweep(name, jobs):
    """Run a sweep's invocations one after the other, each log kept beside its run folder."""
    if not GDS.exists():
        raise SweepError(f"{GDS.relative_to(ROOT)} is missing: run make layout first")
    LOGS.mkdir(parents=True, exist_ok=True)
    for record, command in sweep_commands(jobs)[name]:
        started = revision()
        gds_hash = hashlib.sha256(GDS.read_bytes()).hexdigest()[:12]
        log(f"running {' '.join(command)}")
        output = LOGS / f"{record}.output"
        with open(output, "w") as handle:
            process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, text=True)
            while True:
                try:
                    returncode = process.wait(timeout=PROGRESS_SECONDS)
                    break
                except subprocess.TimeoutExpired:
                    log(f"{record}: {started_runs(command)} runs started")
        header = [f"revision: {started}", f"revision at end: {revision()}",
                  f"gds: build/gds/eb_frontend.gds sha256 {gds_hash}", f"command: {' '.join(command)}",
                  f"exit: {returncode}"]
        (LOGS / f"{record}.log").write_text("\n".join(header) + "\n" + output.read_text())
        output.unlink()
        log(f"{record}: signoff exited with {returncode}, log in build/sweeps/{record}.log")


def started_runs(command):
    """Run folders that signoff has made so far under the invocation's --out folder."""
    folder = ROOT / command[command.index("--out") + 1] / "spec" / command[3]
    return sum(1 for run in folder.glob("*/header.spice")) if folder.is_dir() else 0


def read_record(record, logs=None):
    """Header fields and body of a sweep log in build/sweeps or the given folder, or None where it has not run."""
    path = (logs or LOGS) / f"{record}.log"
    if not path.exists():
        return None
    fields, body = {}, []
    for line in path.read_text().splitlines():
        match = re.match(r"^(revision|revision at end|gds|command|exit): (.*)$", line)
        if match and not body:
            fields[match.group(1)] = match.group(2)
        else:
            body.append(line)
    for key in ("revision", "revision at end", "command", "exit"):
        if key not in fields:
            raise SweepError(f"{path} has no {key} line")
    fields["body"] = body
    return fields


def run_figures(folder, wanted):
    """Figures that one run printed, or the reason it gave none of those wanted."""
    command_log = folder / "command.log"
    if not folder.is_dir():
        return None, "no run folder"
    if not command_log.exists():
        return None, "no command.log"
    text = command_log.read_text(errors="replace")
    figures = measure.parse_figures(text)
    missing = [name for name in wanted if name not in figures]
    if missing:
        last = [line.strip() for line in text.splitlines() if line.strip()][-2:]
        return None, f"printed no {', '.join(missing)}" + (": " + " / ".join(last) if last else "")
    return figures, ""


def sample_seed(folder):
    """Mismatch seed of one run, from its header."""
    header = folder / "header.spice"
    if not header.exists():
        return None
    match = re.search(r"(?m)^\.option seed=(\d+)", header.read_text())
    mismatch = "_mismatch" in header.read_text()
    return int(match.group(1)) if match and mismatch else None


def statistics_of(values):
    """Mean, sigma, 3 sigma, mean magnitude plus 3 sigma and worst magnitude of signed values."""
    if len(values) < 2:
        raise SweepError(f"{len(values)} values are too few for a sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {
        "mean": mean,
        "sigma": sigma,
        "three_sigma": 3.0 * sigma,
        "reach": abs(mean) + 3.0 * sigma,
        "worst": max(abs(value) for value in values),
        "within_stretch": sum(1 for value in values if abs(value) <= OFFSET_STRETCH_MVV),
    }


def offset_results(folder):
    """Every offset point's figures or failure, and the seed it ran with."""
    results = {}
    for corner, sample in offset_points():
        run = folder / "spec" / "offset" / point_folder(f"{corner} sample {sample}")
        wanted = OFFSET_FIGURES
        figures, reason = run_figures(run, wanted)
        results[corner, sample] = {"figures": figures, "reason": reason, "seed": sample_seed(run)}
    return results


def reference_offsets(path):
    """offset_mvv of each sign-off sample from a sign-off run's spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                match = re.fullmatch(r"(\w+) sample (\d+)", row.get("where", ""))
                if row.get("row") == "offset" and match:
                    values[match.group(1), int(match.group(2))] = float(row["value"])
    except (OSError, ValueError, KeyError) as error:
        raise SweepError(f"cannot read {path}: {error}") from error
    if not values:
        raise SweepError(f"{path} holds no offset samples")
    return values


def keep_reference(source):
    """Copy a sign-off run's offset samples beside the sweep's logs, for the record."""
    values = reference_offsets(pathlib.Path(source) / "spec" / "values.csv")
    lines = ["corner,sample,offset_mvv"] + [f"{corner},{sample},{value}" for (corner, sample), value in sorted(values.items())]
    (LOGS / "offset_reference.csv").write_text(f"# sign-off run: {source}\n" + "\n".join(lines) + "\n")
    log(f"kept {len(values)} sign-off samples from {source}")


def read_reference():
    """Sign-off samples kept by keep_reference, with the folder they came from, or None."""
    path = LOGS / "offset_reference.csv"
    if not path.exists():
        return None
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# sign-off run: "):
        raise SweepError(f"{path} has no source line")
    values = {}
    for row in csv.DictReader(lines[1:]):
        values[row["corner"], int(row["sample"])] = float(row["offset_mvv"])
    return lines[0][len("# sign-off run: "):], values


def extracted_cells(folder):
    """Cells that signoff handed the runs as extractions, from the first run's netlist header."""
    for netlist in sorted(folder.glob("spec/*/*/cells.spice")):
        with open(netlist, errors="replace") as handle:
            header = [line for _, line in zip(range(50), handle)]
        return [match.group(1) for match in (re.match(r"^\* (\w+), extracted by ", line) for line in header) if match]
    return None


def netlists(body, folder):
    """The netlist line that signoff sim printed, and the cells that were extractions."""
    printed = [line for line in body if line.startswith("Not a sign-off. ")]
    text = printed[0][len("Not a sign-off. "):].split("; runs in")[0] if printed else "No netlist line printed"
    extracted = extracted_cells(folder)
    if extracted is None:
        return text + ". No run netlist to read"
    return text + (f". Extracted: {', '.join(extracted)}" if extracted else ". No cell extracted")


def provenance(record, folder):
    """Revision, netlists and command of one invocation, as its log and run folder record them."""
    text = f"Run on revision {record['revision']}"
    if record["revision at end"] != record["revision"]:
        text += f" (at the end {record['revision at end']}{changed_inputs(record)})"
    text += f" with `{record['command']}`. {netlists(record['body'], folder)}"
    if "gds" in record:
        text += f" (build/gds/eb_frontend.gds, sha256 {record['gds'].split()[-1]})"
    text += f". signoff exited with {record['exit']}."
    return text


def changed_inputs(record):
    """Which files that the runs read changed between the two revisions."""
    first, last = (record[key].split()[0] for key in ("revision", "revision at end"))
    names = git("diff", "--name-only", first, last, "--", *RUN_INPUTS).split()
    names = [name for name in names if name not in OWN_FILES]
    return ", no file that the runs read changed" if not names else ", which changed " + ", ".join(names)


def number(value, digits=4):
    return f"{value:.{digits}f}"


def offset_section():
    """Section of the offset sweep."""
    lines = [f"## Offset over {OFFSET_SAMPLES} mismatch samples", ""]
    record = read_record("offset")
    if record is None:
        return lines + ["Not run yet.", ""]
    results = offset_results(LOGS / "offset")
    lines += [provenance(record, LOGS / "offset"), ""]

    # check the seeds
    seeds_match = all(results[point]["seed"] == point[1] for point in results if results[point]["seed"] is not None)
    read = sum(1 for point in results if results[point]["seed"] is not None)
    lines.append(f"Sample k ran with mismatch seed k in {read} of {len(results)} run headers"
                 if seeds_match else "The run headers do not give sample k the seed k.")
    lines[-1] += (". signoff draws the sign-off's samples 1 to 8 with the same seeds 1 to 8 "
                  "(it takes seed k for sample k when no --seed is given). The kit's mismatch draw follows "
                  "the order of the devices in the deck, so a seed gives another sample on another revision, "
                  "and sample numbers are not comparable across revisions.")
    reference = read_reference()
    if reference:
        lines += ["", reference_comparison(results, *reference)]
    lines.append("")

    # summarise each corner
    lines += ["Signed offset at zero input as the loop sees it, in mV/V, against the specification's 0.25 mV/V: "
              "the whole cycle's change of y1, with integrator 1's losses in proportion to its state fitted apart. "
              "The worst magnitude is that of offset_mvv, the worse span of each sample.", "",
              f"| Corner | Figure | Samples | Failed | Mean | Sigma | 3 sigma | Magnitude of mean + 3 sigma | Worst magnitude | Within {OFFSET_LIMIT_MVV} | Samples within {OFFSET_STRETCH_MVV} |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        good = [results[corner, sample]["figures"] for sample in range(1, OFFSET_SAMPLES + 1)
                if results[corner, sample]["figures"]]
        failed = OFFSET_SAMPLES - len(good)
        for name in ("offset_10_mvv", "offset_40_mvv", "offset_mvv"):
            if len(good) < 2:
                lines.append(f"| {corner} | {name} | {len(good)} | {failed} | | | | | | no figures | |")
                continue
            values = statistics_of([figures[name] for figures in good])
            # offset_mvv is already a magnitude, so only its worst is shown
            signed = name != "offset_mvv"
            reached = max(values["reach"], values["worst"]) if signed else values["worst"]
            within = ("yes" if reached <= OFFSET_LIMIT_MVV else "no") + (f", {failed} failed" if failed else "")
            spread = [number(values[key]) if signed else "" for key in ("mean", "sigma", "three_sigma", "reach")]
            lines.append(f"| {corner} | {name} | {len(good)} | {failed} | " + " | ".join(spread) +
                         f" | {number(values['worst'])} | {within} | {values['within_stretch']} of {len(good)} |")
    lines.append("")

    # split each span's offset into its parts
    lines += ["What the transfer and what the hold between transfers add to each span's offset, in mV/V.", "",
              "| Corner | Span | Transfer mean | Transfer sigma | Transfer worst magnitude | "
              "Hold mean | Hold sigma | Hold worst magnitude |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        good = [results[corner, sample]["figures"] for sample in range(1, OFFSET_SAMPLES + 1)
                if results[corner, sample]["figures"]]
        for span in SPANS:
            if len(good) < 2:
                lines.append(f"| {corner} | {span} | no figures | | | | | |")
                continue
            cells = []
            for part in ("transfer", "hold"):
                values = statistics_of([figures[f"offset_{span}_{part}_mvv"] for figures in good])
                cells += [number(values[key]) for key in ("mean", "sigma", "worst")]
            lines.append(f"| {corner} | +/-{span} mV/V | " + " | ".join(cells) + " |")
    lines.append("")

    # list the samples beyond the limit
    beyond = [(corner, sample, results[corner, sample]["figures"]) for corner, sample in offset_points()
              if results[corner, sample]["figures"] and results[corner, sample]["figures"]["offset_mvv"] > OFFSET_LIMIT_MVV]
    lines += [f"Samples beyond the specification's {OFFSET_LIMIT_MVV} mV/V:", ""]
    lines += [f"- {corner} sample {sample}: " + ", ".join(
        f"offset_{span}_mvv {figures[f'offset_{span}_mvv']:+.5f} (transfer {figures[f'offset_{span}_transfer_mvv']:+.5f}, "
        f"hold {figures[f'offset_{span}_hold_mvv']:+.5f})" for span in SPANS)
        for corner, sample, figures in beyond] or ["- none"]
    lines += [""] + judged_rows(record)

    # list the top plates
    lines += ["Extracted top-plate capacitances that the bench printed, in fF.", "",
              "| Corner | p | n | p - n | p to exp | n to exp | Same in every sample |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        printed = []
        for sample in range(1, OFFSET_SAMPLES + 1):
            figures = results[corner, sample]["figures"]
            if figures and all(name in figures for name in TOP_PLATE_FIGURES):
                printed.append(tuple(figures[name] for name in TOP_PLATE_FIGURES))
        if not printed:
            lines.append(f"| {corner} | not printed | | | | | |")
            continue
        first = printed[0]
        same = "yes" if all(values == first for values in printed) else "no"
        lines.append(f"| {corner} | {first[0]:.3f} | {first[1]:.3f} | {first[2]:.4f} | {first[3]:.4f} | {first[4]:.4f} | "
                     f"{same} ({len(printed)} samples) |")
    lines.append("")

    # list the failures
    failures = [(point, results[point]["reason"]) for point in results if not results[point]["figures"]]
    lines += ["Failed samples:", ""]
    lines += [f"- {corner} sample {sample}: {reason}" for (corner, sample), reason in failures] or ["- none"]
    lines.append("")

    # list every sample
    header = " | ".join(f"{corner} {span}" for corner in CORNERS for span in SPANS)
    lines += ["Offset of every sample, in mV/V.", "", f"| Sample | {header} |", "|---" * (1 + 2 * len(CORNERS)) + "|"]
    for sample in range(1, OFFSET_SAMPLES + 1):
        cells = []
        for corner in CORNERS:
            figures = results[corner, sample]["figures"]
            cells += [number(figures[f"offset_{span}_mvv"], 5) if figures else "failed" for span in SPANS]
        lines.append(f"| {sample} | " + " | ".join(cells) + " |")
    lines.append("")
    return lines


def judged_rows(record):
    """The rows that signoff judged in one invocation, as it printed them."""
    rows = [line for line in record["body"] if line.startswith("row ")]
    heading = ("signoff judged these rows over the runs. Its words on the schematic refer to the cells "
               "that have no layout, which the netlist line above lists.")
    return [heading, ""] + [f"- {row}" for row in rows] + [""] if rows else []


def reference_comparison(results, source, reference):
    """Samples 1 to 8 against a sign-off run's own samples."""
    compared, equal = 0, 0
    for corner in CORNERS:
        for sample in range(1, SIGNOFF_SAMPLES + 1):
            figures = results[corner, sample]["figures"]
            if figures is None or (corner, sample) not in reference:
                continue
            compared += 1
            equal += abs(figures["offset_mvv"] - reference[corner, sample]) <= 1e-5
    verdict = "the same draws" if compared and equal == compared else "not the same draws"
    return (f"Samples 1 to 8 against the sign-off's 8 in the run in {source}: offset_mvv equal to 1e-5 mV/V "
            f"in {equal} of {compared} samples compared, so they are {verdict}.")


def agreement_results(span):
    """Every conversion point of one span's invocation, with figures or failure."""
    folder = LOGS / f"model_agreement_{span}"
    results = {}
    for corner, ratio in agreement_points(span):
        run = folder / "spec" / "conversion" / point_folder(agreement_point_name(corner, ratio, span))
        results[corner, ratio] = run_figures(run, AGREEMENT_FIGURES)
    return results


def agreement_section():
    """Section of the model-agreement sweep."""
    lines = ["## Model agreement over both spans", ""]
    records = {span: read_record(f"model_agreement_{span}") for span in AGREEMENT_INPUTS}
    if all(record is None for record in records.values()):
        return lines + ["Not run yet.", ""]
    lines += [f"32-cycle transistor conversions against the model, transistor code minus model code "
              f"against the specification's {CODE_LIMIT} codes.", ""]
    failures = []
    for span, record in records.items():
        lines.append(f"### +/-{span} mV/V span")
        lines.append("")
        if record is None:
            lines += ["Not run yet.", ""]
            continue
        lines += [provenance(record, LOGS / f"model_agreement_{span}"), ""]
        lines += ["| Corner | Input, mV/V | Transistor code | Model code | Difference | Within 2 | Decision errors | Ratio error, mV/V |",
                  "|---|---|---|---|---|---|---|---|"]
        for (corner, ratio), (figures, reason) in agreement_results(span).items():
            if figures is None:
                lines.append(f"| {corner} | {ratio:g} | failed | | | | | |")
                failures.append(f"- {corner}, {ratio:g} mV/V, +/-{span} mV/V: {reason}")
                continue
            difference = figures["transistor_code"] - figures["model_code"]
            within = "yes" if abs(difference) <= CODE_LIMIT else "no"
            lines.append(f"| {corner} | {ratio:g} | {figures['transistor_code']:.0f} | {figures['model_code']:.0f} | "
                         f"{difference:+.0f} | {within} | {figures['decision_errors']:.0f} | {figures['ratio_error_mvv']:+.3f} |")
        lines.append("")
        lines += judged_rows(record)
    lines += ["Failed conversions:", ""] + (failures or ["- none"]) + [""]
    return lines


def sections_of(text):
    """Lines of each '## ' section of a written document, by its heading line."""
    sections, heading = {}, None
    for line in text.split("\n"):
        if line.startswith("## "):
            heading = line
            sections[heading] = []
        if heading is not None:
            sections[heading].append(line)
    return sections


def write_document():
    lines = [
        "# Long sweeps",
        "",
        "Generated by scripts/sweeps.py from the logs that `make offset_sweep` and `make agreement_sweep` keep in",
        "build/sweeps/. Each section names the revision, netlists and command of its runs. A run that failed",
        "stands as failed with the reason its log gives. A section whose logs are no longer in build/sweeps",
        "stays as it was last written from them. These sweeps lie outside CI, so no row gates on them.",
        "",
    ]
    previous = sections_of(DOCUMENT.read_text()) if DOCUMENT.exists() else {}
    for record, section in (("offset", offset_section), ("model_agreement_10", agreement_section)):
        written = section()
        if read_record(record) is None and written[0] in previous:
            # build/sweeps holds no logs of this sweep: keep the section as last written from them
            log(f"no logs of {record} in build/sweeps: keeping the section as last written")
            written = previous[written[0]]
        lines += written
    DOCUMENT.write_text("\n".join(lines))
    log(f"wrote {DOCUMENT}")


def main():
    parser = argparse.ArgumentParser(description="long sweeps of easbridge")
    parser.add_argument("sweep", choices=["offset", "model_agreement", "write"])
    parser.add_argument("--jobs", type=int, help="cores for signoff sim -j")
    parser.add_argument("--reference", help="a sign-off run folder whose 8 offset samples to compare")
    args = parser.parse_args()
    if args.sweep != "write":
        if not args.jobs or args.jobs < 1:
            log("--jobs must be 1 or more")
            return 2
        run_sweep(args.sweep, args.jobs)
    if args.reference:
        keep_reference(args.reference)
    write_document()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        log(f"error: {error}")
        sys.exit(1)
