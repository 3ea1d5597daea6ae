"""easbridge integral nonlinearity of the model at 256 cycles"""

import numpy as np

import conversion
import measure
import spice_run
from spice_run import log

CYCLES = 256
SPAN_MVV = 10
POINTS = np.linspace(-SPAN_MVV, SPAN_MVV, 41)


def inl_percent(ratios, codes, cycles, full_scale):
    """Largest deviation of the converted ratio from its best straight line, in % of the span."""
    ratios = np.asarray(ratios, dtype=float)
    if len(ratios) != len(codes) or len(ratios) < 3:
        raise measure.MeasurementError("linearity needs at least three matching points")
    converted = measure.code_to_ratio(codes, cycles, full_scale)
    slope, intercept = np.polyfit(ratios, converted, 1)
    residual = converted - (slope * ratios + intercept)
    span = ratios.max() - ratios.min()
    return 100.0 * np.max(np.abs(residual)) / span, ratios[np.argmax(np.abs(residual))]


def main():
    environment = spice_run.signoff_environment()
    directory = environment["directory"]
    spice_run.prepare(directory)
    spice_run.compile_verilog(directory, spice_run.MODEL_SOURCES, "eb_model.vvp")
    plusargs, _, _ = conversion.characterise(environment, 0)

    # sweep the model over the narrow span
    codes = []
    for ratio in POINTS:
        codes.append(conversion.model_code(environment, ratio, plusargs, short=0)["model_code"])
    log("codes: " + " ".join(f"{code:.0f}" for code in codes))
    inl, where = inl_percent(POINTS, codes, CYCLES, measure.FULL_SCALE_MVV[SPAN_MVV])
    print(f"inl_pct = {inl:.5f}")
    print(f"inl_at_mvv = {where:.2f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
