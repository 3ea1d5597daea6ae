"""easbridge integral nonlinearity of the model at 256 cycles"""

import json
import os
import subprocess

import numpy as np

import conversion
import frontend
import measure
import spice_run
from spice_run import log

CYCLES = 256
SPANS = (10, 40)
SWEEP_POINTS = 201
# two-point front end through the ratios that the conversion bench once characterised
TWO_POINT_FRACTIONS = (0.0, 0.5)
SWEEP_FOLDER = spice_run.ROOT / "build" / "model_sweeps"
# Long sweeps run outside CI when the make targets pass their number of points:
# 32-cycle codes over each span for the transfer curve, 256-cycle codes for the dense grid.
LONG_SWEEPS = {"transfer": 1, "dense": 0}


def inl_percent(ratios, codes, cycles, full_scale):
    """Largest deviation of the converted ratio from the line through its end points, in % of the span."""
    ratios = np.asarray(ratios, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(ratios) != len(codes) or len(ratios) < 3:
        raise measure.MeasurementError("linearity needs at least three matching points")
    if not np.all(np.isfinite(codes)) or np.any(np.diff(ratios) <= 0):
        raise measure.MeasurementError("linearity needs finite codes at rising ratios")
    converted = measure.code_to_ratio(codes, cycles, full_scale)
    slope = (converted[-1] - converted[0]) / (ratios[-1] - ratios[0])
    if not slope > 0.0:
        raise measure.MeasurementError("the converted ratio does not rise from one end to the other")
    residual = converted - (converted[0] + slope * (ratios - ratios[0]))
    span = ratios[-1] - ratios[0]
    worst = int(np.argmax(np.abs(residual)))
    return 100.0 * abs(residual[worst]) / span, ratios[worst]


def sweep(environment, plusargs, ratios, short):
    """Model codes at each ratio."""
    codes = []
    for index, ratio in enumerate(ratios):
        codes.append(conversion.model_code(environment, ratio, plusargs, short=short)["model_code"])
        if (index + 1) % 500 == 0:
            log(f"{index + 1} of {len(ratios)} model conversions")
    return np.array(codes)


def characterise_both(environment):
    """OTA sweep and the front-end tables of both spans."""
    gains = conversion.ota_gains(environment)
    return {span: conversion.characterise(environment, span, gains)[0] for span in SPANS}, gains


def span_inl(environment, span, terms, gains):
    """INL of one span with its table and with a two-point front end."""
    limit = frontend.GAIN_INPUT_MVV[span]
    ratios = np.linspace(-limit, limit, SWEEP_POINTS)
    full_scale = measure.FULL_SCALE_MVV[span]
    two_point = conversion.two_point_terms(terms, *(fraction * limit for fraction in TWO_POINT_FRACTIONS))
    figures = {}
    for label, chosen in (("table", terms), ("two_point", two_point)):
        log(f"sweeping the +/-{span} mV/V span, {label} front end")
        codes = sweep(environment, conversion.model_parameters(span, chosen, gains), ratios, 0)
        figures[label] = inl_percent(ratios, codes, CYCLES, full_scale)
    return figures


def revision():
    """Revision of the project, marked where a file outside doc/ differs from it.

    The sweeps write their summaries into doc/, so one make target's document
    does not mark the next target's run.
    """
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=spice_run.ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        raise spice_run.RunError("the project is not a git checkout, so the sweep cannot name its revision")
    return commit + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc") else "")


def long_sweep(environment, name, points):
    """A long model sweep of both spans into build/model_sweeps, with a summary for the documents."""
    short = LONG_SWEEPS[name]
    cycles = 32 if short else CYCLES
    if points < 3:
        raise spice_run.RunError(f"a {name} sweep needs three or more points")
    tables, gains = characterise_both(environment)
    SWEEP_FOLDER.mkdir(parents=True, exist_ok=True)
    summary = {"sweep": name, "revision": revision(), "corner": environment["corner"], "cycles": cycles,
               "points": points, "spans": {}}
    rows = []
    for span, terms in tables.items():
        limit = frontend.GAIN_INPUT_MVV[span]
        ratios = np.linspace(-limit, limit, points)
        log(f"{name} sweep of the +/-{span} mV/V span, {len(ratios)} points of {cycles} cycles")
        codes = sweep(environment, conversion.model_parameters(span, terms, gains), ratios, short)
        full_scale = measure.FULL_SCALE_MVV[span]
        inl, where = inl_percent(ratios, codes, cycles, full_scale)
        steps = np.diff(codes)
        summary["spans"][span] = {
            "inl_pct": inl,
            "inl_at_mvv": where,
            "lowest_code": int(codes.min()),
            "highest_code": int(codes.max()),
            "falling_steps": int(np.sum(steps < 0)),
            "largest_step_codes": int(steps.max()),
            "reference_term": terms["reference_term"],
        }
        rows += [(span, ratio, code) for ratio, code in zip(ratios, codes)]
        print(f"{name}_inl_{span}_pct = {inl:.5f}")
        print(f"{name}_falling_steps_{span} = {int(np.sum(steps < 0))}")
    with open(SWEEP_FOLDER / f"{name}.csv", "w") as handle:
        handle.write("span_mvv,ratio_mvv,code\n")
        handle.writelines(f"{span},{ratio:.6f},{code:.0f}\n" for span, ratio, code in rows)
    (SWEEP_FOLDER / f"{name}.json").write_text(json.dumps(summary, indent=1) + "\n")
    log(f"wrote {SWEEP_FOLDER / (name + '.csv')} and its summary")


def table_check(environment, check_mvv):
    """The stepped table run against separate runs at zero and one more of its ratios, narrow span."""
    span = 10
    terms = frontend.characterise_table(environment, span, "table_check_stepped")
    full_scale = measure.FULL_SCALE_MVV[span]
    summary = {"sweep": "table_check", "revision": revision(), "corner": environment["corner"],
               "stepped_seconds": terms["seconds"], "transfer_loss": terms["transfer_loss"], "ratios": {}}
    for ratio in (0.0, check_mvv):
        separate = frontend.characterise_frontend(environment, ratio, 0, f"table_check_{ratio:+.0f}")
        found = np.flatnonzero(np.isclose(terms["ratios"], ratio))
        if len(found) != 1:
            raise measure.MeasurementError(f"{ratio} mV/V is not a ratio of the table")
        stepped_input = float(terms["input_terms"][found[0]])
        stepped = full_scale * stepped_input / terms["reference_term"]
        separate_input, separate_reference = frontend.separate_terms(separate, terms["transfer_loss"])
        alone = full_scale * separate_input / separate_reference
        without_loss = measure.converted_ratio(separate["input_term"], separate["reference_term"], span)
        difference = 100.0 * (stepped - alone) / full_scale
        summary["ratios"][ratio] = {
            "stepped_input": stepped_input, "separate_input": separate_input,
            "stepped_reference": terms["reference_term"], "separate_reference": separate_reference,
            "stepped_mvv": stepped, "separate_mvv": alone, "difference_pct": difference,
            "separate_without_loss_mvv": without_loss,
        }
        log(f"{ratio:+.0f} mV/V: stepped {stepped:.5f} mV/V, separate {alone:.5f} mV/V, "
            f"separate without the transfer loss {without_loss:.5f} mV/V")
        print(f"table_difference_{ratio:+.0f}_pct = {difference:.6f}")
    SWEEP_FOLDER.mkdir(parents=True, exist_ok=True)
    (SWEEP_FOLDER / "table_check.json").write_text(json.dumps(summary, indent=1) + "\n")


def main():
    environment = spice_run.signoff_environment()
    directory = environment["directory"]
    spice_run.prepare(directory)
    spice_run.compile_verilog(directory, spice_run.MODEL_SOURCES, "eb_model.vvp")

    # The long sweeps and the table check run only when a make target names them.
    if "SIGNOFF_TABLE_CHECK_MVV" in os.environ:
        table_check(environment, spice_run.parameter("table_check_mvv"))
        return 0
    for name in LONG_SWEEPS:
        if f"SIGNOFF_{name.upper()}_POINTS" in os.environ:
            long_sweep(environment, name, int(spice_run.parameter(f"{name}_points")))
            return 0

    # both spans with their tables, and with two points of each table
    tables, gains = characterise_both(environment)
    figures = {span: span_inl(environment, span, terms, gains) for span, terms in tables.items()}
    print(f"inl_pct = {figures[10]['table'][0]:.5f}")
    print(f"inl_at_mvv = {figures[10]['table'][1]:.2f}")
    print(f"inl_wide_pct = {figures[40]['table'][0]:.5f}")
    print(f"inl_wide_at_mvv = {figures[40]['table'][1]:.2f}")
    print(f"inl_two_point_pct = {figures[10]['two_point'][0]:.5f}")
    print(f"inl_two_point_wide_pct = {figures[40]['two_point'][0]:.5f}")
    print(f"characterisation_seconds = {sum(terms['seconds'] for terms in tables.values()):.1f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
