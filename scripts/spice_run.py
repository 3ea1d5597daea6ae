"""ngspice and Icarus runs inside a signoff run folder"""

import fcntl
import hashlib
import os
import pathlib
import pickle
import re
import subprocess
import sys
import tempfile
import time

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ["PDK_ROOT"]) if os.environ.get("PDK_ROOT") else None
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
RTL_SOURCES = ["rtl/eb_clock_gate.sv", "rtl/eb_controller.sv"]
COSIM_SOURCES = RTL_SOURCES + ["benches/logic/eb_cosim.sv"]
MODEL_SOURCES = RTL_SOURCES + ["model/eb_model.sv", "benches/logic/eb_conversion_tb.sv"]


SURROUNDING_BLOCKS = ["eb_ota", "eb_bias", "eb_comparator", "eb_excite", "eb_drivers"]


class RunError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def signoff_environment():
    """The files and conditions that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("not started by signoff: missing " + ", ".join(missing))
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "directory": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def parameter(name):
    """A bench parameter that signoff passes as SIGNOFF_<NAME>; missing is an error."""
    key = "SIGNOFF_" + name.upper()
    text = os.environ.get(key)
    if text is None or not text.strip():
        raise RunError(f"missing bench parameter {key}")
    try:
        return float(text)
    except ValueError as error:
        raise RunError(f"bench parameter {key} is not a number: {text!r}") from error


def prepare(directory):
    """Write the run folder's ngspice start-up file."""
    directory.mkdir(parents=True, exist_ok=True)
    if PDK_ROOT is None:
        raise RunError("PDK_ROOT is not set")
    osdi_folder = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi_folder / name}" for name in OSDI]
    io_folder = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "spice"
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{io_folder}' )")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def compile_verilog(directory, sources, output, parameters=None):
    """Compile Verilog with Icarus into the run folder."""
    command = ["iverilog", "-g2012", "-o", str(directory / output)]
    command += [f"-P{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"iverilog failed: {result.stderr.strip()}")


def run_deck(directory, deck, name, environment, parameters, control=None):
    """Run one bench deck with the corner's models, cells and parameters.

    The control entries are text put into the .control block only, such as the
    options of a tran line.
    """
    lines = (ROOT / deck).read_text().splitlines()
    parameter_lines = [f".param {key} = {value}" for key, value in parameters.items()]
    substitutions = dict(parameters, **(control or {}))

    # ngspice expands no parameters inside .control, so put the values in as text
    in_control = False
    for index, line in enumerate(lines):
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            in_control = True
        elif keyword.startswith(".endc"):
            in_control = False
        elif in_control:
            for key, value in substitutions.items():
                line = line.replace("{" + key + "}", str(value))
            lines[index] = line

    # the last definition of a parameter wins, so the run's values go at the end
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    text = [lines[0], f".include {environment['header']}", f".include {environment['netlist']}"]
    text += surrounding_blocks(environment["netlist"].read_text())
    text += body + parameter_lines + [".end"]

    # A run that stops on a vanishing time step is repeated with a tighter relative
    # tolerance, then with half the largest step, then with trapezoidal integration.
    # Which settings gave the result is logged.
    retries = [("reltol 1e-4", tighter_tolerance), ("largest step halved", halve_step),
               ("trapezoidal integration", trapezoidal)]
    note = ""
    for attempt in range(len(retries) + 1):
        deck_path = directory / f"{name}.sp"
        deck_path.write_text("\n".join(text) + "\n")
        log(f"running {name} ({deck}){note}")
        with simulator_core():
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=directory, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (directory / f"{name}.log").write_text(output)
        stopped = "simulation(s) aborted" in output or "Timestep too small" in output
        if result.returncode == 0 and not stopped:
            return output
        if attempt == len(retries) or "Timestep too small" not in output:
            break
        label, change = retries[attempt]
        note += ", " + label
        text = [change(line) for line in text]
    raise RunError(f"ngspice failed on {name}, see {directory / (name + '.log')}")


def simulator_core():
    """Hold one of the machine's cores for an ngspice run, waiting while all are held.

    signoff hands each command bench one core, but a bench may start several runs side
    by side; the cores are counted across every bench on the machine, so the runs of all
    benches together never ask for more cores than there are.
    """
    folder = pathlib.Path(tempfile.gettempdir()) / "easbridge-ngspice-cores"
    folder.mkdir(exist_ok=True)
    count = len(os.sched_getaffinity(0))
    while True:
        for index in range(count):
            handle = open(folder / f"core{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        time.sleep(0.2)


def run_folder(directory):
    """The folder of the whole signoff run around one bench's run folder."""
    for parent in directory.parents:
        if parent.name == "spec":
            return parent.parent
    raise RunError(f"{directory} is not inside the spec folder of a signoff run")


def corner_header(environment):
    """The run's header without the parameters of its bench point.

    signoff's header names the corner and then the point's own variables, such as
    ratio_mvv=5 span_mvv=10, on its first line and sets each with a .param line. A run
    shared between benches takes its ratio and span from its own arguments, so those
    lines are left out and the header holds only the corner's models and conditions.
    """
    lines = environment["header"].read_text().splitlines()
    if not lines or not lines[0].startswith("* "):
        raise RunError(f"{environment['header']} has no title line naming its corner")
    names = [word.split("=")[0].lower() for word in lines[0][2:].split() if "=" in word]
    kept = [line for line in lines
            if not any(re.match(rf"\.param\s+{name}\s*=", line.strip(), re.I) for name in names)]
    path = environment["directory"] / "corner.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def without_comments(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def shared(environment, what, compute):
    """compute(environment), or its result from another bench of the same signoff run.

    The conversions, the linearity bench and the gain bench each need the front-end
    runs of their corner and span. Each such run is simulated once in a signoff run:
    its result is kept in the run's folder under a key made of what it runs, the
    corner's header and the netlist, and a lock makes a second bench wait for the
    first. Nothing is kept from one signoff run to the next.
    """
    environment = dict(environment, header=corner_header(environment))
    key_text = "\n".join([what, without_comments(environment["header"].read_text()),
                          without_comments(environment["netlist"].read_text())])
    key = hashlib.sha256(key_text.encode()).hexdigest()[:24]
    folder = run_folder(environment["directory"]) / "shared_runs"
    folder.mkdir(exist_ok=True)
    result_path = folder / f"{key}.pickle"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_path.exists():
            log(f"{what}: result of the run in {(folder / (key + '.txt')).read_text().strip()}")
            return pickle.loads(result_path.read_bytes())
        result = compute(environment)
        partial = result_path.with_suffix(".partial")
        partial.write_bytes(pickle.dumps(result))
        partial.rename(result_path)
        (folder / f"{key}.txt").write_text(f"{environment['directory']}\n")
        return result


def tighter_tolerance(line):
    """Set reltol to 1e-4 on an .option line, leave other lines alone."""
    if line.strip().lower().startswith(".option"):
        return re.sub(r"\breltol=\S+", "reltol=1e-4", line, flags=re.IGNORECASE)
    return line


def surrounding_blocks(netlist):
    """Includes of the schematic blocks around the front end that the netlist does not define.

    The drawn front end's own configuration lists that block alone, so the rest of
    the converter in its benches is simulated from the schematics.
    """
    defined = {line.split()[1].lower() for line in netlist.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    missing = [name for name in SURROUNDING_BLOCKS if name not in defined]
    if missing:
        log("schematics of " + ", ".join(missing) + " around the netlist's blocks")
    return [f".include {ROOT / 'cells' / (name + '.spice')}" for name in missing]


def trapezoidal(line):
    """Drop a gear method from an .option line, leave other lines alone."""
    if line.strip().lower().startswith(".option"):
        return re.sub(r"\s+method=gear\b", "", line, flags=re.IGNORECASE)
    return line


def halve_step(line):
    """Halve the step and any largest-step argument of a tran line, leave other lines alone."""
    words = line.split()
    if not words or words[0].lower() not in ("tran", ".tran"):
        return line
    # tran tstep tstop [tstart [tmax]] [uic]
    for index in (1, 4):
        if index < len(words):
            match = re.fullmatch(r"(\d+(?:\.\d+)?)([a-z]*)", words[index], re.IGNORECASE)
            if match:
                words[index] = f"{float(match.group(1)) / 2:g}{match.group(2)}"
    return " ".join(words)


# The controller's clock edges fall at whole periods, period 0 of the first cycle
# starts at edge 9, and a phase reaches the drivers' inputs 1.5 ns after its edge.
FIRST_CYCLE_EDGE = 9
PHASE_DELAY = 1.5e-9


def phase_windows(stop, start_period, end_period, before, after):
    """Time windows around one stretch of every cycle, in seconds, up to the stop time."""
    windows = []
    cycle = 0
    while True:
        origin = (FIRST_CYCLE_EDGE + 64 * cycle) * measure.PERIOD + PHASE_DELAY
        start = origin + start_period * measure.PERIOD - before
        end = origin + end_period * measure.PERIOD + after
        if end >= stop:
            return windows
        windows.append((start, end))
        cycle += 1


def forced_points(windows_and_steps):
    """Lines of a dummy PWL source with a corner every step inside each window.

    ngspice lands a time point on every corner, so inside the windows the step
    cannot exceed the given one.
    """
    windows = sorted((start, end, step) for windows, step in windows_and_steps for start, end in windows)
    points = ["0 0"]
    last = 0.0
    for start, end, step in windows:
        if start <= last:
            raise RunError("forced time-point windows overlap")
        count = int(round((end - start) / step))
        for index in range(count + 1):
            points.append(f"{start + index * step:.12e} {1e-3 if index % 2 else 0}")
        last = start + (count + 1) * step
        points.append(f"{last:.12e} 0")
    lines = ["vforce forced 0 pwl("]
    lines += ["+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    lines += ["+ )", "rforce forced 0 1meg"]
    return "\n".join(lines) + "\n"


def check_schedule(edges, period, tolerance=1e-9):
    """Edges of a phase of the run fall where phase_windows expects them."""
    for edge in edges:
        offset = (edge - PHASE_DELAY) / measure.PERIOD - FIRST_CYCLE_EDGE - period
        cycles = round(offset / 64.0)
        if abs(offset - 64.0 * cycles) * measure.PERIOD > tolerance:
            raise measure.MeasurementError(f"phase edge at {edge * 1e6:.4f} us is off the expected clock schedule")


def run_model(directory, plusargs):
    """Run the real-number model with the controller and return its output."""
    command = ["vvp", "-N", str(directory / "eb_model.vvp")] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=directory)
    (directory / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError("model run failed")
    return result.stdout


def run_command(main):
    """Run a bench command; a failed run or measurement exits with status 1."""
    try:
        sys.exit(main())
    except (RunError, measure.MeasurementError) as error:
        log(f"error: {error}")
        sys.exit(1)
