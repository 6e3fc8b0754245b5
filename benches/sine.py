"""Sine bench: trim, then 48 samples of a full-scale sine of 5 cycles through the whole macro."""

import numpy as np

from flexcode import bench, measure, ngspice, plots

SAMPLES, CYCLES = 48, 5
CODES = [int(round(127.5 + 127.5 * np.sin(2 * np.pi * CYCLES * n / SAMPLES))) for n in range(SAMPLES)]

run = bench.Run()
macro = bench.Macro(run, ngspice.Session())
trims, first, measured = macro.tester_trim()
time, v_d, edges = bench.run_clocked(run, CODES, trims, "sine", settled=True)
values = measure.readings(time, v_d, edges)

plots.record(run.folder / "sine.png", time, v_d, edges, values, "48-sample sine, " + run.corner)
print(" ".join(f"trim_{name}={code}" for name, code in trims.items()))
print(f"CPU time of the run, ngspice included: {bench.cpu_seconds():.1f} s")
print(f"error_lsb = {measure.tracking_error(CODES, values):.4f}")
