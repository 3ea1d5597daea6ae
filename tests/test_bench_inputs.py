"""A missing or garbled bench input stops the run"""

import shutil
import subprocess
import sys

import pytest

import conversion
import logic_bench
import spice_run


@pytest.mark.parametrize("text", [None, "", "  ", "five", "5 mV/V"])
def test_parameter_rejects_missing_or_garbled_ratio(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_RATIO_MVV", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RATIO_MVV", text)
    with pytest.raises(spice_run.RunError, match="SIGNOFF_RATIO_MVV"):
        spice_run.parameter("ratio_mvv")


def test_parameter_reads_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RATIO_MVV", "-7")
    assert spice_run.parameter("ratio_mvv") == -7.0


def test_conversion_stops_on_missing_ratio_before_simulating(monkeypatch, tmp_path):
    for name, value in [("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", tmp_path), ("VDD", "1.2"), ("CORNER", "tt"), ("SPAN_MVV", "10")]:
        monkeypatch.setenv("SIGNOFF_" + name, str(value))
    monkeypatch.delenv("SIGNOFF_RATIO_MVV", raising=False)

    def no_simulation(*arguments, **keywords):
        raise AssertionError("a simulation started")

    monkeypatch.setattr(spice_run, "run_deck", no_simulation)
    monkeypatch.setattr(spice_run, "compile_verilog", no_simulation)
    monkeypatch.setattr(sys, "argv", ["conversion.py", "operating"])
    with pytest.raises(spice_run.RunError, match="SIGNOFF_RATIO_MVV"):
        conversion.main()
    assert list(tmp_path.iterdir()) == []


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"
    binary = tmp_path_factory.mktemp("model") / "eb_model.vvp"
    sources = [str(spice_run.ROOT / source) for source in spice_run.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, check=True)
    return binary


def run_model(binary, plusargs):
    command = ["vvp", "-N", str(binary)] + [f"+{name}={value}" for name, value in plusargs.items()]
    return subprocess.run(command, capture_output=True, text=True, cwd=binary.parent)


def test_model_stops_without_excitation(model_binary):
    plusargs = dict(logic_bench.IDEAL_MODEL, span=0, short=1)
    del plusargs["vex"]
    result = run_model(model_binary, plusargs)
    assert result.returncode != 0
    assert "missing plusarg +vex" in result.stdout + result.stderr


def test_model_converts_with_every_plusarg(model_binary):
    result = run_model(model_binary, dict(logic_bench.IDEAL_MODEL, span=0, short=1))
    assert result.returncode == 0
    assert "model_code = 264" in result.stdout


def test_model_needs_only_the_span_it_converts(model_binary):
    plusargs = dict(logic_bench.IDEAL_MODEL, span=1, short=1)
    del plusargs["gain_narrow"], plusargs["offset_narrow_mvv"]
    result = run_model(model_binary, plusargs)
    assert result.returncode == 0
    assert "model_code = " in result.stdout
    del plusargs["gain_wide"]
    result = run_model(model_binary, plusargs)
    assert result.returncode != 0
    assert "missing plusargs +gain_wide" in result.stdout + result.stderr
