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
    assert terms["integrator2_gain"] == pytest.approx(A2, rel=1e-6)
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


def test_ratio_gain_known_answer():
    def terms(ratio):
        reference = 1.02
        return {"input_term": 0.98 * (ratio + 0.1) / 15.625 * reference, "reference_term": reference}

    low, high = (-10.0, terms(-10.0)), (10.0, terms(10.0))
    assert frontend.ratio_gain(low, high, 10) == pytest.approx(0.98)
    wide_low = (-40.0, {"input_term": -0.64 * 1.03, "reference_term": 1.0})
    wide_high = (40.0, {"input_term": 0.64 * 0.99, "reference_term": 1.0})
    assert frontend.ratio_gain(wide_low, wide_high, 40) == pytest.approx(62.5 * 0.64 * 2.02 / 80.0)


def test_ratio_gain_rejects_reversed_or_equal_inputs():
    low = (-10.0, {"input_term": -0.63, "reference_term": 1.0})
    high = (10.0, {"input_term": 0.64, "reference_term": 1.0})
    with pytest.raises(measure.MeasurementError):
        frontend.ratio_gain(high, low, 10)
    with pytest.raises(measure.MeasurementError):
        frontend.ratio_gain(low, low, 10)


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
