"""The power bench's reading on records with a known answer."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def write_record(folder, swing=True):
    """20 cycles of 0 and 255 with 5 mA from avdd and 1 mA from dvdd at 1.8 V, the output moving or stuck."""
    time = np.arange(0, 310e-9, 0.1e-9)
    v_d = 0.199 * np.where(np.floor(time / 10e-9) % 2 == 0, -1.0, 1.0) if swing else np.full(time.size, -0.199)
    columns = [np.full(time.size, 1.8), np.full(time.size, -5e-3), np.full(time.size, 1.8), np.full(time.size, -1e-3),
               1.7 - v_d / 2, 1.7 + v_d / 2]
    rows = [" ".join(f"{t:.6e} {column[index]:.6e}" for column in columns) for index, t in enumerate(time)]
    (folder / "power.txt").write_text("\n".join(rows) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "power_post.py")], cwd=ROOT, capture_output=True,
                          text=True, env={"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder)}, timeout=60)


def test_power_of_a_switching_record(tmp_path):
    write_record(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "avdd_mw = 9.0000" in result.stdout and "dvdd_mw = 1.8000" in result.stdout
    assert "total_mw = 10.8000" in result.stdout


def test_stuck_output_fails(tmp_path):
    write_record(tmp_path, swing=False)
    result = run(tmp_path)
    assert result.returncode != 0 and "total_mw" not in result.stdout


def test_missing_record_fails(tmp_path):
    assert run(tmp_path).returncode != 0
