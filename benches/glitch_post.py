"""Worst glitch impulse of the glitch bench's transitions, in pV.s."""

import os
from pathlib import Path

from flexcode import bench, measure

folder = Path(os.environ["SIGNOFF_DIR"])
codes, judged = bench.glitch_codes()
time, v_d, edges = bench.clocked_record(folder / "glitch.txt", len(codes), float(os.environ["SIGNOFF_VDD"]))
area, worst = measure.worst_glitch(time, v_d, bench.glitch_transitions(edges, judged))
index = judged[worst]
print(f"worst transition {codes[index - 1]} to {codes[index]}")
print(f"impulse_pvs = {area * 1e12:.4f}")
