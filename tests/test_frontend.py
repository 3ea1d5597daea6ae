"""Tests of the front-end measurements"""

import numpy as np
import pytest

import frontend
import measure
import spice_run

VDD = 1.2
WARMUP = 2
CYCLES = WARMUP + 4
VEX = 1.17
A2 = 0.9


def phase_time(cycle, period):
    return (spice_run.FIRST_CYCLE_EDGE + 64 * cycle + period) * measure.PERIOD + spice_run.PHASE_DELAY


def waveform(corners, time):
    """Piecewise-linear signal through (time, value) corners."""
    corners = sorted(corners)
    return np.interp(time, [t for t, _ in corners], [v for _, v in corners])


def synthetic_table(input_term, reference_term, order=(-1, +1), transfer_end=24.0, shifted_cycle=None, leak=1.0):
    """Integrator waveforms of a run whose first counted cycle subtracts the reference, the next adds it."""
    scale = measure.A1 * VEX
    decisions = [0] * (WARMUP + 1) + list(order) + [0]
    edge = 0.5e-9
    transfer, y1_corners, y2_corners, vex_corners = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    y1 = y2 = 0.0
    for cycle in range(CYCLES):
        end = transfer_end + (1.0 if cycle == shifted_cycle else 0.0)
        for period, low, high in ((8.0, 0.0, VDD), (end, VDD, 0.0)):
            transfer += [(phase_time(cycle, period) - edge, low), (phase_time(cycle, period) + edge, high)]
        vex_corners += [(phase_time(cycle, 6.0), 0.0), (phase_time(cycle, 6.0) + 2e-9, VEX),
                        (phase_time(cycle, 7.0), VEX), (phase_time(cycle, 7.0) + 2e-9, 0.0)]
        y1_corners.append((phase_time(cycle, 2.0), y1))
        y1 *= leak
        y1_corners.append((phase_time(cycle, 4.0), y1))
        y1_corners.append((phase_time(cycle, 8.0), y1))
        y1 += scale * (input_term + decisions[cycle] * reference_term)
        y1_corners.append((phase_time(cycle, 20.0), y1))
        y2_corners.append((phase_time(cycle, 42.0), y2))
        y2 += A2 * y1
        y2_corners.append((phase_time(cycle, 55.0), y2))
    stop = phase_time(CYCLES, 0.0)
    corners = [t for t, _ in transfer + y1_corners + y2_corners + vex_corners]
    time = np.unique(np.concatenate([np.linspace(0.0, stop, 20001), corners]))
    return {
        "time": time,
        "y1": waveform(y1_corners, time),
        "y2": waveform(y2_corners, time),
        "vex": waveform(vex_corners, time),
        "transfer1": waveform(transfer, time),
        "integrate2": np.zeros_like(time),
    }


def test_frontend_cycles_known_terms():
    terms = frontend.frontend_cycles(synthetic_table(0.3, 0.98), VDD, WARMUP)
    assert terms["input_term"] == pytest.approx(0.3, rel=1e-6)
    assert terms["reference_term"] == pytest.approx(0.98, rel=1e-6)
    assert terms["vex"] == pytest.approx(VEX, rel=1e-9)
    assert terms["transfer_ends"][0] == pytest.approx(phase_time(WARMUP, 24.0), abs=1e-12)


def test_frontend_cycles_leave_the_leakage_out():
    terms = frontend.frontend_cycles(synthetic_table(0.3, 0.98, leak=0.99), VDD, WARMUP)
    assert terms["input_term"] == pytest.approx(0.3, rel=1e-6)
    assert terms["reference_term"] == pytest.approx(0.98, rel=1e-6)
    assert terms["y1_held"][1] == pytest.approx(0.99 * terms["y1"][1], rel=1e-6)


def test_frontend_cycles_negative_input():
    terms = frontend.frontend_cycles(synthetic_table(-0.2, 1.01), VDD, WARMUP)
    assert terms["input_term"] == pytest.approx(-0.2, rel=1e-6)
    assert terms["reference_term"] == pytest.approx(1.01, rel=1e-6)


def test_frontend_cycles_reject_swapped_subtract_and_add():
    with pytest.raises(measure.MeasurementError, match="wrong sign"):
        frontend.frontend_cycles(synthetic_table(0.3, 0.98, order=(+1, -1)), VDD, WARMUP)


def test_frontend_cycles_reject_transfer_shifted_by_a_period():
    with pytest.raises(measure.MeasurementError, match="schedule"):
        frontend.frontend_cycles(synthetic_table(0.3, 0.98, transfer_end=25.0), VDD, WARMUP)
    with pytest.raises(measure.MeasurementError, match="schedule"):
        frontend.frontend_cycles(synthetic_table(0.3, 0.98, shifted_cycle=WARMUP + 1), VDD, WARMUP)


def test_frontend_cycles_reject_missing_cycles():
    table = synthetic_table(0.3, 0.98)
    cut = table["time"] < phase_time(WARMUP + 2, 0.0)
    with pytest.raises(measure.MeasurementError, match="transfers"):
        frontend.frontend_cycles({key: value[cut] for key, value in table.items()}, VDD, WARMUP)


def test_frontend_cycles_reject_missing_excitation():
    table = synthetic_table(0.3, 0.98)
    table["vex"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError, match="excitation"):
        frontend.frontend_cycles(table, VDD, WARMUP)


def test_span_gain_known_answer():
    reference = 1.02
    ratios = np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
    narrow = {"ratios": ratios, "input_terms": 0.98 * (ratios + 0.1) / 15.625 * reference,
              "reference_term": reference}
    assert frontend.span_gain(narrow, 10) == pytest.approx(0.98)
    wide = {"ratios": 4.0 * ratios, "input_terms": np.array([-0.64 * 1.03, -0.3, 0.0, 0.3, 0.64 * 0.99]),
            "reference_term": 1.0}
    assert frontend.span_gain(wide, 40) == pytest.approx(62.5 * 0.64 * 2.02 / 80.0)
    # the sign of the input terms sets the sign of the gain
    flipped = dict(narrow, input_terms=-narrow["input_terms"])
    assert frontend.span_gain(flipped, 10) == pytest.approx(-0.98)


def test_span_gain_needs_both_edges():
    terms = {"ratios": np.array([-5.0, 0.0, 5.0, 10.0]), "input_terms": np.array([-0.3, 0.0, 0.3, 0.6]),
             "reference_term": 1.0}
    with pytest.raises(measure.MeasurementError):
        frontend.span_gain(terms, 10)
    with pytest.raises(measure.MeasurementError):
        frontend.span_gain(dict(terms, ratios=4.0 * terms["ratios"]), 10)

def test_sampling_difference_known_answer_in_both_orders():
    assert frontend.sampling_difference(0.64, 0.6393) == pytest.approx(-0.109375)
    assert frontend.sampling_difference(0.6393, 0.64) == pytest.approx(100 * 0.0007 / 0.6393)


def test_sampling_difference_rejects_a_vanishing_input():
    with pytest.raises(measure.MeasurementError):
        frontend.sampling_difference(0.0005, 0.64)


def test_top_plates_sum_each_side_and_the_excitation():
    text = """.subckt eb_frontend vss exp
Cw0 topp vss 1e-15
Cw1 exp topp 2e-17
Cw2 xsampler_topp_b inp 3e-15
Cw3 topp xsampler_topp_b 5e-15
Cw4 topn vss 1.5e-15
Cw5 xsampler_topn_b inn 3e-15
.ends eb_frontend
"""
    sides = frontend.top_plates(text)
    assert sides["p"]["total"] == pytest.approx(4.02e-15)
    assert sides["p"]["exp"] == pytest.approx(2e-17)
    assert sides["n"]["total"] == pytest.approx(4.5e-15)
    assert sides["n"]["exp"] == 0.0


def test_top_plates_need_extracted_capacitance():
    with pytest.raises(measure.MeasurementError):
        frontend.top_plates("Cw0 topp vss 1e-15\n")


LIMIT = 10.0


def table_run(inputs, reference, schedule=frontend.TABLE_SCHEDULE, leak1=0.998, leak2=0.995, a2=0.97,
              offset1=2e-5, offset2=-3e-5, first_offset=0.0, transfer_loss=0.0035, integration_loss=0.002,
              memory1=0.0):
    """Waveforms of a table run: one ratio a cycle, forced reference signs, leaky integrators."""
    scale = measure.A1 * VEX
    edge = 0.5e-9
    transfer, y1_corners, y2_corners, vex_corners = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    y1 = y2 = 0.0
    cycles = WARMUP + len(schedule)
    for cycle in range(cycles):
        fraction, sign = schedule[cycle - WARMUP] if cycle >= WARMUP else (schedule[0][0], 0)
        for period, low, high in ((8.0, 0.0, VDD), (24.0, VDD, 0.0)):
            transfer += [(phase_time(cycle, period) - edge, low), (phase_time(cycle, period) + edge, high)]
        vex_corners += [(phase_time(cycle, 6.0), 0.0), (phase_time(cycle, 6.0) + 2e-9, VEX),
                        (phase_time(cycle, 7.0), VEX), (phase_time(cycle, 7.0) + 2e-9, 0.0)]
        if cycle <= WARMUP:
            y1 = 0.0
        y1_corners += [(phase_time(cycle, 2.0), y1), (phase_time(cycle, 8.0), y1)]
        held = y1
        y1 = (1.0 - transfer_loss) * y1 + scale * (inputs[fraction * LIMIT] - sign * reference
                                                   + (first_offset if cycle == WARMUP else 0.0))
        y1_corners.append((phase_time(cycle, 20.0), y1))
        y2_corners.append((phase_time(cycle, 42.0), y2))
        y2 = (1.0 - integration_loss) * y2 + a2 * y1 + offset2
        y2_corners.append((phase_time(cycle, 55.0), y2))
        y1_corners.append((phase_time(cycle, 62.0), y1))
        y1 = leak1 * y1 + offset1 - memory1 * held
        y1_corners.append((phase_time(cycle, 64.0 + 1.5), y1))
        y2_corners.append((phase_time(cycle, 62.0), y2))
        y2 = leak2 * y2
        y2_corners.append((phase_time(cycle, 64.0 + 30.0), y2))
    stop = phase_time(cycles, 0.0)
    corners = [t for t, _ in transfer + y1_corners + y2_corners + vex_corners]
    time = np.unique(np.concatenate([np.linspace(0.0, stop, 20001), corners]))
    return {
        "time": time,
        "y1": waveform(y1_corners, time),
        "y2": waveform(y2_corners, time),
        "vex": waveform(vex_corners, time),
        "transfer1": waveform(transfer, time),
    }


TABLE_INPUTS = {-10.0: -0.6301, -5.0: -0.3152, 0.0: 0.0012, 5.0: 0.3166, 10.0: 0.6329}


def test_table_cycles_known_terms_and_leakage():
    terms = frontend.table_cycles(table_run(TABLE_INPUTS, 0.987), VDD, WARMUP, frontend.TABLE_SCHEDULE, LIMIT)
    assert list(terms["ratios"]) == [-10.0, -5.0, 0.0, 5.0, 10.0]
    assert terms["input_terms"] == pytest.approx([TABLE_INPUTS[ratio] for ratio in terms["ratios"]], abs=1e-6)
    assert terms["reference_term"] == pytest.approx(0.987, rel=1e-5)
    assert terms["transfer_loss"] == pytest.approx(0.0035, rel=1e-4)
    assert terms["hold_offset"] == pytest.approx(2e-5 / (measure.A1 * VEX), rel=1e-4)
    assert terms["leak1"] == pytest.approx(0.998 * (1.0 - 0.0035), rel=1e-6)
    assert terms["leak2"] == pytest.approx(0.995 * (1.0 - 0.002), rel=1e-6)
    assert terms["a2"] == pytest.approx(0.97, rel=1e-5)
    assert terms["vex"] == pytest.approx(VEX, rel=1e-9)


def test_table_cycles_leave_the_first_cycle_out_of_the_table():
    terms = frontend.table_cycles(table_run(TABLE_INPUTS, 0.987, first_offset=0.002), VDD, WARMUP,
                                  frontend.TABLE_SCHEDULE, LIMIT)
    assert terms["input_terms"][2] == pytest.approx(TABLE_INPUTS[0.0], abs=1e-6)
    assert terms["reference_term"] == pytest.approx(0.987, rel=1e-5)


def test_table_cycles_input_term_doubles_with_the_input():
    doubled = {ratio: 2.0 * value for ratio, value in TABLE_INPUTS.items()}
    terms = frontend.table_cycles(table_run(doubled, 0.987), VDD, WARMUP, frontend.TABLE_SCHEDULE, LIMIT)
    assert terms["input_terms"][-1] == pytest.approx(2.0 * TABLE_INPUTS[10.0], abs=1e-6)


def test_table_cycles_reject_swapped_reference_signs():
    swapped = tuple((fraction, -sign) for fraction, sign in frontend.TABLE_SCHEDULE)
    with pytest.raises(measure.MeasurementError, match="wrong sign"):
        frontend.table_cycles(table_run(TABLE_INPUTS, 0.987, schedule=swapped), VDD, WARMUP,
                              frontend.TABLE_SCHEDULE, LIMIT)


def test_table_cycles_reject_missing_cycles():
    table = table_run(TABLE_INPUTS, 0.987)
    cut = table["time"] < phase_time(WARMUP + 4, 0.0)
    with pytest.raises(measure.MeasurementError, match="transfers"):
        frontend.table_cycles({key: value[cut] for key, value in table.items()}, VDD, WARMUP,
                              frontend.TABLE_SCHEDULE, LIMIT)


def test_table_cycles_reject_a_schedule_without_the_reference():
    schedule = ((0.0, 0), (0.0, 0), (0.0, 0), (1.0, 0), (-1.0, 0), (0.5, 0), (-0.5, 0), (0.0, 0))
    with pytest.raises(measure.MeasurementError, match="separate"):
        frontend.table_cycles(table_run(TABLE_INPUTS, 0.987, schedule=schedule), VDD, WARMUP, schedule, LIMIT)


def pwl_levels(line):
    numbers = [float(value) for value in line[line.index("(") + 1:line.index(")")].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_table_steps_hold_each_ratio_through_its_excitation_and_each_decision_through_its_strobe():
    scales = [1.0, 2.0, 1.0, 2.0, 1.0, 2.0, 1.0, 2.0]
    text = frontend.table_steps(frontend.TABLE_SCHEDULE, LIMIT, WARMUP, VDD, scales)
    imbalance, arm, comp = text.splitlines()
    assert imbalance.startswith("vimbalance imbalance 0 pwl(")
    assert arm.startswith("varm arm_scale 0 pwl(")
    assert comp.startswith("vcomp comp_source 0 pwl(")
    for cycle, (fraction, sign) in enumerate(frontend.TABLE_SCHEDULE):
        times, levels = pwl_levels(imbalance)
        excitation = phase_time(WARMUP + cycle, 6.5)
        assert np.interp(excitation, times, levels) == pytest.approx(fraction * LIMIT / 1000.0)
        times, levels = pwl_levels(arm)
        assert np.interp(excitation, times, levels) == pytest.approx(scales[cycle])
        if cycle > 0:
            times, levels = pwl_levels(comp)
            for period in (58.0, 59.0, 61.5):
                level = np.interp(phase_time(WARMUP + cycle - 1, period), times, levels)
                assert level == pytest.approx(VDD if sign > 0 else 0.0)


def test_table_steps_refuse_missing_or_negative_arm_scales():
    with pytest.raises(measure.MeasurementError):
        frontend.table_steps(frontend.TABLE_SCHEDULE, LIMIT, WARMUP, VDD, [1.0] * 3)
    with pytest.raises(measure.MeasurementError):
        frontend.table_steps(frontend.TABLE_SCHEDULE, LIMIT, WARMUP, VDD, [1.0] * 7 + [-1.0])


def test_table_steps_refuse_a_first_cycle_with_reference():
    with pytest.raises(measure.MeasurementError):
        frontend.table_steps(((0.0, 1),) + frontend.TABLE_SCHEDULE[1:], LIMIT, WARMUP, VDD,
                             [1.0] * len(frontend.TABLE_SCHEDULE))


def loop_schedule(fraction, signs):
    return ((fraction, 0),) + tuple((fraction, sign) for sign in signs)


def loop_ratio(input_term, reference, offset1, transfer_loss=0.0035, span=10):
    kept = 1.0 - transfer_loss
    return measure.FULL_SCALE_MVV[span] * (input_term + kept * offset1 / (measure.A1 * VEX)) / reference


def test_loop_signs_steer_y1_through_three_states():
    assert frontend.loop_signs(0.0) == [+1, -1, -1, +1, +1, -1]
    signs = frontend.loop_signs(0.32)
    states = 0.32 + np.cumsum([0.32 - sign for sign in signs])
    assert np.ptp(states) > 1.5
    assert np.all(np.abs(states) < 1.5)


def test_loop_cycles_count_the_hold_offset_with_the_transfer():
    signs = frontend.loop_signs(0.0)
    table = table_run({0.0: 0.0012}, 0.987, schedule=loop_schedule(0.0, signs), offset1=2e-5)
    terms = frontend.loop_cycles(table, VDD, WARMUP, signs, 10)
    assert terms["transfer_mvv"] == pytest.approx(15.625 * 0.0012 / 0.987, rel=1e-4)
    assert terms["hold_mvv"] == pytest.approx(15.625 * 0.9965 * 2e-5 / (measure.A1 * VEX) / 0.987, rel=1e-4)
    assert terms["ratio_mvv"] == pytest.approx(loop_ratio(0.0012, 0.987, 2e-5), rel=1e-4)
    assert terms["transfer_loss"] == pytest.approx(0.0035, rel=1e-3)
    assert terms["hold_loss"] == pytest.approx(0.002, rel=1e-3)
    assert terms["hold_memory"] == pytest.approx(0.0, abs=1e-7)
    assert terms["hold_reference"] == pytest.approx(0.0, abs=1e-7)


def test_loop_cycles_separate_the_hold_offset_from_a_loss_of_the_earlier_state():
    signs = frontend.loop_signs(0.0)
    table = table_run({0.0: 0.0}, 0.987, schedule=loop_schedule(0.0, signs), offset1=4e-5, memory1=0.002)
    terms = frontend.loop_cycles(table, VDD, WARMUP, signs, 40)
    assert terms["hold_memory"] == pytest.approx(0.002, rel=1e-3)
    assert terms["ratio_mvv"] == pytest.approx(loop_ratio(0.0, 0.987, 4e-5, span=40), rel=1e-4)


def test_loop_cycles_separate_a_hold_offset_of_either_sign_from_the_loss():
    signs = frontend.loop_signs(0.0)
    for offset1 in (-1e-4, 1e-4):
        table = table_run({0.0: 0.0}, 1.01, schedule=loop_schedule(0.0, signs), offset1=offset1, leak1=0.99)
        terms = frontend.loop_cycles(table, VDD, WARMUP, signs, 40)
        assert terms["transfer_mvv"] == pytest.approx(0.0, abs=1e-6)
        assert terms["ratio_mvv"] == pytest.approx(loop_ratio(0.0, 1.01, offset1, span=40), rel=1e-4)
        assert terms["hold_loss"] == pytest.approx(0.01, rel=1e-3)


def test_loop_cycles_read_an_input_away_from_zero():
    signs = frontend.loop_signs(0.32)
    table = table_run({5.0: 0.3166}, 0.987, schedule=loop_schedule(0.5, signs), offset1=-3e-5)
    terms = frontend.loop_cycles(table, VDD, WARMUP, signs, 10)
    assert terms["ratio_mvv"] == pytest.approx(loop_ratio(0.3166, 0.987, -3e-5), rel=1e-5)


def test_loop_cycles_reject_swapped_reference_signs():
    signs = frontend.loop_signs(0.0)
    table = table_run({0.0: 0.0}, 0.987, schedule=loop_schedule(0.0, [-sign for sign in signs]))
    with pytest.raises(measure.MeasurementError, match="wrong sign"):
        frontend.loop_cycles(table, VDD, WARMUP, signs, 10)


def test_loop_cycles_reject_missing_cycles():
    signs = frontend.loop_signs(0.0)
    table = table_run({0.0: 0.0}, 0.987, schedule=loop_schedule(0.0, signs))
    cut = table["time"] < phase_time(WARMUP + 5, 0.0)
    with pytest.raises(measure.MeasurementError, match="transfers"):
        frontend.loop_cycles({key: value[cut] for key, value in table.items()}, VDD, WARMUP, signs, 10)


def test_loop_cycles_reject_a_constant_state():
    signs = [+1, -1, +1, -1, +1, -1]
    # y1 alternates between 0 and -1 reference steps, so its state follows the sign
    table = table_run({0.0: 0.0}, 1.0, schedule=loop_schedule(0.0, signs))
    with pytest.raises(measure.MeasurementError, match="separate"):
        frontend.loop_cycles(table, VDD, WARMUP, signs, 10)
