"""Ramp bench: trim, then codes 0, 5, ... 255 through the whole macro at 100 MS/s."""

import numpy as np

from flexcode import bench, measure, ngspice, plots

CODES = list(range(0, 256, 5))

run = bench.Run()
macro = bench.Macro(run, ngspice.Session())
trims, first, measured = macro.tester_trim()
time, v_d, edges = bench.run_clocked(run, CODES, trims, "ramp")
values = measure.readings(time, v_d, edges)
error = measure.tracking_error(CODES, values)
slope, offset = measure.fit_line(np.repeat(CODES, 2), values.reshape(-1))

plots.record(run.folder / "ramp.png", time, v_d, edges, values, "52-code ramp, " + run.corner)
print(" ".join(f"trim_{name}={code}" for name, code in trims.items()))
print(f"step_mv = {slope * 1e3:.5f}")
print(f"error_lsb = {error:.4f}")
