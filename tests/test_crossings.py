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
    assert "Run on revision abc1234" in text
