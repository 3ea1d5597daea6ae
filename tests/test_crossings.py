"""Tests of the offset crossings record"""

import pytest

import crossings


def write_sample(logs, corner, sample, offset_10, offset_40):
    folder = logs / "offset" / "spec" / "offset" / f"{corner}_sample_{sample}"
    folder.mkdir(parents=True)
    if offset_10 is None:
        (folder / "command.log").write_text("error: 3 transfers, expected 9\n")
        return
    lines = [f"offset_{span}_{part}mvv = {value / (2 if part else 1)}"
             for span, value in ((10, offset_10), (40, offset_40)) for part in ("transfer_", "hold_", "")]
    lines.append(f"offset_mvv = {max(abs(offset_10), abs(offset_40))}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def logs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "LOGS", tmp_path)
    monkeypatch.setattr(crossings, "OFFSET_CORNERS", ["tt_1v08_0c", "ff_1v32_85c"])
    monkeypatch.setattr(crossings, "OFFSET_SAMPLES", 2)
    return tmp_path


def test_offset_section_not_run(logs):
    assert "Not run yet." in crossings.offset_section()


def test_offset_section_takes_the_worst_magnitude_in_either_order(logs):
    (logs / "offset.log").write_text("revision: abc1234\nrevision at end: abc1234\ncommand: signoff sim x\nexit: 0\n")
    write_sample(logs, "tt_1v08_0c", 1, 0.02, -0.30)
    write_sample(logs, "tt_1v08_0c", 2, -0.05, 0.10)
    write_sample(logs, "ff_1v32_85c", 1, -0.01, 0.04)
    write_sample(logs, "ff_1v32_85c", 2, None, None)
    text = "\n".join(crossings.offset_section())
    assert "| tt_1v08_0c | 0.0500 | 0.3000 | 0.3000 | no | none |" in text
    assert "| ff_1v32_85c | 0.0100 | 0.0400 | 0.0400 | yes | sample 2: printed no offset_10_transfer_mvv" in text
    assert "Run on revision abc1234" in text and "No run netlist to read." in text


def test_offset_section_fails_on_a_log_without_its_header(logs):
    (logs / "offset.log").write_text("offset tt_1v08_0c mismatch: offset_mvv=0.01..0.02\n")
    with pytest.raises(crossings.sweeps.SweepError, match="no revision"):
        crossings.offset_section()


def test_tables_keep_the_sections_whose_logs_are_absent(logs, tmp_path, monkeypatch):
    document = tmp_path / "crossings.md"
    monkeypatch.setattr(crossings, "DOCUMENT", document)
    monkeypatch.setattr(crossings, "BENCHES", [("eb_ota", "ota", []), ("eb_excite", "excite", [])])
    monkeypatch.setattr(crossings, "CORNERS", ["fast_hot_low"])
    document.write_text("# Corner crossings\n\n## ota (eb_ota)\n\nRun on revision old.\n\n| fast_hot_low | old figures |\n\n"
                        "## excite (eb_excite)\n\nold excite text\n")
    (logs / "excite_fast_hot_low.log").write_text("revision: new\nexcite fast_hot_low: exp_v=0.1\n")
    crossings.write_tables({"ota": crossings.logged("ota"), "excite": crossings.logged("excite")})
    text = document.read_text()
    assert "| fast_hot_low | old figures |" in text
    assert "old excite text" not in text and "| fast_hot_low | exp_v=0.1 |" in text
    assert "## offset (eb_frontend, 2 mismatch samples)\n\nNot run yet." in text
