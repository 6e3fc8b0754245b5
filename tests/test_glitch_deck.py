import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_glitch_deck_matches_its_generator():
    made = subprocess.run([sys.executable, "benches/make_glitch.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT)}, check=True).stdout
    assert (ROOT / "benches/glitch.sp").read_text() == made
