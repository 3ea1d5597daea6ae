"""Controller through the stock flow"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
import measure  # noqa: E402

# The flow's own lvs target fails as installed, so the flow stops at finish.
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
THREADS = 2
TESTBENCH = "benches/logic/eb_controller_tb.sv"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


class FlowError(Exception):
    pass


def log(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    path = pathlib.Path(value)
    if not path.is_dir():
        raise FlowError(f"{name} names no folder: {value}")
    return path


def output_folder(flow_home):
    """The folder named on the command line, else the sign-off run folder."""
    if len(sys.argv) > 1:
        name = sys.argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        name = os.environ["SIGNOFF_DIR"]
    else:
        raise FlowError("name an output folder, or run as a bench with SIGNOFF_DIR set")
    folder = pathlib.Path(name).resolve()
    within = [folder, *folder.parents]
    if (ROOT in within and ROOT / "build" not in within) or flow_home.resolve() in within:
        raise FlowError(f"{folder} is in the source tree or the flow's own folder, so use one under build/")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_logged(command, log_path, cwd, environment=None):
    """Run one command with its output in a log, and show the log's end on failure."""
    with open(log_path, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        for line in tail:
            log(f"  {line}")
        raise FlowError(f"{command[0]} failed, see {log_path}")


def run_stages(flow_home, work):
    """Run the stock flow's stages one after another."""
    for index, stage in enumerate(STAGES, start=1):
        log(f"stage {index} of {len(STAGES)}: {stage}")
        command = [
            "make", "-f", str(flow_home / "Makefile"),
            f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}",
            f"PROJECT_ROOT={ROOT}",
            f"FLOW_DIR={FLOW_DIR}",
            stage,
        ]
        run_logged(command, work / f"make_{stage}.log", work)


def last_count(pattern, text, source):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"{source} gives no count for {pattern}")
    return int(found[-1])


def count_violations(reports, route_log):
    """Routing DRC violations plus antenna violations from the flow's reports."""
    drc_report = reports / "5_route_drc.rpt"
    antenna_report = reports / "drt_antennas.log"
    for path in (drc_report, antenna_report, route_log):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # The reports list violations only, so an empty one must match a count of zero in the log.
    drc = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    route_text = route_log.read_text()
    logged_drc = last_count(r"Number of violations = (\d+)", route_text, route_log)
    if drc != logged_drc:
        raise FlowError(f"{drc_report} lists {drc} violations and {route_log} counts {logged_drc}")
    antenna = last_count(r"ANT-0002\] Found (\d+) net violations", route_text, route_log)
    antenna_text = antenna_report.read_text().strip()
    if (antenna == 0) != (antenna_text == ""):
        raise FlowError(f"{antenna_report} does not agree with {antenna} antenna violations in {route_log}")

    log(f"routing DRC violations {drc}, antenna violations {antenna}")
    return drc + antenna


def testbench_instance():
    """Instance name of the controller in the testbench."""
    text = (ROOT / TESTBENCH).read_text()
    found = re.findall(r"^\s*eb_controller\b\s*(?:#\s*\(.*?\)\s*)?(\w+)\s*\(", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise FlowError(f"{TESTBENCH} must instantiate eb_controller once")
    return found[0]


def simulate_activity(netlist, pdk_root, folder):
    """Run the controller testbench on the routed netlist and dump the controller's nets."""
    instance = testbench_instance()
    sources = [ROOT / source for source in logic_bench.TESTBENCHES["failures"]]
    if ROOT / TESTBENCH not in sources:
        raise FlowError(f"the logic bench no longer runs {TESTBENCH}")
    dump = folder / "activity_dump.v"
    vcd = folder / "activity.vcd"
    dump.write_text(
        "// Generated by flow/run_flow.py to dump the routed controller's nets\n"
        "module activity_dump;\n"
        f'  initial begin\n    $dumpfile("{vcd}");\n    $dumpvars(0, eb_controller_tb.{instance});\n  end\n'
        "endmodule\n"
    )

    # compile the netlist after the testbench so that it takes the testbench's time unit
    models = pdk_root / CELL_MODELS
    binary = folder / "activity.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "eb_controller_tb", "-s", "activity_dump"]
    command += [str(source) for source in sources]
    command += [str(dump), str(netlist), str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")]
    run_logged(command, folder / "activity_compile.log", folder)

    # run with the ideal modulator of the logic bench
    log(f"simulating {TESTBENCH} on the routed netlist")
    plusargs = [f"+{name}={value}" for name, value in logic_bench.IDEAL_MODEL.items()]
    result = subprocess.run(["vvp", "-N", str(binary)] + plusargs, cwd=folder, capture_output=True, text=True)
    (folder / "activity_run.log").write_text(result.stdout + result.stderr)
    figures = measure.parse_figures(result.stdout)
    if result.returncode != 0 or "failures" not in figures:
        raise FlowError(f"the testbench gave no failure count on the netlist, see {folder / 'activity_run.log'}")
    if figures["failures"] != 0:
        raise FlowError(f"the testbench failed {figures['failures']:.0f} times on the routed netlist")
    if not vcd.is_file():
        raise FlowError(f"{vcd} was not written")
    return vcd, f"eb_controller_tb/{instance}"


def report(mode, settings, folder):
    """Time or measure the routed design in an OpenROAD session of its own."""
    environment = dict(os.environ, **settings, REPORT_MODE=mode)
    log_path = folder / f"report_{mode}.log"
    command = ["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(FLOW_DIR / "report.tcl")]
    run_logged(command, log_path, folder, environment)
    figures = measure.parse_figures(log_path.read_text())
    expected = {
        "setup": ["setup_slack_ns"],
        "hold": ["hold_slack_ns"],
        "power": ["power_uw", "flip_flops", "cells", "area_um2"],
    }
    for name in expected[mode]:
        if name not in figures:
            raise FlowError(f"{log_path} gives no {name}")
    return figures


def main():
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    folder = output_folder(flow_home)
    work = folder / "orfs"
    work.mkdir(exist_ok=True)

    run_stages(flow_home, work)

    # find the routed design and its reports
    subpath = pathlib.Path("ihp-sg13g2") / "eb_controller" / "base"
    results = work / "results" / subpath
    reports = work / "reports" / subpath
    logs = work / "logs" / subpath
    for name in ["6_final.odb", "6_final.spef", "6_final.v"]:
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    violations = count_violations(reports, logs / "5_2_route.log")

    # simulate the testbench for activity
    vcd, scope = simulate_activity(results / "6_final.v", pdk_root, folder)

    # time and measure at one Liberty corner a session
    platform_lib = flow_home / "platforms" / "ihp-sg13g2" / "lib"
    common = {
        "REPORT_ODB": str(results / "6_final.odb"),
        "REPORT_SPEF": str(results / "6_final.spef"),
        "REPORT_SDC": str(FLOW_DIR / "eb_controller.sdc"),
    }
    log("timing setup at the slow corner")
    setup = report("setup", dict(common, REPORT_LIBERTY=str(platform_lib / LIBERTY["slow"])), folder)
    log("timing hold at the fast corner")
    hold = report("hold", dict(common, REPORT_LIBERTY=str(platform_lib / LIBERTY["fast"])), folder)
    log("power at the typical corner")
    power = report(
        "power",
        dict(common, REPORT_LIBERTY=str(platform_lib / LIBERTY["typical"]), REPORT_VCD=str(vcd), REPORT_SCOPE=scope),
        folder,
    )

    print(f"setup_slack_ns = {setup['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {hold['hold_slack_ns']:.3f}")
    print(f"violations = {violations}")
    print(f"power_uw = {power['power_uw']:.3f}")
    print(f"flip_flops = {power['flip_flops']:.0f}")
    print(f"cells = {power['cells']:.0f}")
    print(f"area_um2 = {power['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        log(f"error: {error}")
        sys.exit(1)
