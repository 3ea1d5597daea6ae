"""easbridge analog power in continuous conversion"""

import numpy as np

import measure
import spice_run
from frontend import WARMUP_CYCLES
from spice_run import log

AVERAGED_CYCLES = 2


def average_power(table, vdd, cycles, column="current"):
    """Mean power from the rail of a current column over whole cycles ending at the last end of transfer."""
    ends = measure.falling_edges(table["time"], table["transfer1"], vdd / 2)
    if len(ends) < cycles + 1:
        raise measure.MeasurementError(f"{len(ends)} transfers, {cycles + 1} needed")
    start, stop = ends[-1 - cycles], ends[-1]
    mask = (table["time"] >= start) & (table["time"] <= stop)
    time, current = table["time"][mask], table[column][mask]
    charge = np.trapezoid(current, time)
    power = vdd * charge / (stop - start)
    if not power > 0.0:
        raise measure.MeasurementError(f"mean power {power:.3e} W of {column} is not above zero")
    return power


def main():
    environment = spice_run.signoff_environment()
    directory = environment["directory"]
    spice_run.prepare(directory)
    spice_run.compile_verilog(directory, spice_run.COSIM_SOURCES, "eb_cosim.vvp")
    stop = 4.0e-6 + (WARMUP_CYCLES + AVERAGED_CYCLES + 1) * measure.CYCLE
    parameters = {
        "ratio_mvv": 5.0,
        "span_bit": 0,
        "period": f"{measure.PERIOD:.9e}",
        "supply_start": "{vdd}",
        "stop_time": f"{stop:.9e}",
    }
    spice_run.run_deck(directory, "benches/power.sp", "power", environment, parameters)
    table = measure.read_table(directory / "power.txt", ["current", "transfer1", "package_current"])
    # the package inductor's branch current runs into the chip
    table["bridge_current"] = -table["package_current"]
    power = average_power(table, environment["vdd"], AVERAGED_CYCLES)
    # the part of it that the rail sends through the excitation switch into the bridge
    bridge = average_power(table, environment["vdd"], AVERAGED_CYCLES, "bridge_current")
    if not bridge < power:
        raise measure.MeasurementError(f"bridge power {bridge:.3e} W is not below the supply's {power:.3e} W")
    log(f"analog power {power * 1e6:.3f} uW over {AVERAGED_CYCLES} cycles, {bridge * 1e6:.3f} uW of it into the bridge")
    print(f"analog_uw = {power * 1e6:.4f}")
    print(f"bridge_uw = {bridge * 1e6:.4f}")
    print(f"converter_uw = {(power - bridge) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
