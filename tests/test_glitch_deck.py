import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from flexcode import bench, trim

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("deck", ["glitch", "core"])
def test_deck_matches_its_generator(deck):
    made = subprocess.run([sys.executable, f"benches/make_{deck}.py"], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT)}, check=True).stdout
    assert (ROOT / f"benches/{deck}.sp").read_text() == made


def control_lines(text):
    return text.split(".control\n")[1].split(".endc")[0].splitlines()


def test_glitch_deck_keeps_the_edge_tolerance():
    lines = control_lines((ROOT / "benches/glitch.sp").read_text())
    assert not any("xtrtol" in line for line in lines)
    assert any(line.startswith("tran ") and line.endswith(f" 0 {bench.CLOCKED_CEILING}") for line in lines)


def test_only_settled_records_restore_the_tolerance(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "project_text", lambda path, folder: f"* {Path(path).name}")
    run = SimpleNamespace(corner="tt", header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                          folder=tmp_path)
    codes, trims = [0, 255, 0], dict.fromkeys(trim.TRIMMED, trim.TRIM_MID)
    edges = control_lines(bench.clocked_deck(run, codes, trims, "edges"))
    settled = control_lines(bench.clocked_deck(run, codes, trims, "settled", settled=True))
    assert bench.SETTLED_TOLERANCE not in edges
    assert settled.index(bench.SETTLED_TOLERANCE) < next(index for index, line in enumerate(settled)
                                                         if line.startswith("tran "))
