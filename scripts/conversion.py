"""easbridge conversion: block runs, model and transistors"""

import sys
import time

import numpy as np

import measure
import spice_run
from frontend import SAMPLING_STEP, WARMUP_CYCLES, characterise_frontend, sampling_windows
from spice_run import log

CONVERSION_CYCLES = 32
CHARACTERISATION_RATIOS = (0.0, 5.0)
GAIN_POINTS = np.linspace(-0.2, 0.2, 9)
# The comparator regenerates within about 1 ns of the strobe (2.5 ns for a small
# input at the slow corner), which a run at reltol=1e-3 steps over, so time points
# are forced every 40 ps from 0.5 ns before to 4 ns after each strobe edge.
STROBE_PERIOD = 59
STROBE_BEFORE = 0.5e-9
STROBE_AFTER = 4e-9
STROBE_STEP = 40e-12
# From the operating point, or from a 1 us supply ramp with every capacitor discharged
STARTS = {
    "operating": ({"supply_start": "{vdd}"}, {"tran_options": "0 200n"}),
    "discharged": ({"supply_start": 0}, {"tran_options": "0 200n uic"}),
}
CONVERSION_COLUMNS = ["y1", "y2", "vex", "transfer1", "valid", "strobe", "decision"]


def ota_gain(environment):
    """Open-loop gain of OTA1 against differential output, from its own sweep."""
    directory = environment["directory"]
    spice_run.run_deck(directory, "benches/ota.sp", "ota_sweep", environment, {})
    try:
        data = np.loadtxt(directory / "gain_vs_vout.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"OTA sweep unreadable: {error}") from error
    # drop the sweep ends, whose derivatives are one-sided
    vout, gain_db = data[1:-1, 0], data[1:-1, 1]
    return measure.gain_table(vout, gain_db, GAIN_POINTS)


def model_parameters(span_bit, frontend, gains):
    """Plus-arguments of the model from the block runs of one corner."""
    zero, five = frontend[0.0], frontend[5.0]
    full_scale = measure.FULL_SCALE_MVV[40 if span_bit else 10]
    slope = (five["input_term"] - zero["input_term"]) / (5.0 / full_scale)
    if not slope > 0.0:
        raise measure.MeasurementError(f"front-end slope {slope} is not positive")
    offset_mvv = zero["input_term"] * full_scale / slope
    reference = (zero["reference_term"] + five["reference_term"]) / 2.0
    leak1 = measure.leakage([zero["y1"][1], five["y1"][1]], [zero["y1_held"][1], five["y1_held"][1]])
    if five["integrator2_gain"] is None:
        raise measure.MeasurementError("integrator 1 too small at +5 mV/V to measure integrator 2")
    span_name = "wide" if span_bit else "narrow"
    plusargs = {
        "span": span_bit,
        "vex": five["vex"],
        f"gain_{span_name}": slope,
        f"offset_{span_name}_mvv": offset_mvv,
        "reference_gain": reference,
        "leak1": leak1,
        "a2": five["integrator2_gain"],
    }
    for index, gain in enumerate(gains):
        plusargs[f"ota_gain{index}"] = gain
    log("model parameters: " + ", ".join(f"{key} {value}" for key, value in plusargs.items()))
    return plusargs, offset_mvv, slope


def characterise(environment, span_bit):
    """Block runs of one corner: OTA sweep and two front-end runs."""
    gains = ota_gain(environment)
    frontend = {}
    for ratio in CHARACTERISATION_RATIOS:
        frontend[ratio] = characterise_frontend(environment, ratio, span_bit, f"frontend_{ratio:+.0f}")
    return model_parameters(span_bit, frontend, gains)


def model_code(environment, ratio_mvv, plusargs, short=1):
    """Code of the real-number model with the measured parameters."""
    output = spice_run.run_model(environment["directory"], dict(plusargs, ratio_mvv=ratio_mvv, short=short))
    figures = measure.parse_figures(output)
    if "model_code" not in figures:
        raise measure.MeasurementError("model printed no code")
    return figures


def transistor_code(environment, ratio_mvv, span_bit, start):
    """Code of the whole circuit with the controller in co-simulation."""
    directory = environment["directory"]
    stop = 4.0e-6 + (WARMUP_CYCLES + CONVERSION_CYCLES) * measure.CYCLE + 2e-6
    parameters = {
        "ratio_mvv": ratio_mvv,
        "span_bit": span_bit,
        "period": f"{measure.PERIOD:.9e}",
        "stop_time": f"{stop:.9e}",
    }
    start_parameters, control = STARTS[start]
    parameters.update(start_parameters)
    strobes = spice_run.phase_windows(stop, STROBE_PERIOD, STROBE_PERIOD, STROBE_BEFORE, STROBE_AFTER)
    samplings = sampling_windows(stop)
    (directory / "forced_points.inc").write_text(
        spice_run.forced_points([(strobes, STROBE_STEP), (samplings, SAMPLING_STEP)]))
    wall = time.time()
    output = spice_run.run_deck(directory, "benches/conversion.sp", "conversion", environment, parameters, control)
    codes = measure.parse_codes(output)
    if len(codes) != 1:
        raise measure.MeasurementError(f"transistor run gave {len(codes)} codes")
    table = measure.read_table(directory / "conversion.txt", CONVERSION_COLUMNS)
    strobes = measure.rising_edges(table["time"], table["strobe"], environment["vdd"] / 2)
    spice_run.check_schedule(strobes, STROBE_PERIOD)
    errors = measure.decision_errors(table["time"], table["y1"] + table["y2"], table["decision"], strobes,
                                     environment["vdd"])
    for when, value in errors:
        log(f"decision against the input: strobe at {when * 1e6:.3f} us, y1 + y2 = {value * 1e3:+.2f} mV")
    return {
        "decision_errors": len(errors),
        "strobes": len(strobes),
        "code": codes[0],
        "peak_y1": float(np.max(np.abs(table["y1"]))),
        "peak_y2": float(np.max(np.abs(table["y2"]))),
        "seconds": time.time() - wall,
    }


def main():
    start = sys.argv[1] if len(sys.argv) > 1 else None
    if len(sys.argv) != 2 or start not in STARTS:
        log("usage: conversion.py " + "|".join(STARTS))
        return 2
    environment = spice_run.signoff_environment()
    ratio_mvv = spice_run.parameter("ratio_mvv")
    span_mvv = int(spice_run.parameter("span_mvv"))
    if span_mvv not in measure.FULL_SCALE_MVV:
        raise measure.MeasurementError(f"span {span_mvv} mV/V is not a span of the converter")
    span_bit = 1 if span_mvv == 40 else 0
    directory = environment["directory"]
    log(f"conversion of {ratio_mvv} mV/V in the +/-{span_mvv} mV/V span at {environment['corner']}, "
        f"starting from the {start} state")

    spice_run.prepare(directory)
    spice_run.compile_verilog(directory, spice_run.MODEL_SOURCES, "eb_model.vvp")

    # block runs for the model
    plusargs, offset_mvv, slope = characterise(environment, span_bit)
    model = model_code(environment, ratio_mvv, plusargs)

    # transistor conversion with the controller as built
    spice_run.compile_verilog(directory, spice_run.COSIM_SOURCES, "eb_cosim.vvp")
    transistor = transistor_code(environment, ratio_mvv, span_bit, start)
    log(f"transistor code {transistor['code']}, model code {model['model_code']:.0f}")

    ratio = float(measure.code_to_ratio(transistor["code"], CONVERSION_CYCLES, measure.FULL_SCALE_MVV[span_mvv]))
    print(f"code_error = {abs(transistor['code'] - model['model_code']):.0f}")
    print(f"transistor_code = {transistor['code']}")
    print(f"model_code = {model['model_code']:.0f}")
    print(f"ratio_mvv = {ratio:.3f}")
    print(f"ratio_error_mvv = {ratio - ratio_mvv:.3f}")
    print(f"peak_y1_v = {transistor['peak_y1']:.5f}")
    print(f"peak_y2_v = {transistor['peak_y2']:.5f}")
    print(f"model_peak_y1_v = {model['peak_y1']:.5f}")
    print(f"model_peak_y2_v = {model['peak_y2']:.5f}")
    print(f"frontend_offset_mvv = {offset_mvv:.5f}")
    print(f"frontend_gain = {slope:.5f}")
    print(f"decision_errors = {transistor['decision_errors']}")
    print(f"strobes = {transistor['strobes']}")
    print(f"transistor_seconds = {transistor['seconds']:.1f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
