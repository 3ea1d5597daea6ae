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


def run_bench(figure, sources, directory):
    """Compile and run one testbench, returning its figure."""
    binary = directory / f"{figure}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog: {result.stderr.strip()}")
    log(f"running {sources[-1]}")
    result = subprocess.run(["vvp", "-N", str(binary)], capture_output=True, text=True)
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
