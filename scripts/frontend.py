"""easbridge front-end offset and supply benches"""

import concurrent.futures
import sys
import time

import numpy as np

import measure
import spice_run
from spice_run import log

WARMUP_CYCLES = 4
# Two warm-up cycles let autozero settle from the operating point and keep these runs short.
CHARACTERISATION_WARMUP = 2
FRONTEND_COLUMNS = ["y1", "y2", "vex", "transfer1", "integrate2"]
SPANS = (10, 40)
# inputs at the edges of each span's range, 64% of full scale
GAIN_INPUT_MVV = {10: 10.0, 40: 40.0}

# At the run's usual steps the bridge outputs overshoot by a numerical error of up
# to 1.5% while the input capacitors sample, so the step is held to 2 ns from the
# start of the excitation (period 6) until 20 ns after the share switch opens (7).
SAMPLING_STEP = 2e-9
TRANSFER_END_PERIOD = 24


def sampling_windows(stop):
    """Windows of forced time points through the sampling of every cycle."""
    return spice_run.phase_windows(stop, 6.0, 7.0, 2e-9, 20e-9)


def characterise_frontend(environment, ratio_mvv, span_bit, name, vdd=None, extra=None):
    """Integrator steps of two conversion cycles with forced decisions."""
    directory = environment["directory"]
    spice_run.compile_verilog(directory, spice_run.COSIM_SOURCES, "eb_cosim.vvp",
                              {"eb_cosim.WARMUP_CYCLES": CHARACTERISATION_WARMUP})
    start = 4.0e-6 + CHARACTERISATION_WARMUP * measure.CYCLE
    parameters = {
        "ratio_mvv": ratio_mvv,
        "span_bit": span_bit,
        "period": f"{measure.PERIOD:.9e}",
        "comp_flip": f"{start + 1.5 * measure.CYCLE:.9e}",
        # stop once y1 has been read after the third transfer
        "stop_time": f"{start + (2.0 + 44.0 / 64.0) * measure.CYCLE:.9e}",
    }
    if vdd is not None:
        parameters["vdd"] = vdd
    # the rail starts at its final value, after any change of vdd above
    parameters["supply_start"] = "{vdd}"
    parameters.update(extra or {})
    (directory / "forced_points.inc").write_text(
        spice_run.forced_points([(sampling_windows(float(parameters["stop_time"])), SAMPLING_STEP)]))
    spice_run.run_deck(directory, "benches/frontend.sp", name, environment, parameters)
    table = measure.read_table(directory / "frontend.txt", FRONTEND_COLUMNS)
    (directory / "frontend.txt").rename(directory / f"{name}.txt")
    terms = frontend_cycles(table, environment["vdd"], CHARACTERISATION_WARMUP)
    log(f"{name}: y1 {terms['y1']}, held {terms['y1_held']}, vex {terms['vex']:.4f} V")
    return terms


def frontend_cycles(table, vdd, warmup):
    """Input and reference terms from the three cycles after warm-up.

    Each cycle is found by the end of its transfer (period 24). Integrator 1 is read
    where integrator 2 ends its sampling and, held, in the next cycle's period 7.5 just
    before the next transfer, and the excitation just before sampling ends.
    """
    ends = measure.falling_edges(table["time"], table["transfer1"], vdd / 2)
    if len(ends) < warmup + 3:
        raise measure.MeasurementError(f"{len(ends)} transfers, expected {warmup + 3}")
    spice_run.check_schedule(ends, TRANSFER_END_PERIOD)
    cycle_ends = ends[warmup:warmup + 3]
    y1 = measure.sample(table["time"], table["y1"], cycle_ends + 16.5 * measure.PERIOD)
    y1_held = measure.sample(table["time"], table["y1"], cycle_ends[:2] + 47.5 * measure.PERIOD)
    vex = float(measure.sample(table["time"], table["vex"], cycle_ends[1] - 17.1 * measure.PERIOD)[0])
    # Take each step across its transfer alone, from the value held just before it.
    # What integrator 1 loses between cycles is its leakage, which the model takes apart.
    steps = [y1[1] - y1_held[0], y1[2] - y1_held[1]]
    input_term, reference_term = measure.frontend_terms(steps, vex)
    return {
        "table": table,
        "transfer_ends": cycle_ends,
        "input_term": input_term,
        "reference_term": reference_term,
        "y1": y1,
        "y1_held": y1_held,
        "vex": vex,
    }


# Front-end table of one run a span. The first cycle after warm-up has no
# reference charge, and its step differed from the input term of the cycles with
# reference by 0.03% of full scale in a tt run, so it only leads in. Seven forced
# cycles then solve for seven unknowns: five input terms, the reference term and
# the transfer loss. Zero is taken three times, with both signs and from two
# states of y1, and every other ratio once, the signs alternating so that y1
# stays within 40 mV of zero.
TABLE_SCHEDULE = ((0.0, 0), (0.0, +1), (0.0, -1), (1.0, +1), (-1.0, -1), (0.5, +1), (-0.5, -1), (0.0, -1))
TABLE_COLUMNS = ["y1", "y2", "vex", "transfer1"]
# ratio and decision change in period 32, far from the excitation and the strobe
STEP_PERIOD = 32
STEP_EDGE = 10e-9


def table_steps(schedule, limit_mvv, warmup, vdd, arm_scales):
    """PWL sources of the bridge imbalance, arm scale and forced decisions of a table run.

    Each level holds from period 32 of the cycle before its own, so the bridge
    takes it at the next excitation and the comparator at the strobe before the
    cycle whose reference it sets. A sign of +1 subtracts the reference, and each
    cycle scales the arms' resistance by its own factor.
    """
    if len(arm_scales) != len(schedule) or not all(scale > 0.0 for scale in arm_scales):
        raise measure.MeasurementError("a table run needs a positive arm scale for every cycle")
    if schedule[0][1] != 0 or any(sign not in (-1, +1) for _, sign in schedule[1:]):
        raise measure.MeasurementError("a table run starts without reference and forces every later cycle")

    def origin(cycle):
        return (spice_run.FIRST_CYCLE_EDGE + 64 * (warmup + cycle)) * measure.PERIOD + spice_run.PHASE_DELAY

    def pwl(levels):
        points = [(0.0, levels[0])]
        for cycle in range(1, len(levels)):
            change = origin(cycle - 1) + STEP_PERIOD * measure.PERIOD
            points += [(change, levels[cycle - 1]), (change + STEP_EDGE, levels[cycle])]
        return " ".join(f"{when:.12e} {level:.9g}" for when, level in points)

    imbalance = [fraction * limit_mvv / 1000.0 for fraction, _ in schedule]
    comp = [0.0] + [vdd if sign > 0 else 0.0 for _, sign in schedule[1:]]
    return (f"vimbalance imbalance 0 pwl({pwl(imbalance)})\n"
            f"varm arm_scale 0 pwl({pwl(list(arm_scales))})\n"
            f"vcomp comp_source 0 pwl({pwl(comp)})\n")


def table_cycles(table, vdd, warmup, schedule, limit_mvv):
    """Input terms at each ratio of a table run, its reference term and the integrators' leakage.

    Each cycle is found by the end of its transfer (period 24). Its transfer runs
    from y1 held in period 7.5 to y1 in period 40.5, and integrator 2's integration
    from period 41.5 to period 59. A transfer loses a fraction of the state that it
    starts from, as an integration does of y2, and each integrator keeps a fraction
    of its state, plus an offset, between those readings. The model's leak1 and
    leak2 are the fractions kept over a whole cycle, and integrator 1's offset
    between transfers joins the input terms.
    """
    count = len(schedule)
    ends = measure.falling_edges(table["time"], table["transfer1"], vdd / 2)
    if len(ends) < warmup + count:
        raise measure.MeasurementError(f"{len(ends)} transfers, expected {warmup + count}")
    spice_run.check_schedule(ends, TRANSFER_END_PERIOD)
    ends = ends[warmup:warmup + count]
    period = measure.PERIOD
    y1_before = measure.sample(table["time"], table["y1"], ends - 16.5 * period)
    y1_after = measure.sample(table["time"], table["y1"], ends + 16.5 * period)
    y2_before = measure.sample(table["time"], table["y2"], ends + 17.5 * period)
    # the run stops before the last cycle's integration
    y2_after = measure.sample(table["time"], table["y2"], ends[:-1] + 35.0 * period)
    vex = measure.sample(table["time"], table["vex"], ends - 17.1 * period)
    if not np.all(vex > 0.1):
        raise measure.MeasurementError(f"excitation {vex.min()} V is not plausible")
    scale = measure.A1 * vex

    # transfers of the cycles with reference charge
    forced = [index for index, (_, sign) in enumerate(schedule) if sign != 0]
    inputs, reference, transfer_loss = measure.table_terms(
        [schedule[index][0] * limit_mvv for index in forced], [schedule[index][1] for index in forced],
        (y1_after[forced] - y1_before[forced]) / scale[forced], y1_before[forced] / scale[forced])

    # integrator 1 between transfers
    kept1, offset1 = measure.fitted_line(y1_after[:-1], y1_before[1:])
    # integrator 2: integration against y1 and its own state, then between integrations
    columns = np.column_stack([y1_after[:-1], -y2_before[:-1], np.ones(count - 1)])
    a2, integration_loss, _ = measure.fitted_coefficients(
        columns, y2_after - y2_before[:-1], "the cycles do not separate a2 from integrator 2's loss")
    kept2 = measure.fitted_slope(y2_after, y2_before[1:])

    ratios = np.array(sorted(inputs))
    return {
        "table": table,
        "ratios": ratios,
        "input_terms": np.array([inputs[ratio] for ratio in ratios]),
        "reference_term": reference,
        "transfer_loss": transfer_loss,
        "hold_offset": offset1 / float(np.mean(scale)),
        "vex": float(np.mean(vex)),
        "leak1": (1.0 - transfer_loss) * kept1,
        "leak2": (1.0 - integration_loss) * kept2,
        "a2": float(a2),
        "y1": y1_after,
        "y2": y2_after,
    }


def characterise_table(environment, span_mvv, name):
    """Front-end table of one span from a single run with stepped ratios and forced decisions."""
    directory = environment["directory"]
    spice_run.compile_verilog(directory, spice_run.COSIM_SOURCES, "eb_cosim.vvp",
                              {"eb_cosim.WARMUP_CYCLES": CHARACTERISATION_WARMUP})
    last = CHARACTERISATION_WARMUP + len(TABLE_SCHEDULE) - 1
    stop = (spice_run.FIRST_CYCLE_EDGE + 64 * last + 42.0) * measure.PERIOD
    parameters = {
        "span_bit": 1 if span_mvv == 40 else 0,
        "period": f"{measure.PERIOD:.9e}",
        "stop_time": f"{stop:.9e}",
        "supply_start": "{vdd}",
    }
    (directory / "table_steps.inc").write_text(
        table_steps(TABLE_SCHEDULE, GAIN_INPUT_MVV[span_mvv], CHARACTERISATION_WARMUP, environment["vdd"],
                    [1.0] * len(TABLE_SCHEDULE)))
    (directory / "forced_points.inc").write_text(spice_run.forced_points([(sampling_windows(stop), SAMPLING_STEP)]))
    wall = time.time()
    spice_run.run_deck(directory, "benches/frontend_table.sp", name, environment, parameters)
    seconds = time.time() - wall
    table = measure.read_table(directory / "frontend_table.txt", TABLE_COLUMNS)
    (directory / "frontend_table.txt").rename(directory / f"{name}.txt")
    terms = table_cycles(table, environment["vdd"], CHARACTERISATION_WARMUP, TABLE_SCHEDULE,
                         GAIN_INPUT_MVV[span_mvv])
    terms["seconds"] = seconds
    log(f"{name}: {seconds:.0f} s, input terms {terms['input_terms']} at {terms['ratios']} mV/V, "
        f"reference {terms['reference_term']:.6f}, transfer loss {terms['transfer_loss']:.6f}, "
        f"offset between transfers {terms['hold_offset']:.6f}, vex {terms['vex']:.4f} V, "
        f"leak1 {terms['leak1']:.6f}, leak2 {terms['leak2']:.6f}, a2 {terms['a2']:.6f}")
    return terms


def shared_table(environment, span_mvv, name):
    """characterise_table, run once in a signoff run for every bench that needs it."""
    what = f"stepped front-end table, span {span_mvv} mV/V, vdd {environment['vdd']} V"
    return spice_run.shared(environment, what, lambda corner: characterise_table(corner, span_mvv, name))


def shared_alone(environment, ratio_mvv, span_bit, name):
    """characterise_frontend at one ratio held through warm-up, run once in a signoff run."""
    what = f"front end alone at {ratio_mvv} mV/V, span bit {span_bit}, vdd {environment['vdd']} V"
    return spice_run.shared(environment, what, lambda corner: characterise_frontend(corner, ratio_mvv, span_bit, name))


def separate_terms(separate, transfer_loss):
    """Input and reference terms of a run at one ratio, with the transfer loss of the table run.

    A run at one ratio has two transfers with reference, too few to find the loss
    from y1's state as well, so the loss comes from the table run.
    """
    held = np.asarray(separate["y1_held"])
    steps = np.asarray(separate["y1"][1:]) - held + transfer_loss * held
    return measure.frontend_terms(list(steps), separate["vex"])


def characterise_span(environment, span_mvv, name):
    """Front-end table of one span for the model.

    The stepped run gives the reference term, the transfer loss and the
    integrators' leakage. Its input terms away from zero carry what the previous
    cycles' ratios left behind: at the fast corner they differed from runs of each
    ratio alone by up to 0.07% of full scale, with a bow that the model turned into
    0.05% of INL, while the runs alone lay within 0.004% of a line. So each input
    term comes from a run of its ratio alone, held through warm-up, as in a
    conversion. The stepped run's first three cycles are that run at zero (the same
    warm-up, lead-in and signs), so zero is read from them. The runs go side by side.
    """
    span_bit = 1 if span_mvv == 40 else 0
    limit = GAIN_INPUT_MVV[span_mvv]
    ratios = sorted(fraction * limit for fraction in set(fraction for fraction, _ in TABLE_SCHEDULE))
    wall = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(ratios)) as pool:
        stepped_run = pool.submit(shared_table, environment, span_mvv, name)
        alone_runs = {ratio: pool.submit(shared_alone, in_subfolder(environment, f"{name}_{ratio:+g}"),
                                         ratio, span_bit, f"{name}_{ratio:+g}")
                      for ratio in ratios if ratio != 0.0}
        terms = stepped_run.result()
        alone = {ratio: run.result() for ratio, run in alone_runs.items()}
    alone[0.0] = frontend_cycles(terms["table"], environment["vdd"], CHARACTERISATION_WARMUP)
    if not np.allclose(terms["ratios"], ratios):
        raise measure.MeasurementError(f"table ratios {terms['ratios']} are not the runs' {ratios}")
    inputs = np.array([separate_terms(alone[ratio], terms["transfer_loss"])[0] for ratio in ratios])
    difference = 100.0 * (terms["input_terms"] - inputs) / terms["reference_term"]
    log(f"{name}: input terms of the runs alone {inputs}; the stepped run's differ by {difference} % of full scale")
    return dict(terms, input_terms=inputs, stepped_input_terms=terms["input_terms"],
                seconds=time.time() - wall)


# Forced cycles of the offset and supply benches. After the lead-in cycle, which
# has no reference charge, the signs take y1 towards these states, in reference
# steps, so that the transfers and the holds each start from three different
# states and their losses separate from their constants.
LOOP_TARGETS = (-1.0, 0.0, 1.0, 0.0, -1.0, 0.0)


def loop_signs(fraction, targets=LOOP_TARGETS):
    """Reference signs that steer y1 through the target states for an input of the given fraction of full scale.

    Each forced cycle takes the sign (+1 subtracts the reference) that leaves y1
    closest to its target, with y1 counted in reference steps from zero after
    the lead-in cycle's input.
    """
    state = fraction
    signs = []
    for target in targets:
        sign = min((+1, -1), key=lambda candidate: abs(state + fraction - candidate - target))
        signs.append(sign)
        state += fraction - sign
    return signs


def loop_cycles(table, vdd, warmup, signs, span_mvv):
    """Ratio that the loop sees at one input, split into what the transfer and the hold add.

    Integrator 1 is read in period 7.5, just before the transfer, and in period
    40.5 after it. Each transfer adds the input term, less the reference term
    times its sign and the transfer loss times y1 before it. Between transfers
    integrator 1 takes a constant and loses a fraction of y1 and a smaller one of
    y1 before the last transfer (0.1 to 0.2% at slow), and a part that follows
    the sign of the next transfer belongs with the reference. The loop integrates
    both constants like input, so the ratio is full scale times their sum over the
    reference terms' sum, with the hold's terms passed through the transfer loss
    as the model does. Everything is in units of a1 VEX.
    """
    before, after, vex = transfer_readings(table, vdd, warmup, len(signs) + 1)
    scale = float(np.mean(measure.A1 * vex))
    signs = np.asarray(signs, dtype=float)

    # transfers of the forced cycles
    steps = (after[1:] - before[1:]) / scale
    separable(np.column_stack([np.ones(len(signs)), signs, before[1:] / scale]),
              "the cycles do not separate the transfer's loss from its input and reference terms")
    inputs, reference, transfer_loss = measure.table_terms(
        [0.0] * len(signs), list(signs), list(steps), list(before[1:] / scale))
    transfer_input = inputs[0.0]
    transfer_fit = transfer_input - signs * reference - transfer_loss * before[1:] / scale

    # holds between transfers, each followed by a forced transfer
    hold_steps = (before[1:] - after[:-1]) / scale
    columns = np.column_stack([np.ones(len(signs)), -after[:-1] / scale, -before[:-1] / scale, -signs])
    separable(columns, "the cycles do not separate the hold's losses from its constant")
    hold_input, hold_loss, hold_memory, hold_reference = measure.fitted_coefficients(
        columns, hold_steps, "the cycles do not separate the hold's losses from its constant")
    hold_fit = columns @ np.array([hold_input, hold_loss, hold_memory, hold_reference])

    full_scale = measure.FULL_SCALE_MVV[span_mvv]
    kept = 1.0 - transfer_loss
    total_reference = reference + kept * hold_reference
    return {
        "table": table,
        "signs": signs,
        "y1_before": before,
        "y1_after": after,
        "vex": float(np.mean(vex)),
        "transfer_input": transfer_input,
        "hold_input": hold_input,
        "reference_term": reference,
        "hold_reference": hold_reference,
        "transfer_loss": transfer_loss,
        "hold_loss": hold_loss,
        "hold_memory": hold_memory,
        "transfer_residual_v": float(np.max(np.abs(steps - transfer_fit))) * scale,
        "hold_residual_v": float(np.max(np.abs(hold_steps - hold_fit))) * scale,
        "transfer_mvv": full_scale * transfer_input / total_reference,
        "hold_mvv": full_scale * kept * hold_input / total_reference,
        "ratio_mvv": full_scale * (transfer_input + kept * hold_input) / total_reference,
    }


# Fits of nearly dependent columns turn the simulator's microvolts into offset.
# The forced cycles' columns have condition numbers of 3 to 13.
LARGEST_CONDITION = 100.0


def separable(columns, unsolvable):
    """Stop where the columns of a fit are too close to dependent to separate."""
    if np.linalg.cond(columns) > LARGEST_CONDITION:
        raise measure.MeasurementError(unsolvable)


def loop_run(environment, ratio_mvv, span_mvv, name, vdd=None):
    """Ratio that the loop sees for a bridge input, from one run of forced cycles."""
    if vdd is not None:
        environment = dict(environment, vdd=vdd)
    directory = environment["directory"]
    spice_run.compile_verilog(directory, spice_run.COSIM_SOURCES, "eb_cosim.vvp",
                              {"eb_cosim.WARMUP_CYCLES": CHARACTERISATION_WARMUP})
    signs = loop_signs(ratio_mvv / measure.FULL_SCALE_MVV[span_mvv])
    stop = (spice_run.FIRST_CYCLE_EDGE + 64 * (CHARACTERISATION_WARMUP + len(signs)) + 42.0) * measure.PERIOD
    parameters = {
        "span_bit": 1 if span_mvv == 40 else 0,
        "period": f"{measure.PERIOD:.9e}",
        "stop_time": f"{stop:.9e}",
    }
    if vdd is not None:
        parameters["vdd"] = vdd
    # the rail starts at its final value, after any change of vdd above
    parameters["supply_start"] = "{vdd}"
    schedule = [(1.0, 0)] + [(1.0, sign) for sign in signs]
    (directory / "table_steps.inc").write_text(
        table_steps(schedule, ratio_mvv, CHARACTERISATION_WARMUP, environment["vdd"], [1.0] * len(schedule)))
    (directory / "forced_points.inc").write_text(spice_run.forced_points([(sampling_windows(stop), SAMPLING_STEP)]))
    spice_run.run_deck(directory, "benches/frontend_table.sp", name, environment, parameters)
    table = measure.read_table(directory / "frontend_table.txt", TABLE_COLUMNS)
    (directory / "frontend_table.txt").rename(directory / f"{name}.txt")
    terms = loop_cycles(table, environment["vdd"], CHARACTERISATION_WARMUP, signs, span_mvv)
    log(f"{name}: y1 before transfer {np.round(terms['y1_before'] * 1e3, 4)} mV, after {np.round(terms['y1_after'] * 1e3, 4)} mV; "
        f"transfer input {terms['transfer_input']:.6f}, reference {terms['reference_term']:.6f}, "
        f"loss {terms['transfer_loss']:.6f}, largest residual {terms['transfer_residual_v'] * 1e6:.2f} uV; "
        f"hold input {terms['hold_input']:.6f}, reference {terms['hold_reference']:.6f}, "
        f"loss {terms['hold_loss']:.6f} and {terms['hold_memory']:.6f} of y1 before the transfer, largest residual {terms['hold_residual_v'] * 1e6:.2f} uV")
    return terms


def coupling(text, net):
    """Extracted wiring capacitance from one net to every other net, in F."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            values[other] = values.get(other, 0.0) + float(words[3])
    return values


def top_plates(text):
    """Extracted capacitance of each side's top plates, and their coupling to the excitation."""
    sides = {}
    for side, nets in (("p", ("topp", "xsampler_topp_b")), ("n", ("topn", "xsampler_topn_b"))):
        values = {}
        for net in nets:
            for other, value in coupling(text, net).items():
                if other not in nets:
                    values[other] = values.get(other, 0.0) + value
        if not values:
            raise measure.MeasurementError(f"no extracted capacitance on the {side} top plates")
        sides[side] = {"total": sum(values.values()), "exp": values.get("exp", 0.0)}
    return sides


def offset(environment):
    """Offset at zero input in both spans, as the loop sees it; the worse one is the figure."""
    # Only an extraction is flat, with the sampler's inner nets named xsampler_*.
    text = environment["netlist"].read_text()
    if "xsampler_topp_b" in text:
        sides = top_plates(text)
        for side, values in sides.items():
            print(f"top_plate_{side}_ff = {values['total'] * 1e15:.3f}")
            print(f"top_plate_exp_{side}_ff = {values['exp'] * 1e15:.4f}")
        print(f"top_plate_difference_ff = {(sides['p']['total'] - sides['n']['total']) * 1e15:.4f}")
    else:
        log("front end not extracted: no top-plate capacitance to print")
    values = {}
    for span in SPANS:
        terms = loop_run(environment, 0.0, span, f"offset_{span}")
        print(f"offset_{span}_transfer_mvv = {terms['transfer_mvv']:.5f}")
        print(f"offset_{span}_hold_mvv = {terms['hold_mvv']:.5f}")
        print(f"offset_{span}_mvv = {terms['ratio_mvv']:.5f}")
        values[span] = terms["ratio_mvv"]
    print(f"offset_mvv = {measure.worst_magnitude(values.values()):.5f}")


def supply(environment):
    """Change of the +5 mV/V ratio that the loop sees between the ends of the supply range, worse span."""
    changes = {}
    for span in SPANS:
        low = loop_run(environment, 5.0, span, f"supply_{span}_low", vdd=1.08)
        high = loop_run(environment, 5.0, span, f"supply_{span}_high", vdd=1.32)
        for end, terms in (("low", low), ("high", high)):
            print(f"ratio_{span}_{end}_transfer_mvv = {terms['transfer_mvv']:.5f}")
            print(f"ratio_{span}_{end}_hold_mvv = {terms['hold_mvv']:.5f}")
            print(f"ratio_{span}_{end}_mvv = {terms['ratio_mvv']:.5f}")
        changes[span] = high["ratio_mvv"] - low["ratio_mvv"]
        print(f"ratio_change_{span}_mvv = {changes[span]:.5f}")
    print(f"ratio_change_mvv = {measure.worst_magnitude(changes.values()):.5f}")


def settling(environment):
    """Error left at the end of transfer for the largest step, 10 kOhm arms."""
    terms = characterise_frontend(environment, 10.0, 0, "settling", extra={"arm": "10k"})
    table, end = terms["table"], terms["transfer_ends"][2]
    start = end - 16 * measure.PERIOD
    # five samples one period apart, the last just before the switches open
    times = end - 5e-9 - measure.PERIOD * np.array([4.0, 3.0, 2.0, 1.0, 0.0])
    samples = measure.sample(table["time"], table["y1"], times)
    step = samples[-1] - measure.sample(table["time"], table["y1"], start)[0]
    error = measure.settling_error(samples)
    log(f"settling: step {step * 1e3:.3f} mV, samples {samples}, error {error * 1e6:.3f} uV")
    print(f"step_mv = {step * 1e3:.4f}")
    print(f"error_pct = {100.0 * error / abs(step):.6f}")


def span_gain(terms, span_mvv):
    """Slope of the ratio that the loop sees against the bridge ratio, between the span's edges."""
    edge = GAIN_INPUT_MVV[span_mvv]
    inputs = dict(zip((float(ratio) for ratio in terms["ratios"]), terms["input_terms"]))
    if -edge not in inputs or edge not in inputs:
        raise measure.MeasurementError(f"the {span_mvv} mV/V table has no input at +/-{edge} mV/V")
    seen = [measure.converted_ratio(inputs[ratio], terms["reference_term"], span_mvv) for ratio in (-edge, edge)]
    return (seen[1] - seen[0]) / (2.0 * edge)


def sampling_difference(short_arms, long_arms):
    """Change of a term between two bridge resistances, in % of the term.

    A negative figure is charge lost with the longer arms, for inputs of either sign.
    """
    if abs(short_arms) < 1e-3:
        raise measure.MeasurementError("term too small to compare the sampling")
    return 100.0 * (long_arms - short_arms) / short_arms


def in_subfolder(environment, name):
    """The environment of a run in a folder of its own, so that runs can go side by side."""
    folder = environment["directory"] / name
    spice_run.prepare(folder)
    return dict(environment, directory=folder)


def gain(environment):
    """Front-end gain before trim in both spans, from one table run a span side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SPANS)) as pool:
        runs = {span: pool.submit(shared_table, in_subfolder(environment, f"gain_{span}"), span, f"gain_{span}")
                for span in SPANS}
        tables = {span: run.result() for span, run in runs.items()}
    gains = {}
    for span, terms in tables.items():
        gains[span] = span_gain(terms, span)
        print(f"frontend_gain_{span} = {gains[span]:.6f}")
    print(f"frontend_gain_error_pct = {100.0 * measure.worst_magnitude(g - 1.0 for g in gains.values()):.5f}")


# Sampling with 5 and 10 kOhm arms in one run at +10 mV/V in the narrow span.
# After the lead-in cycle the arms alternate, each with both signs, and y1
# stays between -17 and +80 mV.
SAMPLING_SIGNS = (0, +1, +1, +1, -1, +1, +1, -1)
SAMPLING_ARMS = (1.0, 1.0, 2.0, 1.0, 2.0, 1.0, 2.0, 1.0)
SAMPLING_RATIO_MVV = 10.0


def sampling(environment):
    """Ratio seen by the loop, and its input term, with 10 kOhm against 5 kOhm arms."""
    directory = environment["directory"]
    spice_run.compile_verilog(directory, spice_run.COSIM_SOURCES, "eb_cosim.vvp",
                              {"eb_cosim.WARMUP_CYCLES": CHARACTERISATION_WARMUP})
    count = len(SAMPLING_SIGNS)
    stop = (spice_run.FIRST_CYCLE_EDGE + 64 * (CHARACTERISATION_WARMUP + count - 1) + 42.0) * measure.PERIOD
    parameters = {"span_bit": 0, "period": f"{measure.PERIOD:.9e}", "stop_time": f"{stop:.9e}",
                  "supply_start": "{vdd}"}
    schedule = [(1.0, sign) for sign in SAMPLING_SIGNS]
    (directory / "table_steps.inc").write_text(
        table_steps(schedule, SAMPLING_RATIO_MVV, CHARACTERISATION_WARMUP, environment["vdd"], SAMPLING_ARMS))
    (directory / "forced_points.inc").write_text(spice_run.forced_points([(sampling_windows(stop), SAMPLING_STEP)]))
    spice_run.run_deck(directory, "benches/frontend_table.sp", "sampling", environment, parameters)
    table = measure.read_table(directory / "frontend_table.txt", TABLE_COLUMNS)
    steps, states = transfer_steps(table, environment["vdd"], CHARACTERISATION_WARMUP, count)
    forced = range(1, count)
    terms = measure.arm_terms([SAMPLING_ARMS[index] for index in forced], [SAMPLING_SIGNS[index] for index in forced],
                              steps[1:], states[1:])
    (short_input, short_reference), (long_input, long_reference) = terms[1.0], terms[2.0]
    log(f"sampling: 5 kOhm input {short_input:.6f} reference {short_reference:.6f}, "
        f"10 kOhm input {long_input:.6f} reference {long_reference:.6f}")
    input_difference = sampling_difference(short_input, long_input)
    ratio_difference = sampling_difference(short_input / short_reference, long_input / long_reference)
    print(f"input_difference_pct = {input_difference:.5f}")
    print(f"reference_difference_pct = {sampling_difference(short_reference, long_reference):.5f}")
    print(f"ratio_difference_pct = {ratio_difference:.5f}")
    print(f"sampling_error_pct = {abs(ratio_difference):.5f}")


def transfer_steps(table, vdd, warmup, count):
    """Step of every transfer after warm-up and y1 before it, both divided by a1 VEX."""
    before, after, vex = transfer_readings(table, vdd, warmup, count)
    scale = measure.A1 * vex
    return (after - before) / scale, before / scale


def transfer_readings(table, vdd, warmup, count):
    """y1 in period 7.5 before and period 40.5 after each transfer after warm-up, and its excitation.

    Each cycle is found by the end of its transfer (period 24).
    """
    ends = measure.falling_edges(table["time"], table["transfer1"], vdd / 2)
    if len(ends) < warmup + count:
        raise measure.MeasurementError(f"{len(ends)} transfers, expected {warmup + count}")
    spice_run.check_schedule(ends, TRANSFER_END_PERIOD)
    ends = ends[warmup:warmup + count]
    before = measure.sample(table["time"], table["y1"], ends - 16.5 * measure.PERIOD)
    after = measure.sample(table["time"], table["y1"], ends + 16.5 * measure.PERIOD)
    vex = measure.sample(table["time"], table["vex"], ends - 17.1 * measure.PERIOD)
    if not np.all(vex > 0.1):
        raise measure.MeasurementError(f"excitation {vex.min()} V is not plausible")
    return before, after, vex


def main():
    modes = {"offset": offset, "supply": supply, "settling": settling, "gain": gain, "sampling": sampling}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        log("usage: frontend.py offset|supply|settling|gain|sampling")
        return 2
    environment = spice_run.signoff_environment()
    spice_run.prepare(environment["directory"])
    modes[sys.argv[1]](environment)
    return 0


if __name__ == "__main__":
    spice_run.run_command(main)
