"""Tests of the sweep records"""

import pytest

import sweeps

NETLIST_LINE = ("Not a sign-off. Schematic of eb_ota, eb_bias, eb_comparator, eb_excite, eb_drivers; "
                "runs in build/sweeps/offset/spec")


def write_record(logs, name, body):
    logs.mkdir(parents=True, exist_ok=True)
    header = ["revision: abc1234", "revision at end: abc1234", "gds: build/gds/eb_frontend.gds sha256 0123456789ab",
              f"command: signoff sim {name}", "exit: 1"]
    (logs / f"{name}.log").write_text("\n".join(header + body) + "\n")


def write_run(folder, text, seed=None):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    (folder / "cells.spice").write_text("* The cells of bench offset\n* eb_frontend, extracted by Magic\n.subckt eb_frontend\n")
    if seed is not None:
        (folder / "header.spice").write_text(f"* run\n.lib x mos_tt_mismatch\n.option seed={seed} \n")


def offset_text(offset_10, offset_40):
    parts = "".join(f"offset_{span}_transfer_mvv = {value / 4}\noffset_{span}_hold_mvv = {3 * value / 4}\n"
                    f"offset_{span}_mvv = {value}\n" for span, value in ((10, offset_10), (40, offset_40)))
    return (f"top_plate_p_ff = 205.822\ntop_plate_exp_p_ff = 0.0000\ntop_plate_n_ff = 205.817\n"
            f"top_plate_exp_n_ff = 0.0000\ntop_plate_difference_ff = 0.0049\nrunning offset_10\n"
            + parts + f"offset_mvv = {max(abs(offset_10), abs(offset_40))}\n")


@pytest.fixture
def logs(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "LOGS", tmp_path / "sweeps")
    return tmp_path / "sweeps"


def test_point_folders_as_signoff_names_them():
    assert sweeps.point_folder("tt sample 3") == "tt_sample_3"
    assert sweeps.point_folder(sweeps.agreement_point_name("slow", -9.5, 10)) == "slow_ratio_mvv_-9.5_span_mvv_10.0"
    assert sweeps.point_folder(sweeps.agreement_point_name("fast", 20, 40)) == "fast_ratio_mvv_20.0_span_mvv_40.0"


def test_every_combination_is_run():
    commands = sweeps.sweep_commands(3)
    assert len(sweeps.agreement_points(10)) == 15 and len(sweeps.agreement_points(40)) == 12
    narrow = " ".join(commands["model_agreement"][0][1])
    assert "--at ratio_mvv=-9.5,-5,0,5,9.5 --at span_mvv=10" in narrow and "-j 3" in narrow
    offset = " ".join(commands["offset"][0][1])
    assert "--corner tt,slow,fast --samples 30 -j 3" in offset


def test_statistics_known_answer():
    values = sweeps.statistics_of([-0.1, 0.0, 0.1, 0.2])
    assert values["mean"] == pytest.approx(0.05)
    assert values["sigma"] == pytest.approx(0.129099, rel=1e-5)
    assert values["three_sigma"] == pytest.approx(3 * 0.129099, rel=1e-5)
    assert values["reach"] == pytest.approx(0.05 + 3 * 0.129099, rel=1e-5)
    assert values["worst"] == pytest.approx(0.2)
    # the worst magnitude is found in either order and either sign
    assert sweeps.statistics_of([0.3, -0.1])["worst"] == pytest.approx(0.3)
    assert sweeps.statistics_of([0.1, -0.3])["worst"] == pytest.approx(0.3)
    assert sweeps.statistics_of([-0.2, -0.4])["reach"] == pytest.approx(0.3 + 3 * 0.141421, rel=1e-5)


def test_statistics_count_the_samples_within_the_stretch_bound():
    # 0.1 itself counts, and so does -0.1; 0.1001 and -0.2 do not
    assert sweeps.statistics_of([-0.1, 0.0, 0.1, 0.2])["within_stretch"] == 3
    assert sweeps.statistics_of([0.1001, -0.2])["within_stretch"] == 0


def test_statistics_of_one_value_fails():
    with pytest.raises(sweeps.SweepError):
        sweeps.statistics_of([0.1])


def test_run_without_figures_is_a_failure_with_its_reason(tmp_path):
    assert sweeps.run_figures(tmp_path / "none", ["offset_mvv"]) == (None, "no run folder")
    write_run(tmp_path / "broken", "running offset_10\nerror: 3 transfers, expected 5\n")
    figures, reason = sweeps.run_figures(tmp_path / "broken", ["offset_mvv"])
    assert figures is None
    assert "printed no offset_mvv" in reason and "3 transfers" in reason
    write_run(tmp_path / "garbled", "offset_mvv = 0.0x1\n")
    assert sweeps.run_figures(tmp_path / "garbled", ["offset_mvv"])[0] is None


def test_record_without_header_fails(logs):
    logs.mkdir()
    (logs / "offset.log").write_text("offset tt mismatch: offset_mvv=0.01..0.02\n")
    with pytest.raises(sweeps.SweepError, match="no revision"):
        sweeps.read_record("offset")
    assert sweeps.read_record("model_agreement_10") is None


def test_reference_garbled_or_missing_fails(tmp_path):
    with pytest.raises(sweeps.SweepError):
        sweeps.reference_offsets(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\noffset,tt sample 1,abc,mV/V,schematic\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.reference_offsets(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,8.74,uV rms,schematic\n")
    with pytest.raises(sweeps.SweepError, match="no offset"):
        sweeps.reference_offsets(tmp_path / "values.csv")


def test_offset_section_keeps_failed_samples(logs, monkeypatch):
    monkeypatch.setattr(sweeps, "OFFSET_SAMPLES", 3)
    write_record(logs, "offset", ["offset tt mismatch: offset_mvv=...", NETLIST_LINE])
    values = {"tt": [(0.01, -0.02), (0.03, 0.01), (-0.02, 0.05)], "slow": [(0.1, 0.2), (0.3, -0.1), None],
              "fast": [None, None, (0.01, 0.01)]}
    for corner, samples in values.items():
        for sample, pair in enumerate(samples, start=1):
            folder = logs / "offset" / "spec" / "offset" / f"{corner}_sample_{sample}"
            write_run(folder, offset_text(*pair) if pair else "error: no transfers\n", seed=sample)
    text = "\n".join(sweeps.offset_section())
    assert "| tt | offset_10_mvv | 3 | 0 | 0.0067 | 0.0252 | 0.0755 | 0.0822 | 0.0300 | yes |" in text
    assert "| tt | offset_mvv | 3 | 0 |  |  |  |  | 0.0500 | yes |" in text
    assert "| slow | offset_40_mvv | 2 | 1 |" in text and "no, 1 failed |" in text
    assert "| fast | offset_10_mvv | 1 | 2 | | | | | | no figures |" in text
    assert "- slow sample 3: printed no offset_10_transfer_mvv, offset_10_hold_mvv, offset_10_mvv, " in text
    assert "offset_40_mvv, offset_mvv: error: no transfers" in text
    # the hold part is three quarters of each sample's offset
    assert "| tt | +/-40 mV/V | 0.0033 | 0.0088 | 0.0125 | 0.0100 | 0.0263 | 0.0375 |" in text
    assert "- slow sample 2: offset_10_mvv +0.30000 (transfer +0.07500, hold +0.22500), offset_40_mvv -0.10000" in text
    assert "- fast sample 1:" in text and "- fast sample 2:" in text
    assert "Sample k ran with mismatch seed k in 9 of 9 run headers" in text
    assert "eb_excite, eb_drivers. Extracted: eb_frontend" in text and "revision abc1234" in text


def test_agreement_section_lists_every_point(logs, monkeypatch):
    monkeypatch.setattr(sweeps, "AGREEMENT_INPUTS", {10: [-9.5, 5], 40: [38]})
    write_record(logs, "model_agreement_10", [NETLIST_LINE])
    figures = "code_error = 3\ntransistor_code = 350\nmodel_code = 347\nratio_mvv = 5.0\nratio_error_mvv = 0.031\ndecision_errors = 0\n"
    for corner in sweeps.CORNERS:
        folder = logs / "model_agreement_10" / "spec" / "conversion" / f"{corner}_ratio_mvv_5.0_span_mvv_10.0"
        write_run(folder, figures)
    text = "\n".join(sweeps.agreement_section())
    assert "| tt | 5 | 350 | 347 | +3 | no | 0 | +0.031 |" in text
    assert "| tt | -9.5 | failed |" in text
    assert "- slow, -9.5 mV/V, +/-10 mV/V: no run folder" in text
    assert "### +/-40 mV/V span\n\nNot run yet." in text


def test_sweep_log_keeps_header_and_output(logs, tmp_path, monkeypatch):
    gds = tmp_path / "eb_frontend.gds"
    gds.write_bytes(b"layout")
    monkeypatch.setattr(sweeps, "GDS", gds)
    monkeypatch.setattr(sweeps, "PROGRESS_SECONDS", 0.05)
    command = ["sh", "-c", "sleep 0.2; echo 'Not a sign-off. Configured netlists; runs in x'; exit 1",
               "offset", "--out", str(tmp_path / "out")]
    monkeypatch.setattr(sweeps, "sweep_commands", lambda jobs: {"offset": [("offset", command)]})
    sweeps.run_sweep("offset", 3)
    record = sweeps.read_record("offset")
    assert record["exit"] == "1"
    assert record["body"] == ["Not a sign-off. Configured netlists; runs in x"]
    assert record["gds"].endswith(sweeps.hashlib.sha256(b"layout").hexdigest()[:12])
    assert not (logs / "offset.output").exists()


def test_document_keeps_a_section_whose_logs_are_absent(logs, tmp_path, monkeypatch):
    document = tmp_path / "sweeps.md"
    monkeypatch.setattr(sweeps, "DOCUMENT", document)
    monkeypatch.setattr(sweeps, "AGREEMENT_INPUTS", {10: [5], 40: [38]})
    kept = f"## Offset over {sweeps.OFFSET_SAMPLES} mismatch samples\n\nRun on revision abc1234, with its table.\n"
    document.write_text("# Long sweeps\n\n" + kept + "## Model agreement over both spans\n\nold agreement text\n")
    write_record(logs, "model_agreement_10", [NETLIST_LINE])
    sweeps.write_document()
    text = document.read_text()
    assert kept in text
    assert "old agreement text" not in text and "| tt | 5 | failed |" in text
