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
# model parameter is given its ideal value here.
IDEAL_MODEL = {
    "ratio_mvv": 0.0,
    "vex": 1.2,
    "reference_gain": 1.0,
    "leak1": 1.0,
    "a2": 1.0,
    "gain_narrow": 1.0,
    "offset_narrow_mvv": 0.0,
    "gain_wide": 1.0,
    "offset_wide_mvv": 0.0,
}
IDEAL_MODEL.update({f"ota_gain{index}": 1e9 for index in range(9)})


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
