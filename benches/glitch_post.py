"""Worst glitch impulse of the glitch bench's RSD transitions, and of its binary ones, in pV.s."""

import os
from pathlib import Path

from flexcode import bench, measure

folder = Path(os.environ["SIGNOFF_DIR"])
codes, modes, judged, binary_judged = bench.glitch_sequence()
time, v_d, edges = bench.clocked_record(folder / "glitch.txt", len(codes), float(os.environ["SIGNOFF_VDD"]))
for name, indices in (("impulse_pvs", judged), ("binary_impulse_pvs", binary_judged)):
    area, worst = measure.worst_glitch(time, v_d, bench.glitch_transitions(edges, indices))
    index = indices[worst]
    coding = "binary" if modes[index] else "RSD"
    print(f"worst {coding} transition {codes[index - 1]} to {codes[index]}")
    print(f"{name} = {area * 1e12:.4f}")
