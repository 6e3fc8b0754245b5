"""Agreement bench: the error model's settled output against the transistors' at 33 codes, on the same draw."""

import numpy as np

from flexcode import bench, model, ngspice

LSB_AMPS = 2 * model.UNIT

run = bench.Run()
macro = bench.Macro(run, ngspice.Session(), sense=True)
codes, first, measured = macro.tester_trim(settled_model=True)
macro.set_conditions(run.vdd, run.temp)

# the model's halves come from one operating point, the transistors' output from a sweep of the 33 codes
halves = model.Halves.static(macro.half_currents())
macro.levels(bench.AGREEMENT_CODES)
transistors = np.array([macro.output_current[code] for code in bench.AGREEMENT_CODES])
predicted = model.settled(model.steering(bench.AGREEMENT_CODES), halves)
error = (predicted - transistors) / LSB_AMPS

print(" ".join(f"trim_{name}={code}" for name, code in codes.items()))
print("code  transistors_uA  model_uA  error_LSB")
for code, actual, expected, difference in zip(bench.AGREEMENT_CODES, transistors, predicted, error):
    print(f"{code:4d}  {actual * 1e6:14.3f}  {expected * 1e6:8.3f}  {difference:+9.4f}")
print(f"error_lsb = {np.max(np.abs(error)):.4f}")
