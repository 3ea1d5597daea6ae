"""Tests of the waveform measurements"""

import numpy as np
import pytest

import measure


def test_falling_edges_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert measure.falling_edges(time, signal, 0.6) == pytest.approx([2.5])
    assert measure.rising_edges(time, signal, 0.6) == pytest.approx([0.5])


def test_falling_edges_ignore_rising_ones():
    time = np.linspace(0.0, 1.0, 11)
    signal = np.where(time > 0.45, 1.0, 0.0)
    assert len(measure.falling_edges(time, signal, 0.5)) == 0


def test_sample_outside_waveform_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        measure.sample(time, np.array([0.0, 1.0]), 2.0)


def test_frontend_terms_known_answer():
    vex = 1.2
    scale = measure.A1 * vex
    # input 0.32 of full scale, reference exactly one
    steps = [scale * (0.32 - 1.0), scale * (0.32 + 1.0)]
    input_term, reference_term = measure.frontend_terms(steps, vex)
    assert input_term == pytest.approx(0.32)
    assert reference_term == pytest.approx(1.0)


def test_frontend_terms_reject_swapped_reference():
    vex = 1.2
    scale = measure.A1 * vex
    steps = [scale * (0.32 + 1.0), scale * (0.32 - 1.0)]
    with pytest.raises(measure.MeasurementError):
        measure.frontend_terms(steps, vex)


def test_frontend_terms_reject_missing_excitation():
    with pytest.raises(measure.MeasurementError):
        measure.frontend_terms([0.01, 0.02], 0.0)


def test_converted_ratio_scales_by_span():
    assert measure.converted_ratio(0.32, 1.0, 10) == pytest.approx(5.0)
    assert measure.converted_ratio(0.08, 1.0, 40) == pytest.approx(5.0)
    assert measure.converted_ratio(0.32, 2.0, 10) == pytest.approx(2.5)


def test_leakage_separates_gain_from_offset():
    before = [0.010, 0.030]
    after = [0.010 * 0.99 + 0.001, 0.030 * 0.99 + 0.001]
    assert measure.leakage(before, after) == pytest.approx(0.99)
    assert measure.leakage(before[::-1], after[::-1]) == pytest.approx(0.99)


def test_leakage_needs_distinct_states():
    with pytest.raises(measure.MeasurementError):
        measure.leakage([0.01, 0.01], [0.01, 0.01])


def test_parse_codes_and_decisions():
    text = "x\ncosim decision 1 cycle 0 at 5\ncosim code 348 span 0 short 1 at 100\ncosim decision 0 cycle 1 at 9\n"
    assert measure.parse_codes(text) == [348]
    assert measure.parse_decisions(text) == [1, 0]
    assert measure.parse_codes("garbled cosim code span") == []


def test_parse_figures_takes_only_clean_lines():
    text = "gain = 62.5\nnoise: 3\nbad = nan\n  offset_mvv = -1.5e-2 \nname = 1 2\n"
    assert measure.parse_figures(text) == {"gain": 62.5, "offset_mvv": -0.015}


def test_gain_table_interpolates_in_decibels():
    vout = [-0.2, 0.0, 0.2]
    gain_db = [40.0, 60.0, 40.0]
    table = measure.gain_table(vout, gain_db, [0.0, 0.1, -0.2])
    assert table == pytest.approx([1000.0, 10 ** 2.5, 100.0])


def test_gain_table_rejects_bad_sweeps():
    with pytest.raises(measure.MeasurementError):
        measure.gain_table([0.2, 0.0, -0.2], [40, 60, 40], [0.0])
    with pytest.raises(measure.MeasurementError):
        measure.gain_table([-0.1, 0.0, 0.1], [40, 60, 40], [0.2])


def test_settling_error_of_an_exponential():
    tau, step = 1.0, 0.075
    times = np.array([3.0, 4.0, 5.0, 6.0, 7.0])
    samples = step * (1.0 - np.exp(-times / tau))
    expected = step * np.exp(-7.0 / tau)
    assert measure.settling_error(samples) == pytest.approx(expected, rel=1e-9)
    # falling step settles the same way
    assert measure.settling_error(-samples) == pytest.approx(expected, rel=1e-9)


def test_settling_error_of_a_slow_tail_is_extrapolated():
    tau, step = 10.0, 0.06
    times = np.array([12.0, 13.0, 14.0, 15.0, 16.0])
    samples = step * (1.0 - np.exp(-times / tau))
    assert measure.settling_error(samples) == pytest.approx(step * np.exp(-16.0 / tau), rel=1e-6)


def test_settling_error_ignores_a_steady_drift():
    tau, step, drift = 2.0, 0.06, -2.5e-7
    times = np.array([11.0, 12.0, 13.0, 14.0, 15.0])
    samples = step * (1.0 - np.exp(-times / tau)) + drift * times
    assert measure.settling_error(samples) == pytest.approx(step * np.exp(-15.0 / tau), rel=1e-6)


def test_settling_error_of_a_drift_with_jitter_is_its_last_two_steps():
    # steps of a leakage ramp read from the fast corner, in uV: their changes are jitter
    steps = np.array([-0.176, -0.175, -0.188, -0.200]) * 1e-6
    samples = 0.0779 + np.concatenate(([0.0], np.cumsum(steps)))
    assert measure.settling_error(samples) == pytest.approx(0.388e-6, rel=1e-6)
    assert measure.settling_error(samples[::-1]) >= 0.35e-6


def test_settling_error_of_a_ringing_tail_is_not_small():
    samples = [1.0, 0.997, 1.002, 0.999, 1.0015]
    assert measure.settling_error(samples) >= 0.0015


def test_settling_error_needs_five_samples():
    with pytest.raises(measure.MeasurementError):
        measure.settling_error([1.0, 1.0, 1.0, 1.0])


def test_read_table_rejects_wrong_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    assert measure.read_table(path, ["a", "b"])["b"] == pytest.approx([2.0, 2.0])
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, ["a", "b", "c"])
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0 garbled\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, ["a", "b"])


def test_average_power_of_a_pulsed_current():
    import power

    period = measure.CYCLE
    time = np.linspace(0.0, 3.2 * period, 32001)
    transfer = np.where((time % period) < 0.5 * period, 1.2, 0.0)
    # 1 uA steady plus 240 uA for 1/64 of each cycle
    pulse = np.where((time % period) > 0.6 * period, 1.0, 0.0) * np.where((time % period) < 0.6 * period + period / 64, 1.0, 0.0)
    current = 1e-6 + 240e-6 * pulse
    table = {"time": time, "transfer1": transfer, "current": current}
    expected = 1.2 * (1e-6 + 240e-6 / 64)
    assert power.average_power(table, 1.2, 2) == pytest.approx(expected, rel=1e-2)


def test_average_power_needs_enough_cycles():
    import power

    time = np.linspace(0.0, 1.0, 11)
    table = {"time": time, "transfer1": np.zeros(11), "current": np.ones(11)}
    with pytest.raises(measure.MeasurementError):
        power.average_power(table, 1.2, 2)


def test_halve_step_touches_only_tran_lines():
    import spice_run

    assert spice_run.halve_step("tran 200n 1.4e-4") == "tran 100n 1.4e-4"
    assert spice_run.halve_step(".tran 50n 10u uic") == ".tran 25n 10u uic"
    assert spice_run.halve_step("tran 200n 1.1e-3 0 200n uic") == "tran 100n 1.1e-3 0 100n uic"
    assert spice_run.halve_step("save v(tran)") == "save v(tran)"
    assert spice_run.halve_step("* tran 200n 1u") == "* tran 200n 1u"


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([0.1, -0.3]) == pytest.approx(0.3)
    assert measure.worst_magnitude([-0.3, 0.1]) == pytest.approx(0.3)
    assert measure.worst_magnitude([0.2, 0.05]) == pytest.approx(0.2)
    assert measure.worst_magnitude([0.05, 0.2]) == pytest.approx(0.2)


def test_worst_magnitude_rejects_missing_figures():
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([0.1, float("nan")])


def test_inl_of_a_straight_line_is_zero():
    import linearity

    ratios = np.linspace(-10.0, 10.0, 21)
    middle = 256 * 257 / 4.0
    codes = middle * (1.0 + 0.98 * ratios / 15.625) + 3.0
    inl, _ = linearity.inl_percent(ratios, codes, 256, 15.625)
    assert inl == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        linearity.inl_percent(ratios, codes[::-1], 256, 15.625)


def bump_codes(ratios, index, size):
    middle = 256 * 257 / 4.0
    converted = 0.99 * ratios + 0.05
    converted[index] += size
    return middle * (1.0 + converted / 15.625)


def test_inl_finds_a_bump_of_known_size():
    import linearity

    ratios = np.linspace(-10.0, 10.0, 21)
    # a 0.02 mV/V bump over a 20 mV/V span, against the line through the end points
    inl, where = linearity.inl_percent(ratios, bump_codes(ratios, 15, 0.02), 256, 15.625)
    assert inl == pytest.approx(0.1, rel=1e-6)
    assert where == pytest.approx(ratios[15])
    doubled, _ = linearity.inl_percent(ratios, bump_codes(ratios, 15, 0.04), 256, 15.625)
    assert doubled == pytest.approx(0.2, rel=1e-6)
    negative, where = linearity.inl_percent(ratios, bump_codes(ratios, 4, -0.02), 256, 15.625)
    assert negative == pytest.approx(0.1, rel=1e-6)
    assert where == pytest.approx(ratios[4])


def test_inl_of_a_bow_is_measured_from_the_end_points():
    import linearity

    # converted = r + k (r^2 - 100) is 100 k below the end-point line at zero
    ratios = np.linspace(-10.0, 10.0, 41)
    middle = 256 * 257 / 4.0
    codes = middle * (1.0 + (ratios + 1e-4 * (ratios ** 2 - 100.0)) / 15.625)
    inl, where = linearity.inl_percent(ratios, codes, 256, 15.625)
    assert inl == pytest.approx(100.0 * 0.01 / 20.0, rel=1e-6)
    assert where == pytest.approx(0.0)


def test_inl_rejects_mismatched_points():
    import linearity

    with pytest.raises(measure.MeasurementError):
        linearity.inl_percent([0.0, 1.0], [1.0, 2.0, 3.0], 256, 15.625)


def test_inl_rejects_garbled_sweeps():
    import linearity

    ratios = np.linspace(-10.0, 10.0, 21)
    codes = bump_codes(ratios, 3, 0.0)
    with pytest.raises(measure.MeasurementError):
        linearity.inl_percent(ratios[::-1], codes, 256, 15.625)
    with pytest.raises(measure.MeasurementError):
        linearity.inl_percent(ratios, codes[::-1], 256, 15.625)
    garbled = codes.copy()
    garbled[5] = float("nan")
    with pytest.raises(measure.MeasurementError):
        linearity.inl_percent(ratios, garbled, 256, 15.625)


TABLE_RATIOS = [0.0, 0.0, 10.0, -10.0, 5.0, -5.0, 0.0]
TABLE_SIGNS = [1, -1, 1, -1, 1, -1, -1]
TABLE_STATES = [0.0, -1.0, 0.0, -0.36, 0.0, -0.68, 0.0]
TABLE_INPUTS = {0.0: 0.001, 10.0: 0.641, -10.0: -0.638, 5.0: 0.321, -5.0: -0.319}


def table_steps(reference=0.99, loss=0.0035):
    return [TABLE_INPUTS[ratio] - sign * reference - loss * state
            for ratio, sign, state in zip(TABLE_RATIOS, TABLE_SIGNS, TABLE_STATES)]


def test_table_terms_separate_inputs_reference_and_transfer_loss():
    found, reference, loss = measure.table_terms(TABLE_RATIOS, TABLE_SIGNS, table_steps(), TABLE_STATES)
    assert reference == pytest.approx(0.99)
    assert loss == pytest.approx(0.0035)
    assert found == pytest.approx(TABLE_INPUTS)
    doubled = [2.0 * step for step in table_steps()]
    found, reference, loss = measure.table_terms(TABLE_RATIOS, TABLE_SIGNS, doubled, TABLE_STATES)
    assert reference == pytest.approx(1.98)
    assert loss == pytest.approx(0.007)
    assert found[10.0] == pytest.approx(1.282)


def test_table_terms_reject_swapped_signs_or_an_unsolvable_set():
    swapped = [-sign for sign in TABLE_SIGNS]
    with pytest.raises(measure.MeasurementError, match="wrong sign"):
        measure.table_terms(TABLE_RATIOS, swapped, table_steps(), TABLE_STATES)
    with pytest.raises(measure.MeasurementError, match="separate"):
        measure.table_terms(TABLE_RATIOS, TABLE_SIGNS, table_steps(), [0.0] * 7)
    with pytest.raises(measure.MeasurementError, match="separate"):
        measure.table_terms(TABLE_RATIOS[:6], TABLE_SIGNS[:6], table_steps()[:6], TABLE_STATES[:6])
    with pytest.raises(measure.MeasurementError):
        measure.table_terms(TABLE_RATIOS, TABLE_SIGNS[:6], table_steps(), TABLE_STATES)
    garbled = table_steps()
    garbled[2] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.table_terms(TABLE_RATIOS, TABLE_SIGNS, garbled, TABLE_STATES)


def test_fitted_line_slope_and_offset():
    before = np.array([0.0, -0.03, 0.02, -0.04, 0.01])
    assert measure.fitted_line(before, 0.997 * before + 2e-5) == pytest.approx((0.997, 2e-5))
    assert measure.fitted_line(before, 2e-5 - 0.997 * before) == pytest.approx((-0.997, 2e-5))


def test_fitted_slope_takes_the_offset_apart():
    before = np.array([0.0, -0.03, 0.02, -0.04, 0.01])
    assert measure.fitted_slope(before, 0.997 * before + 2e-5) == pytest.approx(0.997)
    assert measure.fitted_slope(before, -2.0 * before) == pytest.approx(-2.0)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_slope(np.full(5, 0.01), before)
    with pytest.raises(measure.MeasurementError):
        measure.fitted_slope(before[:2], before[:2])
    with pytest.raises(measure.MeasurementError):
        measure.fitted_slope(before, np.append(before[:4], np.nan))


def test_code_noise_is_referred_to_the_bridge_output():
    import noise

    # codes of rms 8 give 8 x 15.625 / 16448 mV/V, times 1.2 V
    codes = 20000.0 + 8.0 * np.array([1.0, -1.0] * 8)
    expected = np.std(codes, ddof=1) * 15.625 / 16448.0 * 1.2 * 1e3
    assert noise.code_noise_uv(codes, 1.2, 10, 256) == pytest.approx(expected)
    assert noise.code_noise_uv(codes, 1.2, 40, 256) == pytest.approx(4.0 * expected)
    with pytest.raises(measure.MeasurementError):
        noise.code_noise_uv(codes[:4], 1.2, 10, 256)
    with pytest.raises(measure.MeasurementError):
        noise.code_noise_uv(codes, 0.0, 10, 256)


def test_mim_unit_is_the_design_unit():
    import noise

    assert noise.mim_capacitance(6.4, 6.4) == pytest.approx(62.46e-15, rel=1e-3)


def test_decimation_factor_tends_to_four_thirds_over_n():
    import noise

    assert noise.decimation_factor(1) == pytest.approx(1.0)
    assert noise.decimation_factor(256) * 256 == pytest.approx(4.0 / 3.0, rel=5e-3)


def test_cycle_noise_known_parts():
    import noise

    # 4 pF at 300 K gives 2kT/C = 2.07e-9 V^2, 45.5 uV
    total, parts = noise.cycle_noise(300.0, 4e-12, 0.0, 2e-12, 100e-6, 30e-6)
    assert parts["sampling"] == pytest.approx(45.5e-6, rel=1e-2)
    assert parts["ota_transfer"] == pytest.approx(50e-6)
    assert parts["autozero"] == pytest.approx(30e-6)
    assert total == pytest.approx((2 * 45.5e-6 ** 2 + 50e-6 ** 2 + 30e-6 ** 2) ** 0.5, rel=1e-2)


def test_mim_units_flatten_with_extraction_names():
    import noise

    text = """.subckt pair top bottom
xu0 top bottom cap_cmim w=6.4u l=6.4u
xu1 top bottom cap_cmim w=6.4u l=6.4u
.ends pair
.subckt block a b
xp a inner pair
xs a hidden nest
xq inner
+ b pair
xr a b cap_cmim w=12.8u l=6.4u ; wider unit
.ends block
.subckt nest top bottom
xu top bottom cap_cmim w=6.4u l=6.4u
.ends nest
"""
    units = noise.mim_units(noise.subcircuits(text), "block")
    assert len(units) == 6
    assert noise.capacitance_between(units, "a", {"hidden"}) == pytest.approx(62.46e-15, rel=1e-3)
    assert noise.capacitance_between(units, "a", {"inner"}) == pytest.approx(2 * 62.46e-15, rel=1e-3)
    assert noise.capacitance_between(units, "inner", {"b"}) == pytest.approx(2 * 62.46e-15, rel=1e-3)
    assert noise.capacitance_between(units, "a", {"b"}) == pytest.approx(noise.mim_capacitance(12.8, 6.4))
    with pytest.raises(measure.MeasurementError):
        noise.capacitance_between(units, "b", {"a"})
    with pytest.raises(measure.MeasurementError):
        noise.mim_units(noise.subcircuits(text), "missing")


def test_tighter_tolerance_touches_only_option_lines():
    import spice_run

    assert spice_run.tighter_tolerance(".option method=gear reltol=1e-3 xtrtol=7") == ".option method=gear reltol=1e-4 xtrtol=7"
    assert spice_run.tighter_tolerance("* reltol=1e-3") == "* reltol=1e-3"


def test_trapezoidal_touches_only_option_lines():
    import spice_run

    assert spice_run.trapezoidal(".option method=gear reltol=1e-3") == ".option reltol=1e-3"
    assert spice_run.trapezoidal("* .option method=gear") == "* .option method=gear"
    assert spice_run.trapezoidal(".option reltol=1e-3") == ".option reltol=1e-3"


def test_code_to_ratio_known_answers():
    assert measure.code_to_ratio(264, 32, 15.625) == pytest.approx(0.0)
    assert measure.code_to_ratio(348, 32, 15.625) == pytest.approx(15.625 * 84 / 264)
    assert measure.code_to_ratio(264 - 84, 32, 62.5) == pytest.approx(-62.5 * 84 / 264)


def decision_waveforms(inputs, decisions, vdd=1.2):
    """Comparator input held through each strobe and the decision latched 2 ns after it."""
    strobes = (np.arange(len(inputs)) + 1.0) * measure.CYCLE
    time = np.unique(np.concatenate([np.linspace(0.0, strobes[-1] + measure.CYCLE, 4001),
                                     strobes - 0.5e-9, strobes + 1e-9, strobes + 3e-9]))
    index = np.clip(np.searchsorted(strobes + 1e-9, time, side="left"), 0, len(inputs) - 1)
    latched = np.clip(np.searchsorted(strobes + 2e-9, time, side="left") - 1, -1, len(inputs) - 1)
    comparator_input = np.asarray(inputs)[index]
    decision = np.where(latched >= 0, np.asarray(decisions, dtype=float)[np.maximum(latched, 0)] * vdd, 0.0)
    return time, comparator_input, decision, strobes


def test_decision_errors_count_only_beyond_the_margin():
    inputs = [5e-3, -5e-3, 0.5e-3, -3e-3, 3e-3, -0.8e-3]
    decisions = [1, 1, 0, 0, 0, 1]
    time, comparator_input, decision, strobes = decision_waveforms(inputs, decisions)
    errors = measure.decision_errors(time, comparator_input, decision, strobes, 1.2)
    assert [value for _, value in errors] == pytest.approx([-5e-3, 3e-3])
    assert [when for when, _ in errors] == pytest.approx([strobes[1], strobes[4]])


def test_decision_errors_catch_a_swapped_sign():
    inputs = [5e-3, -5e-3, 0.5e-3, -3e-3, 3e-3]
    decisions = [1, 0, 0, 0, 1]
    time, comparator_input, decision, strobes = decision_waveforms(inputs, decisions)
    assert measure.decision_errors(time, comparator_input, decision, strobes, 1.2) == []
    assert len(measure.decision_errors(time, -comparator_input, decision, strobes, 1.2)) == 4
    assert len(measure.decision_errors(time, comparator_input, 1.2 - decision, strobes, 1.2)) == 4


def test_decision_errors_reject_an_undecided_output():
    time, comparator_input, decision, strobes = decision_waveforms([5e-3, -5e-3], [1, 0])
    with pytest.raises(measure.MeasurementError, match="neither high nor low"):
        measure.decision_errors(time, comparator_input, np.full_like(time, 0.6), strobes, 1.2)
    with pytest.raises(measure.MeasurementError):
        measure.decision_errors(time, comparator_input, decision, [], 1.2)


def test_average_power_rejects_negative_or_zero_current():
    import power

    period = measure.CYCLE
    time = np.linspace(0.0, 3.2 * period, 3201)
    transfer = np.where((time % period) < 0.5 * period, 1.2, 0.0)
    for current in (-1e-6, 0.0):
        table = {"time": time, "transfer1": transfer, "current": np.full_like(time, current)}
        with pytest.raises(measure.MeasurementError, match="not above zero"):
            power.average_power(table, 1.2, 2)


def test_surrounding_blocks_include_only_what_the_netlist_lacks():
    import spice_run

    netlist = ".subckt eb_frontend a b\n.ends\n.subckt eb_bias vdd vss\n.ends\n.SUBCKT eb_ota x\n.ends\n"
    lines = spice_run.surrounding_blocks(netlist)
    assert [line.rsplit("/", 1)[1] for line in lines] == ["eb_comparator.spice", "eb_excite.spice", "eb_drivers.spice"]
    assert spice_run.surrounding_blocks(netlist + "".join(
        f".subckt {name} a\n.ends\n" for name in ("eb_comparator", "eb_excite", "eb_drivers"))) == []


def test_separate_terms_take_the_transfer_loss_out():
    import frontend

    scale = measure.A1 * 1.2
    held = [0.0001, -0.0366]
    after = [held[0] * (1 - 0.0035) + scale * (0.02 - 0.985), held[1] * (1 - 0.0035) + scale * (0.02 + 0.985)]
    run = {"vex": 1.2, "y1": np.array([0.0] + after), "y1_held": np.array(held)}
    assert frontend.separate_terms(run, 0.0035) == pytest.approx((0.02, 0.985))
    biased = frontend.separate_terms(run, 0.0)
    assert biased[0] == pytest.approx(0.02 - 0.0035 * (held[0] + held[1]) / 2 / scale)


ARM_VALUES = [1.0, 2.0, 1.0, 2.0, 1.0, 2.0, 1.0]
ARM_SIGNS = [+1, +1, +1, -1, +1, +1, -1]
ARM_STATES = [0.6, 0.3, -0.1, -0.4, 1.2, 0.8, 0.5]
ARM_TERMS = {1.0: (0.64, 0.98), 2.0: (0.6392, 0.9791)}
ARM_LOSS = 0.0034


def arm_steps(terms=ARM_TERMS, loss=ARM_LOSS):
    return [terms[arm][0] - sign * terms[arm][1] - loss * state
            for arm, sign, state in zip(ARM_VALUES, ARM_SIGNS, ARM_STATES)]


def test_arm_terms_known_answer():
    found = measure.arm_terms(ARM_VALUES, ARM_SIGNS, arm_steps(), ARM_STATES)
    for arm, (input_term, reference_term) in ARM_TERMS.items():
        assert found[arm][0] == pytest.approx(input_term, abs=1e-9)
        assert found[arm][1] == pytest.approx(reference_term, abs=1e-9)
    doubled = measure.arm_terms(ARM_VALUES, ARM_SIGNS, [2.0 * step for step in arm_steps()], ARM_STATES)
    assert doubled[2.0][0] == pytest.approx(2.0 * ARM_TERMS[2.0][0], rel=1e-6)


def test_arm_terms_reject_swapped_signs_and_missing_cycles():
    with pytest.raises(measure.MeasurementError):
        measure.arm_terms(ARM_VALUES, [-sign for sign in ARM_SIGNS], arm_steps(), ARM_STATES)
    with pytest.raises(measure.MeasurementError):
        measure.arm_terms(ARM_VALUES[:4], ARM_SIGNS[:4], arm_steps()[:4], ARM_STATES[:4])
    with pytest.raises(measure.MeasurementError):
        measure.arm_terms(ARM_VALUES, ARM_SIGNS[:6], arm_steps(), ARM_STATES)
    garbled = arm_steps()
    garbled[2] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.arm_terms(ARM_VALUES, ARM_SIGNS, garbled, ARM_STATES)


def test_common_mode_error_reads_just_before_each_strobe():
    time = np.linspace(0.0, 10e-6, 10001)
    vcm = np.full_like(time, 0.45)
    # the common mode is 3 mV off at the first strobe, 7 mV off at the second, and
    # jumps by 50 mV only after each strobe, which the reading must not see
    offset = np.where(time < 5e-6, 0.003, -0.007) + np.where((time > 2e-6) & (time < 2.5e-6), 0.05, 0.0)
    offset = offset + np.where((time > 7e-6) & (time < 7.5e-6), 0.05, 0.0)
    positive = vcm + offset + 0.1
    negative = vcm + offset - 0.1
    assert measure.common_mode_error(time, positive, negative, vcm, [2e-6, 7e-6]) == pytest.approx(0.007)
    # a doubled or swapped output is caught, not halved or cancelled
    assert measure.common_mode_error(time, positive, negative + 0.01, vcm, [2e-6]) == pytest.approx(0.008)
    assert measure.common_mode_error(time, -negative + 2 * vcm, -positive + 2 * vcm, vcm, [2e-6]) == pytest.approx(0.003)


def test_common_mode_error_against_a_moving_vcm():
    time = np.linspace(0.0, 4e-6, 4001)
    vcm = 0.45 - 0.01 * time / 4e-6
    positive, negative = np.full_like(time, 0.55), np.full_like(time, 0.35)
    assert measure.common_mode_error(time, positive, negative, vcm, [3e-6]) == pytest.approx(0.0075, rel=1e-3)


def test_common_mode_error_needs_strobes_inside_the_waveform():
    time = np.linspace(0.0, 1e-6, 11)
    level = np.full_like(time, 0.45)
    with pytest.raises(measure.MeasurementError):
        measure.common_mode_error(time, level, level, level, [])
    with pytest.raises(measure.MeasurementError):
        measure.common_mode_error(time, level, level, level, [2e-6])


def test_settled_level_is_the_time_weighted_mean():
    time = np.concatenate([np.linspace(0.0, 1.0, 11), np.linspace(1.05, 2.0, 20)])
    signal = np.where(time < 1.0, 0.40, 0.42)
    assert measure.settled_level(time, signal, [(1.2, 1.9)]) == pytest.approx(0.42)
    assert measure.settled_level(time, signal, [(0.2, 0.8), (1.2, 1.8)]) == pytest.approx(0.41)


def test_settled_level_rejects_windows_outside_the_waveform():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(measure.MeasurementError):
        measure.settled_level(time, time, [])
    with pytest.raises(measure.MeasurementError):
        measure.settled_level(time, time, [(0.5, 1.5)])
    with pytest.raises(measure.MeasurementError):
        measure.settled_level(time, time, [(0.8, 0.2)])


def test_largest_excursion_both_signs_and_after_the_start():
    time = np.linspace(0.0, 10.0, 1001)
    signal = np.full_like(time, 0.40)
    signal[100] = 0.10
    signal[500] = 0.385
    signal[800] = 0.41
    assert measure.largest_excursion(time, signal, 0.40, 2.0) == pytest.approx((0.015, 5.0))
    assert measure.largest_excursion(time, 0.8 - signal, 0.40, 2.0) == pytest.approx((0.015, 5.0))
    assert measure.largest_excursion(time, signal, 0.40, 0.0)[0] == pytest.approx(0.30)
    with pytest.raises(measure.MeasurementError):
        measure.largest_excursion(time, signal, 0.40, 11.0)
