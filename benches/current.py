"""Current bench: trim at 27 C and 1.8 V, then the array current at the row's supply and temperature."""

from flexcode import bench, ngspice

run = bench.Run()
macro = bench.Macro(run, ngspice.Session())
codes, first, measured = macro.tester_trim()
macro.set_conditions(run.vdd, run.temp)
print(" ".join(f"trim_{name}={code}" for name, code in codes.items()))
current = macro.array_current()
print(f"CPU time of the run, ngspice included: {bench.cpu_seconds():.1f} s")
print(f"array_ma = {current * 1e3:.5f}")
