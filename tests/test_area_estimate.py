import pytest

import area_estimate as area


def test_values_and_expressions():
    assert area.value("2u", {}) == pytest.approx(2e-6)
    assert area.value("{9u*branch}", {"branch": 2}) == pytest.approx(18e-6)
    with pytest.raises(area.AreaError):
        area.value("{9u*missing}", {})
    with pytest.raises(area.AreaError):
        area.value("abc", {})


def test_footprints_by_kind():
    kind, size = area.footprint("sg13_lv_nmos", {"w": 4e-6, "l": 1e-6, "ng": 2})
    assert kind == "mos" and size == pytest.approx(2 * (2 + 0.6) * (1 + 0.6))
    assert area.footprint("cap_cmim", {"w": 5e-6, "l": 5e-6}) == ("cap", pytest.approx(5.6 * 5.6))
    with pytest.raises(area.AreaError, match="no footprint"):
        area.footprint("unknown_device", {"w": 1e-6, "l": 1e-6})
    with pytest.raises(area.AreaError, match="has no l"):
        area.footprint("sg13_lv_pmos", {"w": 1e-6})


def test_hierarchy_passes_parameters_down():
    cells = {
        "top": {"defaults": {}, "lines": [["xa", "a", "b", "inner", "branch=2"], ["cw", "a", "0", "5f"]]},
        "inner": {"defaults": {"branch": "1"}, "lines": [["xm", "d", "g", "s", "b", "sg13_lv_nmos", "w={1u*branch}", "l=1u"]]},
    }
    totals = area.block_area(cells, "top")
    assert totals["mos"] == pytest.approx((2 + 0.6) * (1 + 0.6))
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.block_area(cells, "missing")


def test_every_block_of_the_converter_is_estimated():
    cells = area.read_cells()
    for name in area.UNDRAWN + [area.DRAWN]:
        assert area.estimate(area.block_area(cells, name)) > 0.0
