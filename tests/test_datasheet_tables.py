import pytest

import datasheet_tables as tables


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_every_row_of_the_configuration_has_a_line():
    rows = tables.rows_of(tables.CONFIG)
    listed = {name for name, _, _, _ in tables.LINES}
    assert set(rows) == listed


def test_corner_table_lines(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "LINES", [("offset", "Offset", "", "extracted"), ("inl", "INL", "", "model")])
    values = tables.read_values(values_file(tmp_path, [
        "offset,tt sample 1,0.02,mV/V", "offset,tt sample 2,-0.06,mV/V",
        "offset,slow sample 1,0.09,mV/V", "inl,tt,0.01,%",
    ]))
    rows = {"offset": {"max": 0.25}, "inl": {"max": 0.05}}
    text = tables.corner_table(values, rows)
    assert "| offset |  | at most 0.25 | -0.06 | 0.09 | - | mV/V | extracted |" in text
    assert "| inl |  | at most 0.05 | 0.01 | - | - | % | model |" in text
    characteristics = tables.table(values, rows)
    assert "| Offset |  | -0.06 | -0.06 | 0.09 | mV/V | at most 0.25 | extracted |" in characteristics


def test_a_row_without_figures_stops_the_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "LINES", [("offset", "Offset", "", "extracted"), ("inl", "INL", "", "model")])
    values = tables.read_values(values_file(tmp_path, ["offset,tt,0.02,mV/V"]))
    rows = {"offset": {"max": 0.25}, "inl": {"max": 0.05}}
    with pytest.raises(tables.DatasheetError, match="no figure for inl"):
        tables.corner_table(values, rows)
    with pytest.raises(tables.DatasheetError, match="no figure for inl"):
        tables.table(values, rows)


def test_unreadable_values_stop_the_tables(tmp_path):
    with pytest.raises(tables.DatasheetError, match="no values file"):
        tables.read_values(tmp_path / "missing.csv")
    with pytest.raises(tables.DatasheetError, match="no number"):
        tables.read_values(values_file(tmp_path, ["offset,tt,abc,mV/V"]))


def test_sections_go_between_their_markers():
    text = f"intro\n{tables.RESULTS_BEGIN}\nold\n{tables.RESULTS_END}\ntail\n"
    assert tables.replace_section(text, "new", tables.RESULTS_BEGIN, tables.RESULTS_END) == \
        f"intro\n{tables.RESULTS_BEGIN}\nnew\n{tables.RESULTS_END}\ntail\n"
    with pytest.raises(tables.DatasheetError, match="no markers"):
        tables.replace_section("no markers here", "new")


def test_power_rows_name_their_goal():
    rows = tables.rows_of(tables.CONFIG)
    assert tables.limit_text(rows["power_analog"]) == "part of power_uw, at most 30"
    assert tables.limit_text(rows["noise"]) == "at most 15"


def test_a_figure_beyond_its_bar_is_marked(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "LINES", [("offset", "Offset", "", "extracted")])
    values = tables.read_values(values_file(tmp_path, ["offset,tt,0.02,mV/V", "offset,fast,0.3,mV/V"]))
    rows = {"offset": {"max": 0.25}}
    assert "| at most 0.25, not met |" in tables.corner_table(values, rows)
    assert "| at most 0.25, not met |" in tables.table(values, rows)
