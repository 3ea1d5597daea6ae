"""easbridge input-referred noise estimate at 256 cycles"""

import math

import numpy as np

import conversion
import measure
import spice_run
from spice_run import log

BOLTZMANN = 1.380649e-23
CYCLES = 256
SPAN_MVV = 10
# 256-cycle model conversions, one for each seed, at a ratio away from the idle tones of zero
NOISE_SEEDS = tuple(range(101, 613))
NOISE_RATIO_MVV = 1.3
LOAD_PER_SIDE = 1.0e-12
SWITCH_OHMS = 10e3


def mim_capacitance(width_um, length_um):
    """cap_cmim value from the kit's area and perimeter terms."""
    return 1.5e-15 * width_um * length_um + 40e-18 * 2.0 * (width_um + length_um)


def subcircuits(text):
    """Subcircuits of a SPICE text: name to (ports, element lines), continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            circuits[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append(line)
    return circuits


def mim_units(circuits, name, nets=None, prefix=""):
    """Every cap_cmim of a subcircuit, flattened, as (top net, bottom net, capacitance).

    Inner nets are named as the extraction names them, instance and net joined by '_'.
    """
    if name not in circuits:
        raise measure.MeasurementError(f"no subcircuit {name} in the netlist")
    ports, body = circuits[name]
    nets = nets or {port: port for port in ports}
    units = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        values = {word.split("=")[0].lower(): word.split("=")[1] for word in words if "=" in word}
        pins = [word.lower() for word in words[1:] if "=" not in word]
        model = pins.pop()
        mapped = [nets.get(pin, prefix + pin) for pin in pins]
        if model == "cap_cmim":
            units.append((mapped[0], mapped[1], mim_capacitance(length_um(values["w"]), length_um(values["l"]))))
        elif model in circuits:
            child = dict(zip(circuits[model][0], mapped))
            units += mim_units(circuits, model, child, prefix + words[0].lower() + "_")
    return units


def length_um(text):
    """A SPICE length such as 6.4u or 6.4e-6, in um."""
    text = text.lower().strip("{}")
    if text.endswith("u"):
        return float(text[:-1])
    return float(text) * 1e6


def capacitance_between(units, top, bottoms):
    """Summed capacitance of the units from one top-plate net to any of the bottom-plate nets."""
    total = sum(value for first, second, value in units if first == top and second in bottoms)
    if total <= 0.0:
        raise measure.MeasurementError(f"no capacitor units from {top} to {', '.join(sorted(bottoms))}")
    return total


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


def code_noise_uv(codes, vex, span_mvv, cycles):
    """Rms spread of a set of codes of one input, referred to the bridge output in uV."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 8 or not np.all(np.isfinite(codes)):
        raise measure.MeasurementError("the noise estimate needs eight or more finite codes")
    if not vex > 0.1:
        raise measure.MeasurementError(f"excitation {vex} V is not plausible")
    middle = cycles * (cycles + 1) / 4.0
    mvv_per_code = measure.FULL_SCALE_MVV[span_mvv] / middle
    return float(np.std(codes, ddof=1)) * mvv_per_code * vex * 1e3


def main():
    environment = spice_run.signoff_environment()
    directory = environment["directory"]
    spice_run.prepare(directory)
    spice_run.compile_verilog(directory, spice_run.MODEL_SOURCES, "eb_model.vvp")
    temperature = spice_run.parameter("temp") + 273.15

    # capacitor units of the front end as the netlist gives it
    units = mim_units(subcircuits(environment["netlist"].read_text()), "eb_frontend")
    c_sample = (capacitance_between(units, "topp", {"inp"})
                + capacitance_between(units, "xsampler_topp_b", {"xsampler_inp_b"}))
    c_reference = capacitance_between(units, "topp", {"xsampler_refp"})
    c_autozero = capacitance_between(units, "xint1_xnetwork_vg1p", {"xint1_gaten"})
    c_feedback = capacitance_between(units, "xint1_xnetwork_vg1p", {"xint1_xnetwork_platep"})
    log(f"{len(units)} capacitor units: Cs {c_sample * 1e12:.3f} pF, Cref {c_reference * 1e15:.1f} fF, "
        f"C_AZ {c_autozero * 1e12:.3f} pF, Cf1 {c_feedback * 1e12:.3f} pF")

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

    # one cycle's parts, and their closed-form decimation
    per_cycle, parts = cycle_noise(temperature, c_sample, c_reference, c_feedback,
                                   figures["transfer_output_uv"] * 1e-6, figures["autozero_stored_uv"] * 1e-6)
    for name, value in parts.items():
        print(f"{name}_uv = {value * 1e6:.2f}")
    print(f"cycle_uv = {per_cycle * 1e6:.2f}")
    closed_form = per_cycle * math.sqrt(decimation_factor(CYCLES)) * 1e6

    # model with the same noise added at every transfer
    terms, gains = conversion.characterise(environment, SPAN_MVV)
    codes = []
    for seed in NOISE_SEEDS:
        plusargs = conversion.model_parameters(SPAN_MVV, terms, gains, noise_input_v=per_cycle, noise_seed=seed)
        codes.append(conversion.model_code(environment, NOISE_RATIO_MVV, plusargs, short=0)["model_code"])
    # the codes stay in the run folder for the datasheet's histogram
    with open(directory / "noise_conversions.csv", "w") as handle:
        handle.write("seed,code,cycles,span_mvv,vex_v\n")
        handle.writelines(f"{seed},{code:.0f},{CYCLES},{SPAN_MVV},{terms['vex']:.6f}\n"
                          for seed, code in zip(NOISE_SEEDS, codes))
    estimate = code_noise_uv(codes, terms["vex"], SPAN_MVV, CYCLES)
    log(f"model estimate from {len(codes)} conversions of {CYCLES} cycles at {NOISE_RATIO_MVV} mV/V: "
        f"{estimate:.3f} uV rms, standard error about {estimate / math.sqrt(2 * (len(codes) - 1)):.2f} uV; "
        f"closed form {closed_form:.3f} uV rms")
    print(f"noise_conversions = {len(codes)}")
    print(f"input_noise_uv = {estimate:.3f}")
    print(f"closed_form_noise_uv = {closed_form:.3f}")
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
