"""Settling and clock-to-output delay of the step bench's two full-scale steps."""

import os
from pathlib import Path

import numpy as np

from flexcode import bench, measure

folder = Path(os.environ["SIGNOFF_DIR"])
time, v_d, edges = bench.clocked_record(folder / "step.txt", bench.STEP_CODES, float(os.environ["SIGNOFF_VDD"]))
steps = [(edges[index], edges[index + 4]) for index in bench.STEP_EDGES]
settle, worst = measure.worst_settling(time, v_d, steps)

delays = []
for edge, stop in steps:
    start_level = measure.window_mean(time, v_d, edge - 2e-9, edge)
    final_level = measure.window_mean(time, v_d, stop - 1e-9, stop)
    middle = (start_level + final_level) / 2
    found = measure.crossings(time, v_d, middle, falling=final_level < start_level)
    found = found[(found > edge) & (found < stop)]
    if found.size == 0:
        raise measure.MeasureError(f"v_d never crosses its midpoint after the edge at {edge * 1e9:.4g} ns")
    delays.append(found[0] - edge)

print(f"settle_ns = {settle * 1e9:.4f}")
print(f"delay_ns = {max(delays) * 1e9:.4f}")
print(f"full_scale_mv = {abs(measure.window_mean(time, v_d, steps[0][1] - 1e-9, steps[0][1]) - measure.window_mean(time, v_d, steps[0][0] - 2e-9, steps[0][0])) * 1e3:.3f}")
