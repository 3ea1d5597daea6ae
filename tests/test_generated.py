"""Generated decks equal what their generators write"""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_stability_deck_is_current(tmp_path):
    output = tmp_path / "stability.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_stability.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "benches" / "stability.sp").read_text()
