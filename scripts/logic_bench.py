"""Controller testbench and reset test in Icarus"""

import subprocess
import sys
import tempfile
import pathlib

import measure
from spice_run import ROOT, RunError, log

BENCHES = {
    "failures": ["rtl/eb_controller.sv", "model/eb_model.sv", "benches/logic/eb_controller_tb.sv"],
    "unknown_outputs": ["rtl/eb_controller.sv", "benches/logic/eb_reset_tb.sv"],
}

# The controller bench checks the controller around an ideal modulator, so every
# model parameter is given its ideal value here. Both front-end tables reach
# 80 mV/V, because the bench sets the next conversion's ratio, up to twice a
# span's limit, while the running one in the other span completes.
IDEAL_MODEL = {
    "ratio_mvv": 0.0,
    "vex": 1.2,
    "leak1": 1.0,
    "leak2": 1.0,
    "a2": 1.0,
    "noise_input_v": 0.0,
    "noise_seed": 1,
}
for span_name, full_scale in (("narrow", 1000.0 / 64.0), ("wide", 1000.0 / 16.0)):
    IDEAL_MODEL[f"frontend_{span_name}_points"] = 5
    IDEAL_MODEL[f"reference_{span_name}"] = 1.0
    for index, ratio in enumerate((-80.0, -40.0, 0.0, 40.0, 80.0)):
        IDEAL_MODEL[f"frontend_{span_name}_ratio{index}"] = ratio
        IDEAL_MODEL[f"frontend_{span_name}_input{index}"] = ratio / full_scale
IDEAL_MODEL.update({f"ota{number}_gain{index}": 1e9 for number in (1, 2) for index in range(9)})


def run_bench(figure, sources, directory):
    """Compile and run one testbench, returning its figure."""
    binary = directory / f"{figure}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog: {result.stderr.strip()}")
    log(f"running {sources[-1]}")
    plusargs = [f"+{name}={value}" for name, value in IDEAL_MODEL.items()]
    result = subprocess.run(["vvp", "-N", str(binary)] + plusargs, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not line.startswith(figure):
            log(line)
    figures = measure.parse_figures(result.stdout)
    if result.returncode != 0 or figure not in figures:
        raise RunError(f"{sources[-1]} gave no {figure}")
    return figures[figure]


def main():
    with tempfile.TemporaryDirectory() as folder:
        directory = pathlib.Path(folder)
        for figure, sources in BENCHES.items():
            print(f"{figure} = {run_bench(figure, sources, directory):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        log(f"error: {error}")
        sys.exit(1)
