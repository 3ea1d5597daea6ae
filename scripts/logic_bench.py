"""Controller testbench and reset test in Icarus, on the RTL and on a gate netlist"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

import measure
from spice_run import ROOT, RTL_SOURCES, RunError, log

TESTBENCHES = {
    "failures": ["model/eb_model.sv", "benches/logic/eb_controller_tb.sv"],
    "unknown_outputs": ["benches/logic/eb_reset_tb.sv"],
}
TOP = "eb_controller"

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


def kit_folder(*parts):
    """A folder of the kit's standard cells; a missing kit is an error."""
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    folder = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    if not folder.is_dir():
        raise RunError(f"no kit folder {folder}")
    return folder


def synthesise(directory):
    """Map the RTL onto the kit's typical cells with Yosys; returns the netlist and its flip-flops."""
    liberty = kit_folder("lib") / "sg13g2_stdcell_typ_1p20V_25C.lib"
    netlist = directory / "eb_controller_netlist.v"
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        "read_slang " + " ".join(str(ROOT / source) for source in RTL_SOURCES),
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean",
        f"write_verilog -noattr {netlist}",
    ])
    log("synthesising the controller")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise RunError(f"yosys: {result.stderr.strip() or result.stdout.strip()}")
    cells = re.findall(r"^\s*(sg13g2_\w+)\s", netlist.read_text(), flags=re.MULTILINE)
    if not cells:
        raise RunError("the netlist has no kit cells")
    flip_flops = sum(1 for cell in cells if cell.startswith(("sg13g2_df", "sg13g2_sdf")))
    gates = sum(1 for cell in cells if cell.startswith("sg13g2_lgcp"))
    log(f"netlist: {len(cells)} cells, {flip_flops} flip-flops, {gates} clock gates")
    return netlist, flip_flops, gates


def run_bench(figure, sources, directory, name):
    """Compile and run one testbench, returning its figure."""
    binary = directory / f"{name}_{figure}.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog: {result.stderr.strip()}")
    log(f"running {pathlib.Path(sources[-1]).name} on the {name}")
    plusargs = [f"+{key}={value}" for key, value in IDEAL_MODEL.items()]
    result = subprocess.run(["vvp", "-N", str(binary)] + plusargs, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not line.startswith(figure):
            log(line)
    figures = measure.parse_figures(result.stdout)
    if result.returncode != 0 or figure not in figures:
        raise RunError(f"{sources[-1]} on the {name} gave no {figure}")
    return figures[figure]


def main():
    with tempfile.TemporaryDirectory() as folder:
        directory = pathlib.Path(folder)
        netlist, flip_flops, gates = synthesise(directory)
        cell_models = [kit_folder("verilog") / "sg13g2_udp.v", kit_folder("verilog") / "sg13g2_stdcell.v"]
        designs = {
            "rtl": [ROOT / source for source in RTL_SOURCES],
            "netlist": cell_models + [netlist],
        }
        totals = {figure: 0.0 for figure in TESTBENCHES}
        for name, design in designs.items():
            for figure, bench in TESTBENCHES.items():
                value = run_bench(figure, design + [ROOT / source for source in bench], directory, name)
                print(f"{name}_{figure} = {value:.0f}")
                totals[figure] += value
        for figure, value in totals.items():
            print(f"{figure} = {value:.0f}")
        print(f"flip_flops = {flip_flops}")
        print(f"clock_gates = {gates}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        log(f"error: {error}")
        sys.exit(1)
