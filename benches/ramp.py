"""Ramp bench: trim, then codes 0, 5, ... 255 through the whole macro at 100 MS/s, in RSD or binary mode."""

import sys

import numpy as np

from flexcode import bench, measure, ngspice, plots

CODES = list(range(0, 256, 5))

binary = sys.argv[1:] == ["--binary"]
if sys.argv[1:] and not binary:
    sys.exit(f"usage: ramp.py [--binary], not {' '.join(sys.argv[1:])}")
name = "binary_ramp" if binary else "ramp"

run = bench.Run()
macro = bench.Macro(run, ngspice.Session())
trims, first, measured = macro.tester_trim()
time, v_d, edges = bench.run_clocked(run, CODES, trims, name, modes=[int(binary)] * len(CODES), settled=True)
values = measure.readings(time, v_d, edges)
error = measure.tracking_error(CODES, values)
slope, offset = measure.fit_line(np.repeat(CODES, 2), values.reshape(-1))

plots.record(run.folder / f"{name}.png", time, v_d, edges, values,
             f"52-code ramp{', binary mode' if binary else ''}, {run.corner}")
print(" ".join(f"trim_{half}={code}" for half, code in trims.items()))
print(f"CPU time of the run, ngspice included: {bench.cpu_seconds():.1f} s")
print(f"step_mv = {slope * 1e3:.5f}")
print(f"error_lsb = {error:.4f}")
