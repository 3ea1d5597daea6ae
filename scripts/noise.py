"""easbridge input-referred noise estimate at 256 cycles"""

import math
import re

import measure
import spice_run
from spice_run import ROOT, log

BOLTZMANN = 1.380649e-23
CYCLES = 256
INPUT_UNITS = 64
REFERENCE_UNITS = 1
LOAD_PER_SIDE = 1.0e-12
SWITCH_OHMS = 10e3


def mim_capacitance(width_um, length_um):
    """cap_cmim value from the kit's area and perimeter terms."""
    return 1.5e-15 * width_um * length_um + 40e-18 * 2.0 * (width_um + length_um)


def instance_capacitance(text, instance):
    """Capacitance of one cap_cmim instance of a netlist."""
    match = re.search(rf"^{instance}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.MULTILINE)
    if not match:
        raise measure.MeasurementError(f"no cap_cmim instance {instance}")
    return mim_capacitance(float(match.group(1)), float(match.group(2)))


def decimation_factor(cycles):
    """Variance of the cascade-of-integrators average relative to one cycle."""
    return 2.0 * (2 * cycles + 1) / (3.0 * cycles * (cycles + 1))


def cycle_noise(temperature_k, c_sample, c_reference, c_feedback, transfer_output, autozero_stored):
    """Input-referred noise of one cycle, in V rms, and its parts."""
    thermal = 2.0 * BOLTZMANN * temperature_k / c_sample
    parts = {
        "sampling": thermal,
        "transfer_path": thermal,
        "ota_transfer": (transfer_output * c_feedback / c_sample) ** 2,
        "autozero": (autozero_stored * (c_sample + c_reference) / c_sample) ** 2,
    }
    return math.sqrt(sum(parts.values())), {name: math.sqrt(value) for name, value in parts.items()}


def main():
    environment = spice_run.signoff_environment()
    directory = environment["directory"]
    spice_run.prepare(directory)
    temperature = spice_run.parameter("temp") + 273.15

    # capacitors of the schematic
    sampler = environment["netlist"].read_text()
    integrator = (ROOT / "cells" / "eb_int1.spice").read_text()
    unit = instance_capacitance(sampler, "xu0")
    c_sample = INPUT_UNITS * unit
    c_reference = REFERENCE_UNITS * unit
    c_autozero = instance_capacitance(integrator, "xcazp")
    c_feedback = instance_capacitance(integrator, "xcf1p")
    log(f"Cs {c_sample * 1e12:.3f} pF, Cref {c_reference * 1e15:.1f} fF, C_AZ {c_autozero * 1e12:.3f} pF, "
        f"Cf1 {c_feedback * 1e12:.3f} pF")

    # OTA noise in both configurations
    parameters = {
        "c_az": f"{c_autozero:.4e}",
        "c_f1": f"{c_feedback:.4e}",
        "c_in": f"{c_sample + c_reference:.4e}",
        "c_load": f"{LOAD_PER_SIDE:.4e}",
        "r_switch": f"{SWITCH_OHMS:.4e}",
    }
    figures = measure.parse_figures(
        spice_run.run_deck(directory, "benches/ota_noise.sp", "ota_noise", environment, parameters))
    if "transfer_output_uv" not in figures or "autozero_stored_uv" not in figures:
        raise measure.MeasurementError("the OTA noise run printed no totals")

    # combine and decimate
    per_cycle, parts = cycle_noise(temperature, c_sample, c_reference, c_feedback,
                                   figures["transfer_output_uv"] * 1e-6, figures["autozero_stored_uv"] * 1e-6)
    for name, value in parts.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"cycle_uv = {per_cycle * 1e6:.2f}")
    print(f"input_noise_uv = {per_cycle * math.sqrt(decimation_factor(CYCLES)) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
