"""easbridge conversion: block runs, model and transistors"""

import concurrent.futures
import sys
import time

import numpy as np

import measure
import spice_run
import frontend
from frontend import SAMPLING_STEP, WARMUP_CYCLES, sampling_windows
from spice_run import log

CONVERSION_CYCLES = 32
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
CONVERSION_COLUMNS = ["y1p", "y1n", "y2p", "y2n", "vex", "transfer1", "valid", "strobe", "decision", "vcm"]
# The board releases the controller's reset_n at 2 us (benches/common/board.spice).
RESET_END = 2.002e-6
# VCM's settled value is its mean over periods 45 to 58 of the last whole cycle, while
# integrator 2 integrates and no switch that loads VCM changes state, so the dips of
# reset, purge and sharing do not pull it.
SETTLED_PERIODS = (45.0, 58.0)


def ota_gains(environment):
    """Open-loop gain of OTA1 and of OTA2 against differential output, from their own sweep."""
    directory = environment["directory"]
    spice_run.run_deck(directory, "benches/ota.sp", "ota_sweep", environment, {})
    try:
        data = np.loadtxt(directory / "gain_vs_vout.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"OTA sweep unreadable: {error}") from error
    if data.shape[1] != 3:
        raise measure.MeasurementError(f"OTA sweep has {data.shape[1]} columns, expected 3")
    # drop the sweep ends, whose derivatives are one-sided
    vout = data[1:-1, 0]
    return (measure.gain_table(vout, data[1:-1, 1], GAIN_POINTS),
            measure.gain_table(vout, data[1:-1, 2], GAIN_POINTS))


def span_name(span_mvv):
    return "wide" if span_mvv == 40 else "narrow"


def model_inputs(terms):
    """Input terms as the model adds them, with integrator 1's offset between transfers."""
    return terms["input_terms"] + (1.0 - terms["transfer_loss"]) * terms["hold_offset"]


def model_parameters(span_mvv, terms, gains, noise_input_v=0.0, noise_seed=1):
    """Plus-arguments of the model from the block runs of one corner.

    The noise is given whether or not it is zero, since the model takes no default.
    """
    ratios, inputs = terms["ratios"], terms["input_terms"]
    if len(ratios) < 5 or np.any(np.diff(ratios) <= 0):
        raise measure.MeasurementError("the front-end table needs five or more rising ratios")
    if not inputs[-1] > inputs[0]:
        raise measure.MeasurementError("the front-end table does not rise with the ratio")
    name = span_name(span_mvv)
    plusargs = {
        "span": 1 if span_mvv == 40 else 0,
        "vex": terms["vex"],
        "leak1": terms["leak1"],
        "leak2": terms["leak2"],
        "a2": terms["a2"],
        "noise_input_v": noise_input_v,
        "noise_seed": noise_seed,
        f"frontend_{name}_points": len(ratios),
        f"reference_{name}": terms["reference_term"],
    }
    for index, (ratio, value) in enumerate(zip(ratios, model_inputs(terms))):
        plusargs[f"frontend_{name}_ratio{index}"] = ratio
        plusargs[f"frontend_{name}_input{index}"] = value
    for number, table in zip((1, 2), gains):
        for index, gain in enumerate(table):
            plusargs[f"ota{number}_gain{index}"] = gain
    log("model parameters: " + ", ".join(f"{key} {value}" for key, value in plusargs.items()))
    return plusargs


def two_point_terms(terms, low_mvv, high_mvv):
    """The same table with its input terms on the straight line through two of its points."""
    ratios, inputs = terms["ratios"], terms["input_terms"]
    picked = [np.flatnonzero(np.isclose(ratios, value)) for value in (low_mvv, high_mvv)]
    if any(len(found) != 1 for found in picked) or not high_mvv > low_mvv:
        raise measure.MeasurementError("two-point terms need two distinct ratios of the table")
    low, high = inputs[picked[0][0]], inputs[picked[1][0]]
    slope = (high - low) / (high_mvv - low_mvv)
    return dict(terms, input_terms=low + slope * (ratios - low_mvv))


def frontend_line(terms, span_mvv):
    """Gain and offset of the front end from the ends and the middle of its table."""
    ratios, inputs = terms["ratios"], model_inputs(terms)
    full_scale = measure.FULL_SCALE_MVV[span_mvv]
    slope = (inputs[-1] - inputs[0]) / ((ratios[-1] - ratios[0]) / full_scale)
    if not slope > 0.0:
        raise measure.MeasurementError(f"front-end slope {slope} is not positive")
    middle = np.flatnonzero(np.isclose(ratios, 0.0))
    if len(middle) != 1:
        raise measure.MeasurementError("the front-end table has no zero ratio")
    return slope, inputs[middle[0]] * full_scale / slope


def characterise(environment, span_mvv, gains=None):
    """Block runs of one corner: OTA sweep and the front-end table of one span."""
    gains = gains or ota_gains(environment)
    terms = frontend.characterise_span(environment, span_mvv, f"frontend_table_{span_mvv}")
    return terms, gains


def model_code(environment, ratio_mvv, plusargs, short=1):
    """Code of the real-number model with the measured parameters."""
    output = spice_run.run_model(environment["directory"], dict(plusargs, ratio_mvv=ratio_mvv, short=short))
    figures = measure.parse_figures(output)
    if "model_code" not in figures:
        raise measure.MeasurementError("model printed no code")
    return figures


def read_conversion_table(path):
    """The conversion's wrdata file, with y1 and y2 as differences of their outputs."""
    table = measure.read_table(path, CONVERSION_COLUMNS)
    table["y1"] = table["y1p"] - table["y1n"]
    table["y2"] = table["y2p"] - table["y2n"]
    return table


def cycle_origin(cycle):
    return (spice_run.FIRST_CYCLE_EDGE + 64 * cycle) * measure.PERIOD + spice_run.PHASE_DELAY


def cycle_index(when):
    return int(np.floor((when - spice_run.PHASE_DELAY) / measure.PERIOD - spice_run.FIRST_CYCLE_EDGE) // 64)


def common_mode_figures(table, strobes):
    """Output common modes against VCM at the strobes after warm-up, and VCM's largest dip."""
    converting = [when for when in strobes if cycle_index(when) >= WARMUP_CYCLES]
    errors = {name: measure.common_mode_error(table["time"], table[f"{name}p"], table[f"{name}n"], table["vcm"],
                                              converting)
              for name in ("y1", "y2")}
    last = cycle_index(table["time"][-1]) - 1
    if last < WARMUP_CYCLES:
        raise measure.MeasurementError("the run ends before the conversion's first cycle")
    window = [(cycle_origin(last) + SETTLED_PERIODS[0] * measure.PERIOD,
               cycle_origin(last) + SETTLED_PERIODS[1] * measure.PERIOD)]
    settled = measure.settled_level(table["time"], table["vcm"], window)
    dip, when = measure.largest_excursion(table["time"], table["vcm"], settled, RESET_END)
    log(f"VCM settled at {settled:.4f} V over cycle {last}, largest distance {dip * 1e3:.2f} mV "
        f"at {when * 1e6:.3f} us (cycle {cycle_index(when)}, period "
        f"{(when - cycle_origin(cycle_index(when))) / measure.PERIOD:.1f})")
    log(f"common mode against VCM at {len(converting)} strobes: y1 {errors['y1'] * 1e3:.2f} mV, "
        f"y2 {errors['y2'] * 1e3:.2f} mV")

    # print each loop's error at every strobe, warm-up included
    offsets = {name: measure.common_mode_offsets(table["time"], table[f"{name}p"], table[f"{name}n"], table["vcm"],
                                                 strobes)
               for name in ("y1", "y2")}
    vcm = measure.sample(table["time"], table["vcm"], np.asarray(strobes) - 1e-9)
    for index, when in enumerate(strobes):
        log(f"strobe of cycle {cycle_index(when) - WARMUP_CYCLES:+d}: y1 common mode {offsets['y1'][index] * 1e3:+.2f} mV, "
            f"y2 common mode {offsets['y2'][index] * 1e3:+.2f} mV, VCM {(vcm[index] - settled) * 1e3:+.2f} mV "
            f"from settled")

    # the same dip over the conversion's own cycles, warm-up left out
    converting_dip, _ = measure.largest_excursion(table["time"], table["vcm"], settled, cycle_origin(WARMUP_CYCLES))
    return {"cm_error_y1": errors["y1"], "cm_error_y2": errors["y2"], "vcm_settled": settled, "vcm_dip": dip,
            "vcm_dip_converting": converting_dip}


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
    table = read_conversion_table(directory / "conversion.txt")
    strobes = measure.rising_edges(table["time"], table["strobe"], environment["vdd"] / 2)
    spice_run.check_schedule(strobes, STROBE_PERIOD)
    errors = measure.decision_errors(table["time"], table["y1"] + table["y2"], table["decision"], strobes,
                                     environment["vdd"])
    common_mode = common_mode_figures(table, strobes)
    for when, value in errors:
        log(f"decision against the input: strobe at {when * 1e6:.3f} us, y1 + y2 = {value * 1e3:+.2f} mV")
    return {
        "decision_errors": len(errors),
        "strobes": len(strobes),
        "code": codes[0],
        "peak_y1": float(np.max(np.abs(table["y1"]))),
        "peak_y2": float(np.max(np.abs(table["y2"]))),
        **common_mode,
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

    # Run the transistor conversion, with the controller as built, in a folder of its
    # own beside the block runs for the model, since neither needs the other.
    transistor_environment = frontend.in_subfolder(environment, "transistor")
    spice_run.compile_verilog(transistor_environment["directory"], spice_run.COSIM_SOURCES, "eb_cosim.vvp")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transistor_run = pool.submit(transistor_code, transistor_environment, ratio_mvv, span_bit, start)
        terms, gains = characterise(environment, span_mvv)
        plusargs = model_parameters(span_mvv, terms, gains)
        slope, offset_mvv = frontend_line(terms, span_mvv)
        model = model_code(environment, ratio_mvv, plusargs)
        transistor = transistor_run.result()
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
    print(f"characterisation_seconds = {terms['seconds']:.1f}")
    print(f"decision_errors = {transistor['decision_errors']}")
    print(f"cm_error_mv = {max(transistor['cm_error_y1'], transistor['cm_error_y2']) * 1e3:.3f}")
    print(f"cm_error_y1_mv = {transistor['cm_error_y1'] * 1e3:.3f}")
    print(f"cm_error_y2_mv = {transistor['cm_error_y2'] * 1e3:.3f}")
    print(f"vcm_dip_mv = {transistor['vcm_dip'] * 1e3:.3f}")
    print(f"vcm_dip_converting_mv = {transistor['vcm_dip_converting'] * 1e3:.3f}")
    print(f"vcm_settled_v = {transistor['vcm_settled']:.5f}")
    print(f"strobes = {transistor['strobes']}")
    print(f"transistor_seconds = {transistor['seconds']:.1f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
