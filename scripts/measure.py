"""easbridge waveform measurements"""

import math
import re

import numpy as np

PERIOD = 1.0 / 2.048e6
CYCLE = 64 * PERIOD
A1 = 1.0 / 32.0
FULL_SCALE_MVV = {10: 1000.0 / 64.0, 40: 1000.0 / 16.0}


class MeasurementError(RuntimeError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file into named arrays."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    # wrdata repeats the time column before every vector
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return table


def falling_edges(time, signal, threshold):
    """Times where a signal crosses the threshold downwards, interpolated."""
    above = signal > threshold
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def rising_edges(time, signal, threshold):
    return falling_edges(time, -np.asarray(signal), -threshold)


def sample(time, signal, when):
    """Linear interpolation of a signal at the given times."""
    when = np.atleast_1d(when)
    if len(when) and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasurementError("sample time outside the waveform")
    return np.interp(when, time, signal)


def frontend_terms(y1_steps, vex):
    """Input and reference terms of integrator 1 from the steps of two cycles.

    The first step has the reference subtracted, the second has it added, so
    their mean is the input term and half their difference is the reference.
    """
    if len(y1_steps) != 2:
        raise MeasurementError("two integrator steps are needed")
    if not vex > 0.1:
        raise MeasurementError(f"excitation {vex} V is not plausible")
    subtracted, added = y1_steps
    scale = A1 * vex
    input_term = (subtracted + added) / 2.0 / scale
    reference_term = (added - subtracted) / 2.0 / scale
    if reference_term <= 0.0:
        raise MeasurementError("reference charge has the wrong sign")
    return input_term, reference_term


def table_terms(ratios, signs, terms, states):
    """Input term at each ratio, the common reference term and the transfer loss.

    Each cycle's step, divided by a1 VEX, is the input term of its ratio, less the
    reference term times its sign (+1 subtracted, -1 added), less the transfer loss
    times integrator 1's state before the transfer (also divided by a1 VEX). The
    system is solved by least squares and must determine every unknown.
    """
    if not len(ratios) == len(signs) == len(terms) == len(states):
        raise MeasurementError("every cycle needs a ratio, a sign, a step and a state")
    points = sorted(set(float(ratio) for ratio in ratios))
    matrix = np.zeros((len(terms), len(points) + 2))
    for row, (ratio, sign, state) in enumerate(zip(ratios, signs, states)):
        matrix[row, points.index(float(ratio))] = 1.0
        matrix[row, -2] = -float(sign)
        matrix[row, -1] = -float(state)
    solution = fitted_coefficients(matrix, terms, "the cycles do not separate every input term from the reference term")
    if solution[-2] <= 0.0:
        raise MeasurementError("reference charge has the wrong sign")
    return dict(zip(points, solution[:-2])), float(solution[-2]), float(solution[-1])


def arm_terms(arms, signs, terms, states):
    """Input and reference terms for each bridge resistance of one ratio, and the transfer loss.

    As table_terms, with one input term and one reference term for every arm
    resistance, because a longer arm changes the excitation that both capacitors
    sample as well as how far the input capacitors settle.
    """
    if not len(arms) == len(signs) == len(terms) == len(states):
        raise MeasurementError("every cycle needs an arm, a sign, a step and a state")
    values = sorted(set(float(arm) for arm in arms))
    matrix = np.zeros((len(terms), 2 * len(values) + 1))
    for row, (arm, sign, state) in enumerate(zip(arms, signs, states)):
        index = values.index(float(arm))
        matrix[row, 2 * index] = 1.0
        matrix[row, 2 * index + 1] = -float(sign)
        matrix[row, -1] = -float(state)
    solution = fitted_coefficients(matrix, terms, "the cycles do not separate each arm's input and reference terms")
    if not all(solution[2 * index + 1] > 0.0 for index in range(len(values))):
        raise MeasurementError("reference charge has the wrong sign")
    return {arm: (float(solution[2 * index]), float(solution[2 * index + 1])) for index, arm in enumerate(values)}


def fitted_coefficients(matrix, values, unsolvable):
    """Least-squares coefficients of the columns of a matrix; every one must be determined."""
    matrix = np.asarray(matrix, dtype=float)
    values = np.asarray(values, dtype=float)
    if matrix.ndim != 2 or len(values) != matrix.shape[0]:
        raise MeasurementError("a fit needs one value for every row")
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a fit of values that are not finite")
    if matrix.shape[0] < matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(unsolvable)
    return np.linalg.lstsq(matrix, values, rcond=None)[0]


def fitted_slope(before, after):
    """Least-squares slope of one state against another, with an offset.

    The slope is the fraction of an integrator's state kept from one reading to
    the next, or the gain of a step against its source.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if len(before) != len(after) or len(before) < 3:
        raise MeasurementError("a fitted slope needs at least three matching points")
    if not np.all(np.isfinite(before)) or not np.all(np.isfinite(after)):
        raise MeasurementError("states that are not finite")
    if np.ptp(before) < 1e-3:
        raise MeasurementError("states too close together to fit a slope")
    return float(np.polyfit(before, after, 1)[0])


def fitted_line(before, after):
    """Slope and offset of one state against another, by least squares."""
    slope = fitted_slope(before, after)
    return slope, float(np.mean(np.asarray(after, dtype=float) - slope * np.asarray(before, dtype=float)))


def converted_ratio(input_term, reference_term, span_mvv):
    """Ratio in mV/V as the loop sees it: input over reference, times full scale."""
    return FULL_SCALE_MVV[span_mvv] * input_term / reference_term


def code_to_ratio(code, cycles, full_scale):
    """Ratio in mV/V of an unsigned code of a conversion of the given length."""
    middle = cycles * (cycles + 1) / 4.0
    return full_scale * (np.asarray(code, dtype=float) - middle) / middle


def worst_magnitude(values):
    """Largest magnitude of a set of signed figures."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("no finite figures to pick the worst from")
    return max(abs(value) for value in values)


def leakage(held_before, held_after):
    """Fraction of integrator state kept from one cycle to the next."""
    held_before = np.asarray(held_before, dtype=float)
    held_after = np.asarray(held_after, dtype=float)
    if abs(held_before[1] - held_before[0]) < 1e-4:
        raise MeasurementError("states too close to separate leakage from offset")
    return (held_after[1] - held_after[0]) / (held_before[1] - held_before[0])


def parse_codes(log_text):
    """Codes reported by the co-simulated controller, in order."""
    codes = [int(match) for match in re.findall(r"cosim code (\d+) span", log_text)]
    return codes


def parse_decisions(log_text):
    return [int(match) for match in re.findall(r"cosim decision (\d) cycle", log_text)]


def decision_errors(time, comparator_input, decision, strobes, vdd, margin=1e-3, settle=None):
    """Strobes whose latched decision disagrees with the sign of the comparator input.

    The input (y1 + y2) is read 1 ns before each strobe edge, the decision half a
    period after it. Inputs within the margin are not counted either way.
    """
    settle = 0.5 * PERIOD if settle is None else settle
    strobes = np.asarray(strobes, dtype=float)
    if len(strobes) == 0:
        raise MeasurementError("no strobe in the waveform")
    before = sample(time, comparator_input, strobes - 1e-9)
    latched = sample(time, decision, strobes + settle)
    if np.any(np.abs(latched - vdd / 2) < 0.25 * vdd):
        raise MeasurementError("a decision is neither high nor low half a period after its strobe")
    decided_high = latched > vdd / 2
    wrong = (np.abs(before) > margin) & (decided_high != (before > 0))
    return [(float(when), float(value)) for when, value in zip(strobes[wrong], before[wrong])]


def parse_figures(text):
    """Lines 'name = number' of a log, as a dictionary."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def gain_table(vout, gain_db, points):
    """Open-loop gain in V/V at the requested output voltages."""
    vout = np.asarray(vout, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(vout) < 3 or np.any(np.diff(vout) <= 0):
        raise MeasurementError("gain sweep must rise in output voltage")
    if np.any(np.asarray(points) < vout[0]) or np.any(np.asarray(points) > vout[-1]):
        raise MeasurementError("gain requested outside the sweep")
    return 10.0 ** (np.interp(points, vout, gain_db) / 20.0)


def settling_error(samples, agreement=0.2):
    """Remaining error of a geometric settling tail from five equally spaced samples.

    A steady drift, such as junction leakage on the summing node, adds the same
    amount to every step, so the tail is found from the changes of the steps. A
    geometric tail shrinks its changes by one ratio, so the two ratios of the three
    changes must agree within agreement. A drift with the simulator's jitter on it
    gives ratios that disagree, and one near 1 would otherwise extrapolate the jitter
    into a slow tail.
    """
    if len(samples) != 5:
        raise MeasurementError("settling needs five equally spaced samples")
    steps = np.diff(np.asarray(samples, dtype=float))
    changes = np.diff(steps)
    if changes[1] == 0.0:
        return abs(changes[2])
    ratios = changes[1:] / changes[:-1] if changes[0] != 0.0 else np.array([np.inf, changes[2] / changes[1]])
    ratio = ratios[1]
    if not (0.0 <= ratio < 1.0 and abs(ratios[0] - ratio) <= agreement):
        # not settling geometrically: the last steps bound nothing, report them whole
        return abs(steps[-1]) + abs(steps[-2])
    return abs(changes[2]) * ratio * ratio / (1.0 - ratio) ** 2


def common_mode_offsets(time, positive, negative, vcm, strobes, before=1e-9):
    """Signed distance of an output's common mode from VCM just before each strobe."""
    strobes = np.asarray(strobes, dtype=float)
    if len(strobes) == 0:
        raise MeasurementError("no strobe to read the common mode at")
    when = strobes - before
    common = (sample(time, positive, when) + sample(time, negative, when)) / 2.0
    return common - sample(time, vcm, when)


def common_mode_error(time, positive, negative, vcm, strobes, before=1e-9):
    """Largest distance of an output's common mode from VCM just before each strobe."""
    return float(np.max(np.abs(common_mode_offsets(time, positive, negative, vcm, strobes, before))))


def settled_level(time, signal, windows):
    """Mean of a signal over time windows, weighted by time."""
    if not windows:
        raise MeasurementError("no window to take the settled level from")
    total, length = 0.0, 0.0
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not end > start or start < time[0] or end > time[-1] or np.count_nonzero(inside) < 2:
            raise MeasurementError(f"settling window {start:.4e} to {end:.4e} s is not in the waveform")
        total += np.trapezoid(signal[inside], time[inside])
        length += time[inside][-1] - time[inside][0]
    return total / length


def largest_excursion(time, signal, level, start):
    """Largest distance of a signal from a level from a start time on, and when it occurs."""
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:.4e} s is outside the waveform")
    after = time >= start
    distance = np.abs(signal[after] - level)
    worst = int(np.argmax(distance))
    return float(distance[worst]), float(time[after][worst])
