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
    for key in [key for key in plusargs if key.startswith("frontend_narrow")]:
        del plusargs[key]
    result = run_model(model_binary, plusargs)
    assert result.returncode == 0
    assert "model_code = " in result.stdout
    del plusargs["frontend_wide_points"]
    result = run_model(model_binary, plusargs)
    assert result.returncode != 0
    assert "missing plusargs +frontend_wide_points" in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["frontend_narrow_input3", "frontend_narrow_ratio0", "reference_narrow",
                                  "leak2", "ota2_gain4", "noise_input_v", "noise_seed"])
def test_model_stops_on_a_missing_table_entry(model_binary, name):
    plusargs = dict(logic_bench.IDEAL_MODEL, span=0, short=1)
    del plusargs[name]
    result = run_model(model_binary, plusargs)
    assert result.returncode != 0
    assert f"missing plusarg +{name}" in result.stdout + result.stderr


def test_model_stops_outside_its_table(model_binary):
    result = run_model(model_binary, dict(logic_bench.IDEAL_MODEL, span=0, short=1, ratio_mvv=90.0))
    assert result.returncode != 0
    assert "outside the narrow front-end table" in result.stdout + result.stderr


def model_code(binary, plusargs):
    result = run_model(binary, plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return int(result.stdout.split("model_code = ")[1].split()[0])


def test_model_table_point_is_met_exactly(model_binary):
    # a table that reads +5 mV/V as +6 gives the code of an ideal +6 mV/V there
    plusargs = dict(logic_bench.IDEAL_MODEL, span=0, short=1, ratio_mvv=5.0)
    for index, ratio in enumerate((-10.0, -5.0, 0.0, 5.0, 10.0)):
        plusargs[f"frontend_narrow_ratio{index}"] = ratio
        plusargs[f"frontend_narrow_input{index}"] = (6.0 if ratio == 5.0 else ratio) / 15.625
    ideal_six = model_code(model_binary, dict(logic_bench.IDEAL_MODEL, span=0, short=1, ratio_mvv=6.0))
    assert model_code(model_binary, plusargs) == ideal_six
    assert ideal_six == 365


def test_model_noise_moves_codes_only_when_asked(model_binary):
    quiet = dict(logic_bench.IDEAL_MODEL, span=0, short=0, ratio_mvv=1.3)
    codes = [model_code(model_binary, dict(quiet, noise_input_v=noise, noise_seed=seed))
             for noise, seed in ((0.0, 1), (0.0, 2), (200e-6, 1), (200e-6, 2), (200e-6, 1))]
    assert codes[0] == codes[1]
    assert codes[2] != codes[3]
    assert codes[2] == codes[4]
