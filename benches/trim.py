"""Trim bench: the tester's routine at 27 C and 1.8 V, then all 256 codes at the corner before and after trim."""

import numpy as np

from flexcode import bench, measure, ngspice, plots, trim

run = bench.Run()
macro = bench.Macro(run, ngspice.Session())
errors, trims = macro.tester_trim()

macro.set_conditions(run.vdd, run.temp)
macro.set_trims(dict.fromkeys(trim.TRIMMED, trim.TRIM_MID))
before = macro.levels(range(256))
macro.set_trims(trims)
after = macro.levels(range(256))

inl_before, dnl_before = measure.linearity([before[code] for code in range(256)])
inl, dnl = measure.linearity([after[code] for code in range(256)])
plots.linearity(run.folder / "inl.png", inl_before, inl, f"INL at {run.corner}, sample {run.seed or 'none'}")

print(" ".join(f"error_{name}={value:+.3f}u" for name, value in errors.items()))
print(" ".join(f"trim_{name}={code}" for name, code in trims.items()))
print(f"inl_untrimmed_lsb = {np.max(np.abs(inl_before)):.4f}")
print(f"dnl_untrimmed_lsb = {np.max(np.abs(dnl_before)):.4f}")
print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
