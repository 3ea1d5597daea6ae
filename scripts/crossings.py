"""easbridge corner-crossing runs"""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import sweeps

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "crossings.md"
CONFIG = "crossings/easbridge.toml"
CORNERS = ["fast_hot_low", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]

# shortest bench of each block, and the conversion
BENCHES = [
    ("eb_ota", "ota", []),
    ("eb_int1, eb_int2 loops", "stability", []),
    ("eb_int1, eb_int2", "integrators", []),
    ("eb_bias", "startup", ["--at", "ramp_us=1"]),
    ("eb_comparator", "comparator", []),
    ("eb_excite", "excite", []),
    ("eb_frontend", "settling", []),
    ("easbridge", "conversion", ["--at", "ratio_mvv=5", "--at", "span_mvv=10"]),
]
LOGS = ROOT / "build" / "crossings"

# the offset bench over the sign-off's samples at every process, supply end and temperature end
OFFSET_CORNERS = [f"{process}_{vdd}_{temp}c" for process in ("tt", "ss", "ff") for vdd in ("1v08", "1v32")
                  for temp in (0, 85)]
OFFSET_SAMPLES = 8


def log(message):
    print(message, file=sys.stderr, flush=True)


def run_bench(bench, extra):
    """Run one bench at every crossing, one corner after the other, and keep each log."""
    results = {}
    for corner in CORNERS:
        log(f"running {bench} at {corner}")
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + extra
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = f"revision: {revision()}\n" + result.stdout + result.stderr
        (LOGS / f"{bench}_{corner}.log").write_text(text)
        results[corner] = summary(bench, corner, text, result.returncode)
    return results


def summary(bench, corner, text, returncode):
    """The bench's figure line and the rows it missed, or why it gave none."""
    figures = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}")]
    missed = [line for line in text.splitlines() if re.match(r"^row \S+, missed", line)]
    if returncode != 0 or not figures:
        last = [line for line in text.splitlines() if line.strip()][-3:]
        return "failed to run: " + " / ".join(last)
    cell = figures[0].split(":", 1)[1].strip()
    if missed:
        cell += "<br>" + "<br>".join(missed)
    return cell


def provenance(bench, extra):
    """Revision and netlists of a bench's runs, as its logs record them."""
    revisions, netlists = set(), set()
    for corner in CORNERS:
        path = LOGS / f"{bench}_{corner}.log"
        if not path.exists():
            continue
        for line in path.read_text().splitlines():
            if line.startswith("revision: "):
                revisions.add(line[len("revision: "):])
            elif line.startswith("Not a sign-off. "):
                netlists.add(line[len("Not a sign-off. "):].split("; runs in")[0])
    text = f"Run on revision {', '.join(sorted(revisions)) or 'not recorded'}"
    if extra:
        text += f" with {' '.join(extra)}"
    if netlists:
        text += f". {' '.join(sorted(netlists))}."
    return text + ("" if text.endswith(".") else ".")


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def logged(bench):
    """Results of an earlier run of a bench, from its logs."""
    results = {}
    for corner in CORNERS:
        path = LOGS / f"{bench}_{corner}.log"
        if not path.exists():
            results[corner] = "not run"
            continue
        text = path.read_text()
        failed = not any(line.startswith(f"{bench} {corner}") for line in text.splitlines())
        results[corner] = summary(bench, corner, text, 1 if failed else 0)
    return results


def run_offset(jobs):
    """Run the offset bench over the sign-off's samples at every offset crossing, and keep its log."""
    command = ["signoff", "sim", CONFIG, "offset", "--corner", ",".join(OFFSET_CORNERS),
               "--samples", str(OFFSET_SAMPLES), "-j", str(jobs), "--out", "build/crossings/offset"]
    log("running " + " ".join(command))
    started = revision()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    header = f"revision: {started}\nrevision at end: {revision()}\ncommand: {' '.join(command)}\nexit: {result.returncode}\n"
    (LOGS / "offset.log").write_text(header + result.stdout + result.stderr)


def offset_section():
    """Worst offset of each span over the samples at each crossing, from the kept log and run folders."""
    lines = [f"## offset (eb_frontend, {OFFSET_SAMPLES} mismatch samples)", ""]
    record = sweeps.read_record("offset", LOGS)
    if record is None:
        return lines + ["Not run yet.", ""]
    lines += [sweeps.provenance(record, LOGS / "offset") + " Passives are typical. Each figure is the ratio that "
              "the loop sees at zero input, the worst magnitude over the samples, against the specification's "
              f"{sweeps.OFFSET_LIMIT_MVV} mV/V.", "",
              "| Corner | Narrow span | Wide span | Worst | Within 0.25 | Failed samples |", "|---|---|---|---|---|---|"]
    for corner in OFFSET_CORNERS:
        worst = {name: 0.0 for name in ("offset_10_mvv", "offset_40_mvv", "offset_mvv")}
        failed = []
        for sample in range(1, OFFSET_SAMPLES + 1):
            run = LOGS / "offset" / "spec" / "offset" / sweeps.point_folder(f"{corner} sample {sample}")
            figures, reason = sweeps.run_figures(run, sweeps.OFFSET_FIGURES)
            if figures is None:
                failed.append(f"sample {sample}: {reason}")
                continue
            for name in worst:
                worst[name] = max(worst[name], abs(figures[name]))
        good = OFFSET_SAMPLES - len(failed)
        within = "no figures" if not good else ("yes" if worst["offset_mvv"] <= sweeps.OFFSET_LIMIT_MVV else "no")
        cells = [f"{worst[name]:.4f}" if good else "" for name in worst]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {within} | {'<br>'.join(failed) or 'none'} |")
    return lines + [""]


def write_tables(results):
    """Write doc/crossings.md: a section a bench, and the offset crossings."""
    lines = [
        "# Corner crossings",
        "",
        "Generated by scripts/crossings.py (`make crossings` and `make offset_crossings`) from `signoff sim",
        "crossings/easbridge.toml`. Each section names the revision and netlists of its runs. Each cell holds",
        "the figures that the bench printed at that corner and every row it missed there. The crossings lie",
        "outside the specification's three corners, so no row gates on them; a miss is mended or listed in",
        "signoff/pending. A section whose logs are no longer in build/crossings stays as it was last written.",
        "",
    ]
    previous = sweeps.sections_of(DOCUMENT.read_text()) if DOCUMENT.exists() else {}
    for block, bench, extra in BENCHES:
        heading = f"## {bench} ({block})"
        logged_here = any((LOGS / f"{bench}_{corner}.log").exists() for corner in CORNERS)
        section = kept(previous, heading, logged_here)
        if section is None:
            section = [heading, "", provenance(bench, extra), "", "| Corner | Result |", "|---|---|"]
            section += [f"| {corner} | {results[bench][corner]} |" for corner in CORNERS] + [""]
        lines += section
    offset = offset_section()
    lines += kept(previous, offset[0], (LOGS / "offset.log").exists()) or offset
    DOCUMENT.write_text("\n".join(lines))


def kept(previous, heading, logged_here):
    """A section as last written, where build/crossings holds no logs of its runs; else None."""
    if logged_here or heading not in previous:
        return None
    log(f"no logs for '{heading}' in build/crossings: keeping the section as last written")
    return previous[heading]


def main():
    """Run the benches named on the command line (all but offset by default), then write the tables."""
    names = [bench for _, bench, _ in BENCHES]
    parser = argparse.ArgumentParser(description="corner-crossing runs of easbridge")
    parser.add_argument("benches", nargs="*", help=f"any of {', '.join(names)} and offset")
    parser.add_argument("--jobs", type=int, default=4, help="runs of the offset crossings side by side")
    parser.add_argument("--tables", action="store_true", help="run nothing, only write the tables from the logs")
    args = parser.parse_args()
    chosen = [] if args.tables else args.benches or names
    unknown = [name for name in chosen if name not in names + ["offset"]]
    if unknown:
        log("unknown bench: " + ", ".join(unknown))
        return 2
    LOGS.mkdir(parents=True, exist_ok=True)
    if "offset" in chosen:
        run_offset(args.jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = {bench: pool.submit(run_bench, bench, extra) for _, bench, extra in BENCHES if bench in chosen}
        results = {bench: future.result() for bench, future in futures.items()}
    results.update({bench: logged(bench) for bench in names if bench not in chosen})

    write_tables(results)
    log("wrote doc/crossings.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
