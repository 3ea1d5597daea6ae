"""Tests of the datasheet plot readers"""

import matplotlib.image
import numpy as np
import pytest

import datasheet_plots
import measure
from conversion import CONVERSION_COLUMNS

NARROW_STEP_MVV = 15.625 / (256 * 257 / 4)


def write_conversion(folder, rows):
    path = folder / datasheet_plots.CONVERSION_RUN / "conversion.txt"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def conversion_rows(times):
    """wrdata rows: the time before every vector, y1p = time, y2p = -time, the rest zero."""
    rows = []
    for time in times:
        values = [time, 0.0, -time] + [0.0] * (len(CONVERSION_COLUMNS) - 3)
        rows.append([number for value in values for number in (time, value)])
    return rows


def write_csv(path, header, rows):
    path.write_text(",".join(header) + "\n" + "\n".join(",".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_conversion_read_by_column(tmp_path):
    write_conversion(tmp_path, conversion_rows([0.0, 1e-6, 1e-6, 2e-6]))
    table, _ = datasheet_plots.read_conversion(tmp_path)
    assert table["y1"] == pytest.approx([0.0, 1e-6, 1e-6, 2e-6])
    assert table["y2"] == pytest.approx([0.0, -1e-6, -1e-6, -2e-6])


def test_conversion_missing_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.read_conversion(tmp_path)


def test_conversion_garbled_fails(tmp_path):
    path = write_conversion(tmp_path, conversion_rows([0.0, 1e-6]))
    path.write_text(path.read_text().replace("e-06", "x-06", 1))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_conversion(tmp_path)


def test_conversion_short_of_columns_fails(tmp_path):
    write_conversion(tmp_path, [row[:-2] for row in conversion_rows([0.0, 1e-6])])
    with pytest.raises(datasheet_plots.PlotError, match="columns"):
        datasheet_plots.read_conversion(tmp_path)


def test_conversion_time_going_back_fails(tmp_path):
    write_conversion(tmp_path, conversion_rows([0.0, 2e-6, 1e-6]))
    with pytest.raises(datasheet_plots.PlotError, match="back"):
        datasheet_plots.read_conversion(tmp_path)


def test_transfer_sorted_by_span_and_ratio(tmp_path):
    rows = [(40, 256, 20, 18000), (10, 256, 5, 21712), (10, 256, -5, 11184), (10, 256, 0, 16448),
            (40, 256, -20, 14000), (40, 256, 0, 16448)]
    path = write_csv(tmp_path / "transfer.csv", datasheet_plots.TRANSFER_COLUMNS, rows)
    cycles, spans, conditions = datasheet_plots.read_transfer(path)
    assert cycles == 256 and conditions == ""
    assert sorted(spans) == [10, 40]
    assert spans[10][0] == pytest.approx([-5, 0, 5])
    assert spans[10][1] == pytest.approx([11184, 16448, 21712])


@pytest.mark.parametrize("header, rows, message", [
    (["span_mvv", "cycles", "ratio_mvv"], [(10, 256, 0)], "no column code"),
    (datasheet_plots.TRANSFER_COLUMNS, [(10, 256, 0, "abc")], "not a number"),
    (datasheet_plots.TRANSFER_COLUMNS, [(10, 256, -5, 1), (10, 32, 0, 2), (10, 256, 5, 3)], "cycles"),
    (datasheet_plots.TRANSFER_COLUMNS, [(10, 256, -5, 1), (10, 256, 5, 3)], "three or more"),
    (datasheet_plots.TRANSFER_COLUMNS, [(10, 256, -5, 1), (10, 256, -5, 2), (10, 256, 5, 3)], "distinct"),
    (datasheet_plots.TRANSFER_COLUMNS, [(20, 256, -5, 1), (20, 256, 0, 2), (20, 256, 5, 3)], "not a span"),
    (datasheet_plots.TRANSFER_COLUMNS, [], "no rows"),
])
def test_transfer_garbled_fails(tmp_path, header, rows, message):
    path = write_csv(tmp_path / "transfer.csv", header, rows)
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_transfer(path)


def test_transfer_length_from_the_summary_beside_it(tmp_path):
    rows = [(10, -10, 96), (10, 0, 264), (10, 10, 433)]
    path = write_csv(tmp_path / "transfer.csv", ["span_mvv", "ratio_mvv", "code"], rows)
    with pytest.raises(datasheet_plots.PlotError, match="no column cycles"):
        datasheet_plots.read_transfer(path)
    (tmp_path / "transfer.json").write_text('{"cycles": 32, "corner": "tt", "revision": "abc1234"}')
    cycles, spans, conditions = datasheet_plots.read_transfer(path)
    assert cycles == 32 and conditions == "tt, revision abc1234"
    assert spans[10][1] == pytest.approx([96, 264, 433])
    (tmp_path / "transfer.json").write_text('{"corner": "tt"}')
    with pytest.raises(datasheet_plots.PlotError, match="unreadable summary"):
        datasheet_plots.read_transfer(path)


def test_transfer_missing_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.read_transfer(tmp_path / "transfer.csv")


def test_endpoint_inl_known_answer():
    ratios = np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
    middle = 256 * 257 / 4
    # a straight line with one code high at zero
    codes = middle + ratios / NARROW_STEP_MVV
    codes[2] += 1
    inl = datasheet_plots.endpoint_inl(ratios, codes, 256, 10)
    assert inl[2] == pytest.approx(100.0 * NARROW_STEP_MVV / 20.0)
    assert inl[[0, 1, 3, 4]] == pytest.approx(0.0, abs=1e-12)
    # a gain error alone leaves no end-point INL
    assert datasheet_plots.endpoint_inl(ratios, middle + 2 * ratios / NARROW_STEP_MVV, 256, 10) == pytest.approx(0.0, abs=1e-12)


def test_endpoint_inl_sign_follows_the_code():
    ratios = np.array([-10.0, 0.0, 10.0])
    codes = 256 * 257 / 4 + ratios / NARROW_STEP_MVV
    codes[1] -= 2
    assert datasheet_plots.endpoint_inl(ratios, codes, 256, 10)[1] == pytest.approx(-2 * 100.0 * NARROW_STEP_MVV / 20.0)


def test_noise_known_answer(tmp_path):
    rows = [(seed, 16448 + (1 if seed % 2 else -1), 256, 10, 1.2) for seed in range(1, 11)]
    path = write_csv(tmp_path / "noise.csv", datasheet_plots.NOISE_COLUMNS, rows)
    microvolts, code_step, cycles = datasheet_plots.read_noise(path)
    assert cycles == 256
    assert code_step == pytest.approx(1000.0 * 1.2 * NARROW_STEP_MVV)
    assert np.abs(microvolts) == pytest.approx(np.full(10, code_step))
    # the wide span's step is four times the narrow one's
    wide = write_csv(tmp_path / "wide.csv", datasheet_plots.NOISE_COLUMNS, [(seed, code, cycles, 40, 1.2)
                                                                            for seed, code, cycles, _, _ in rows])
    assert datasheet_plots.read_noise(wide)[1] == pytest.approx(4 * code_step)


@pytest.mark.parametrize("rows, message", [
    ([(1, 16448, 256, 10, 1.2)], "no spread"),
    ([(1, 16448, 256, 10, 1.2), (1, 16449, 256, 10, 1.2)], "twice"),
    ([(1, 16448, 256, 10, 1.2), (2, 16449, 256, 10, 1.3)], "vex_v"),
    ([(1, 16448, 256, 10, 0), (2, 16449, 256, 10, 0)], "excitation"),
    ([(1, 16448, 256, 10, 1.2), (2, "nan", 256, 10, 1.2)], "not finite"),
])
def test_noise_garbled_fails(tmp_path, rows, message):
    path = write_csv(tmp_path / "noise.csv", datasheet_plots.NOISE_COLUMNS, rows)
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_noise(path)


def test_noise_missing_fails(tmp_path):
    with pytest.raises(datasheet_plots.PlotError, match="missing"):
        datasheet_plots.read_noise(tmp_path / "noise.csv")


def test_plots_are_800_by_500(tmp_path):
    write_conversion(tmp_path, conversion_rows(np.linspace(0.0, 1e-3, 50)))
    path = datasheet_plots.plot_conversion(tmp_path, tmp_path / "figures")
    assert matplotlib.image.imread(path).shape[:2] == (500, 800)
    rows = [(seed, 16448 + seed % 3, 256, 10, 1.2) for seed in range(1, 20)]
    noise = datasheet_plots.plot_noise(write_csv(tmp_path / "noise.csv", datasheet_plots.NOISE_COLUMNS, rows),
                                       tmp_path / "figures")
    assert matplotlib.image.imread(noise).shape[:2] == (500, 800)


def test_code_step_matches_the_controller_scale():
    assert measure.code_to_ratio(16449, 256, 15.625) == pytest.approx(NARROW_STEP_MVV)


def test_a_named_run_shows_the_file_inside_its_folder(tmp_path):
    path = tmp_path / "spec" / "noise" / "tt" / "noise_conversions.csv"
    assert datasheet_plots.named(path, tmp_path, "the CI run on revision abc1234") == \
        "the CI run on revision abc1234, spec/noise/tt/noise_conversions.csv"
