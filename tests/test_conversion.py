"""Tests of the conversion bench's model parameters and time points"""

import re

import numpy as np
import pytest

import conversion
import measure
import spice_run

GAINS = ([900.0 + index for index in range(9)], [700.0 + index for index in range(9)])


def table_terms(scale=15.625):
    ratios = np.array([-10.0, -5.0, 0.0, 5.0, 10.0]) * scale / 15.625
    inputs = 0.002 + 0.98 * ratios / scale + 1e-4 * (ratios / ratios[-1]) ** 2
    return {"ratios": ratios, "input_terms": inputs, "reference_term": 1.02, "vex": 1.19, "transfer_loss": 0.0,
            "hold_offset": 0.0, "leak1": 0.997, "leak2": 0.995, "a2": 0.96, "seconds": 100.0}


def test_model_parameters_carry_the_table():
    plusargs = conversion.model_parameters(10, table_terms(), GAINS)
    terms = table_terms()
    assert plusargs["frontend_narrow_points"] == 5
    assert [plusargs[f"frontend_narrow_ratio{index}"] for index in range(5)] == list(terms["ratios"])
    assert [plusargs[f"frontend_narrow_input{index}"] for index in range(5)] == list(terms["input_terms"])
    assert plusargs["reference_narrow"] == pytest.approx(1.02)
    for name, value in (("leak1", 0.997), ("leak2", 0.995), ("a2", 0.96), ("vex", 1.19)):
        assert plusargs[name] == pytest.approx(value)
    assert plusargs["span"] == 0
    assert plusargs["noise_input_v"] == 0.0
    assert [plusargs[f"ota1_gain{index}"] for index in range(9)] == GAINS[0]
    assert [plusargs[f"ota2_gain{index}"] for index in range(9)] == GAINS[1]
    assert not any(key.startswith("frontend_wide") for key in plusargs)


def test_model_parameters_add_the_offset_between_transfers():
    terms = dict(table_terms(), transfer_loss=0.004, hold_offset=3e-4)
    plusargs = conversion.model_parameters(10, terms, GAINS)
    assert plusargs["frontend_narrow_input2"] == pytest.approx(terms["input_terms"][2] + 0.996 * 3e-4)
    slope, offset_mvv = conversion.frontend_line(terms, 10)
    assert slope == pytest.approx(0.98)
    assert offset_mvv == pytest.approx((0.002 + 0.996 * 3e-4) * 15.625 / 0.98)


def test_model_parameters_name_the_wide_span():
    plusargs = conversion.model_parameters(40, table_terms(62.5), GAINS, noise_input_v=1e-4, noise_seed=7)
    assert plusargs["span"] == 1
    assert plusargs["frontend_wide_ratio4"] == pytest.approx(40.0)
    assert plusargs["noise_input_v"] == 1e-4 and plusargs["noise_seed"] == 7


def test_model_parameters_refuse_a_falling_or_short_table():
    terms = table_terms()
    with pytest.raises(measure.MeasurementError, match="rise"):
        conversion.model_parameters(10, dict(terms, input_terms=-terms["input_terms"]), GAINS)
    with pytest.raises(measure.MeasurementError, match="five"):
        conversion.model_parameters(10, dict(terms, ratios=terms["ratios"][:4]), GAINS)
    with pytest.raises(measure.MeasurementError, match="five"):
        conversion.model_parameters(10, dict(terms, ratios=terms["ratios"][::-1]), GAINS)


def test_two_point_terms_lie_on_the_line_through_two_points():
    terms = table_terms()
    line = conversion.two_point_terms(terms, 0.0, 5.0)
    slope = (terms["input_terms"][3] - terms["input_terms"][2]) / 5.0
    assert line["input_terms"] == pytest.approx(terms["input_terms"][2] + slope * terms["ratios"])
    assert line["input_terms"][3] == pytest.approx(terms["input_terms"][3])
    with pytest.raises(measure.MeasurementError):
        conversion.two_point_terms(terms, 0.0, 7.0)
    with pytest.raises(measure.MeasurementError):
        conversion.two_point_terms(terms, 5.0, 0.0)


def test_frontend_line_gain_and_offset():
    slope, offset_mvv = conversion.frontend_line(table_terms(), 10)
    assert slope == pytest.approx(0.98)
    assert offset_mvv == pytest.approx(0.002 * 15.625 / 0.98)
    slope, _ = conversion.frontend_line(table_terms(62.5), 40)
    assert slope == pytest.approx(0.98)
    terms = table_terms()
    with pytest.raises(measure.MeasurementError):
        conversion.frontend_line(dict(terms, input_terms=-terms["input_terms"]), 10)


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


def conversion_waveform(y1_offset, y2_offset, dip, dip_cycle):
    """Cycles of the run with the outputs' common modes off VCM and one VCM dip."""
    cycles = conversion.WARMUP_CYCLES + 3
    stop = conversion.cycle_origin(cycles) + 2e-6
    time = np.arange(0.0, stop, 5e-9)
    vcm = np.full_like(time, 0.40)
    dip_start = conversion.cycle_origin(dip_cycle) + 1.0 * measure.PERIOD
    vcm -= dip * np.exp(-(time - dip_start) / 1e-6) * (time >= dip_start)
    table = {"time": time, "vcm": vcm}
    for name, offset in (("y1", y1_offset), ("y2", y2_offset)):
        # the warm-up cycles are far off and must not count
        warm = np.where(time < conversion.cycle_origin(conversion.WARMUP_CYCLES), 0.1, 0.0)
        table[f"{name}p"] = vcm + offset + warm + 0.05
        table[f"{name}n"] = vcm + offset + warm - 0.05
    strobes = [conversion.cycle_origin(cycle) + 59 * measure.PERIOD for cycle in range(cycles)]
    return table, strobes


def test_common_mode_figures_known_answer():
    table, strobes = conversion_waveform(0.004, -0.002, 0.030, 1)
    figures = conversion.common_mode_figures(table, strobes)
    assert figures["cm_error_y1"] == pytest.approx(0.004, rel=1e-3)
    assert figures["cm_error_y2"] == pytest.approx(0.002, rel=1e-3)
    assert figures["vcm_settled"] == pytest.approx(0.40, abs=1e-6)
    assert figures["vcm_dip"] == pytest.approx(0.030, rel=1e-2)


def test_common_mode_figures_keep_y1_and_y2_apart():
    table, strobes = conversion_waveform(-0.001, 0.006, 0.002, 1)
    figures = conversion.common_mode_figures(table, strobes)
    assert figures["cm_error_y1"] == pytest.approx(0.001, rel=1e-3)
    assert figures["cm_error_y2"] == pytest.approx(0.006, rel=1e-3)


def test_vcm_dip_counts_warm_up_but_not_the_reset_of_the_controller():
    table, strobes = conversion_waveform(0.0, 0.0, 0.150, 0)
    assert conversion.common_mode_figures(table, strobes)["vcm_dip"] == pytest.approx(0.150, rel=1e-2)
    early = table["time"] < conversion.RESET_END
    table["vcm"] = np.where(early, 0.0, table["vcm"])
    assert conversion.common_mode_figures(table, strobes)["vcm_dip"] == pytest.approx(0.150, rel=1e-2)


def test_vcm_dip_of_the_converting_cycles_leaves_warm_up_out():
    table, strobes = conversion_waveform(0.0, 0.0, 0.150, 0)
    figures = conversion.common_mode_figures(table, strobes)
    assert figures["vcm_dip"] == pytest.approx(0.150, rel=1e-2)
    assert figures["vcm_dip_converting"] < 1e-6
    table, strobes = conversion_waveform(0.0, 0.0, 0.012, conversion.WARMUP_CYCLES + 1)
    assert conversion.common_mode_figures(table, strobes)["vcm_dip_converting"] == pytest.approx(0.012, rel=1e-2)


def test_conversion_table_columns(tmp_path):
    time = np.array([0.0, 1e-6, 2e-6])
    values = {"y1p": 0.5, "y1n": 0.3, "y2p": 0.35, "y2n": 0.45, "vcm": 0.4}
    columns = [np.full_like(time, values.get(name, 0.0)) for name in conversion.CONVERSION_COLUMNS]
    path = tmp_path / "conversion.txt"
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))
    table = conversion.read_conversion_table(path)
    assert table["y1"] == pytest.approx([0.2] * 3)
    assert table["y2"] == pytest.approx([-0.1] * 3)
    assert table["vcm"] == pytest.approx([0.4] * 3)
    np.savetxt(path, np.column_stack([part for column in columns[:-1] for part in (time, column)]))
    with pytest.raises(measure.MeasurementError, match="columns"):
        conversion.read_conversion_table(path)
