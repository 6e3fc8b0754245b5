"""Worst glitch impulse of the glitch bench's transitions, in pV.s."""

import os
from pathlib import Path

from flexcode import bench, measure

SETTLED = (6e-9, 9.5e-9)

folder = Path(os.environ["SIGNOFF_DIR"])
codes, judged = bench.glitch_codes()
time, v_d, edges = bench.clocked_record(folder / "glitch.txt", len(codes), float(os.environ["SIGNOFF_VDD"]))
transitions = [(edges[index], edges[index] + SETTLED[0], edges[index] + SETTLED[1]) for index in judged]
area, worst = measure.worst_glitch(time, v_d, transitions)
index = judged[worst]
print(f"worst transition {codes[index - 1]} to {codes[index]}")
print(f"impulse_pvs = {area * 1e12:.4f}")
