import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_window_deck_matches_its_generator(tmp_path):
    out = tmp_path / "window.sp"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_window.py")], check=True,
                   env=os.environ | {"OUT": str(out)}, stdout=subprocess.DEVNULL)
    assert out.read_text() == (ROOT / "benches/window.sp").read_text()
