"""Runs shared between benches of one signoff run"""

import concurrent.futures
import threading

import pytest

import spice_run

HEADER = """* tt ratio_mvv=5 span_mvv=10
.lib models.lib mos_tt
.temp 27
.param vdd=1.2
.param ratio_mvv=5
.param span_mvv=10
"""


def bench_folder(tmp_path, bench, point, header=HEADER, netlist="* The cells of bench x\nxdut a b eb_frontend\n"):
    folder = tmp_path / "run" / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist.replace("bench x", f"bench {bench}"))
    return {"directory": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice", "vdd": 1.2}


def test_corner_header_drops_the_point_variables_only(tmp_path):
    environment = bench_folder(tmp_path, "conversion", "tt_5")
    text = spice_run.corner_header(environment).read_text()
    assert ".param vdd=1.2" in text and ".lib models.lib mos_tt" in text
    assert "ratio_mvv" not in text.split("\n", 1)[1] and ".param span_mvv" not in text


def test_corner_header_needs_its_title_line(tmp_path):
    environment = bench_folder(tmp_path, "conversion", "tt_5", header=".temp 27\n")
    with pytest.raises(spice_run.RunError):
        spice_run.corner_header(environment)


def test_run_is_computed_once_for_benches_of_one_corner(tmp_path):
    calls = []

    def compute(environment):
        calls.append(environment["directory"])
        return {"terms": [1.0, 2.0]}

    first = spice_run.shared(bench_folder(tmp_path, "conversion", "tt_5"), "table 10", compute)
    second = spice_run.shared(bench_folder(tmp_path, "inl", "tt", header=HEADER.replace("=5", "=0")), "table 10", compute)
    assert first == second == {"terms": [1.0, 2.0]}
    assert len(calls) == 1


def test_runs_differ_by_what_they_run_and_by_their_corner(tmp_path):
    calls = []

    def compute(environment):
        calls.append(environment["directory"])
        return len(calls)

    spice_run.shared(bench_folder(tmp_path, "conversion", "tt_5"), "table 10", compute)
    spice_run.shared(bench_folder(tmp_path, "gain", "tt"), "table 40", compute)
    spice_run.shared(bench_folder(tmp_path, "inl", "slow", header=HEADER.replace("mos_tt", "mos_ss")), "table 10", compute)
    spice_run.shared(bench_folder(tmp_path, "noise", "tt", netlist="xdut a c eb_frontend\n"), "table 10", compute)
    assert len(calls) == 4


def test_second_bench_waits_for_the_first(tmp_path):
    started, release, calls = threading.Event(), threading.Event(), []

    def compute(environment):
        calls.append(1)
        started.set()
        release.wait(10)
        return "table"

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        first = pool.submit(spice_run.shared, bench_folder(tmp_path, "conversion", "tt_5"), "table 10", compute)
        started.wait(10)
        second = pool.submit(spice_run.shared, bench_folder(tmp_path, "inl", "tt"), "table 10", compute)
        release.set()
        assert first.result() == second.result() == "table"
    assert len(calls) == 1


def test_failed_run_leaves_nothing_to_share(tmp_path):
    def fail(environment):
        raise spice_run.RunError("ngspice failed")

    with pytest.raises(spice_run.RunError):
        spice_run.shared(bench_folder(tmp_path, "conversion", "tt_5"), "table 10", fail)
    assert spice_run.shared(bench_folder(tmp_path, "inl", "tt"), "table 10", lambda environment: "again") == "again"


def test_folder_outside_a_signoff_run_is_an_error(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir()
    (folder / "header.spice").write_text(HEADER)
    (folder / "cells.spice").write_text("xdut a b eb_frontend\n")
    environment = {"directory": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice"}
    with pytest.raises(spice_run.RunError):
        spice_run.shared(environment, "table 10", lambda environment: 1)
