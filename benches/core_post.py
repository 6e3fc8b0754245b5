"""Glitch impulse of the switching core's 28 transitions, the worst as core.impulse_pvs, in pV.s."""

import os
from pathlib import Path

from flexcode import bench, measure

folder = Path(os.environ["SIGNOFF_DIR"])
codes, judged = bench.glitch_codes()
time, v_d, edges = bench.clocked_record(folder / "core.txt", len(codes), float(os.environ["SIGNOFF_VDD"]))
transitions = bench.glitch_transitions(edges, judged)

# every transition's area, then the worst one
print("transition  area (pV.s)")
for index, (edge, start, stop) in zip(judged, transitions):
    area = measure.glitch_impulse(time, v_d, edge, measure.window_mean(time, v_d, start, stop))
    print(f"{codes[index - 1]:>3} to {codes[index]:<3}  {area * 1e12:.4f}")
area, worst = measure.worst_glitch(time, v_d, transitions)
index = judged[worst]
print(f"worst transition {codes[index - 1]} to {codes[index]}")
print(f"impulse_pvs = {area * 1e12:.4f}")
