"""Tests of the conversion bench's model parameters and time points"""

import re

import numpy as np
import pytest

import conversion
import measure
import spice_run

GAINS = [900.0 + index for index in range(9)]


def frontend_runs():
    zero = {"input_term": 0.002, "reference_term": 1.01, "vex": 1.2, "integrator2_gain": 0.5,
            "y1": np.array([0.0, 0.010, 0.0]), "y1_held": np.array([0.0, 0.010 * 0.99 + 0.0002])}
    five = {"input_term": 0.002 + 0.98 * 5.0 / 15.625, "reference_term": 1.03, "vex": 1.19, "integrator2_gain": 0.95,
            "y1": np.array([0.0, 0.030, 0.0]), "y1_held": np.array([0.0, 0.030 * 0.99 + 0.0002])}
    return zero, five


def test_model_parameters_hand_computed():
    zero, five = frontend_runs()
    plusargs, offset_mvv, slope = conversion.model_parameters(0, {0.0: zero, 5.0: five}, GAINS)
    assert slope == pytest.approx(0.98)
    assert offset_mvv == pytest.approx(0.002 * 15.625 / 0.98)
    assert plusargs["gain_narrow"] == pytest.approx(0.98)
    assert plusargs["offset_narrow_mvv"] == pytest.approx(offset_mvv)
    assert plusargs["reference_gain"] == pytest.approx(1.02)
    assert plusargs["leak1"] == pytest.approx(0.99)
    assert plusargs["vex"] == pytest.approx(1.19)
    assert plusargs["a2"] == pytest.approx(0.95)
    assert plusargs["span"] == 0
    assert [plusargs[f"ota_gain{index}"] for index in range(9)] == GAINS
    assert "gain_wide" not in plusargs


def test_model_parameters_wide_span_full_scale():
    zero, five = frontend_runs()
    plusargs, _, slope = conversion.model_parameters(1, {0.0: zero, 5.0: five}, GAINS)
    assert slope == pytest.approx(0.98 * 62.5 / 15.625)
    assert plusargs["gain_wide"] == pytest.approx(slope)
    assert plusargs["offset_wide_mvv"] == pytest.approx(0.002 * 62.5 / slope)
    assert plusargs["span"] == 1


def test_model_parameters_refuse_swapped_runs():
    zero, five = frontend_runs()
    with pytest.raises(measure.MeasurementError, match="slope"):
        conversion.model_parameters(0, {0.0: five, 5.0: zero}, GAINS)


def test_model_parameters_need_integrator_two_gain():
    zero, five = frontend_runs()
    five["integrator2_gain"] = None
    with pytest.raises(measure.MeasurementError):
        conversion.model_parameters(0, {0.0: zero, 5.0: five}, GAINS)


def pwl_points(text):
    numbers = [float(value) for line in text.splitlines() if line.startswith("+ ") and line != "+ )"
               for value in line[2:].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_forced_points_land_every_step_inside_each_window():
    strobes = [(1.0e-6, 1.0e-6 + 3.1e-9), (1.1e-3, 1.1e-3 + 3.1e-9)]
    samplings = [(2.0e-6, 2.0e-6 + 20e-9)]
    text = spice_run.forced_points([(strobes, 40e-12), (samplings, 2e-9)])
    assert text.startswith("vforce forced 0 pwl(")
    times, values = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    for (start, end), step in [(window, 40e-12) for window in strobes] + [(samplings[0], 2e-9)]:
        inside = (times >= start - step / 2) & (times <= end + step / 2)
        assert times[inside][0] == pytest.approx(start, abs=step / 100)
        assert times[inside][-1] >= end - step / 2
        assert np.diff(times[inside]) == pytest.approx(np.full(inside.sum() - 1, step), rel=1e-3)
        assert np.all(np.diff(values[inside]) != 0)


def test_forced_points_reject_overlapping_windows():
    with pytest.raises(spice_run.RunError):
        spice_run.forced_points([([(1.0e-6, 1.1e-6)], 40e-12), ([(1.05e-6, 1.2e-6)], 2e-9)])


def test_check_schedule_passes_phase_windows_and_rejects_edges_off_the_clock():
    windows = spice_run.phase_windows(4 * measure.CYCLE, 59, 59, 0.5e-9, 2.6e-9)
    assert len(windows) == 3
    edges = np.array([start + 0.5e-9 for start, _ in windows])
    spice_run.check_schedule(edges, 59)
    with pytest.raises(measure.MeasurementError):
        spice_run.check_schedule(edges + 5e-9, 59)
    with pytest.raises(measure.MeasurementError):
        spice_run.check_schedule(edges[:1] - measure.PERIOD, 59)
    with pytest.raises(measure.MeasurementError):
        spice_run.check_schedule(edges, 24)
