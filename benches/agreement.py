"""Agreement bench: the error model from the block simulations against the whole macro on the model's trim codes,
settled at 33 codes and switching through the glitch bench's transitions."""

import numpy as np

from flexcode import bench, blocks, model, ngspice

LSB_AMPS = 2 * model.UNIT

run = bench.Run()
session = ngspice.Session()
parts = blocks.Blocks(run, session)
halves, switching = parts.halves, parts.switching
print(" ".join(f"trim_{name}={code}" for name, code in parts.trims.items()))

# The clocked run goes first, in batch ngspice, so the session loads the macro only after it.
start = bench.cpu_seconds()
codes, judged = bench.glitch_codes()
time, v_d, edges = bench.run_clocked(run, codes, parts.trims, "agreement_glitch")
clocked = bench.cpu_seconds() - start

# settled output at the agreement codes, through the load resistors
start = bench.cpu_seconds()
macro = bench.Macro(run, session)
macro.set_conditions(run.vdd, run.temp)
macro.set_trims(parts.trims)
macro.levels(bench.AGREEMENT_CODES)
transistors = np.array([macro.output_current[code] for code in bench.AGREEMENT_CODES])
swept = bench.cpu_seconds() - start

predicted = model.settled(model.steering(bench.AGREEMENT_CODES), halves)
error = (predicted - transistors) / LSB_AMPS
print("code  transistors_uA  model_uA  error_LSB")
for code, actual, expected, difference in zip(bench.AGREEMENT_CODES, transistors, predicted, error):
    print(f"{code:4d}  {actual * 1e6:14.3f}  {expected * 1e6:8.3f}  {difference:+9.4f}")

# switching: the model's area gets back the common delay, which its delays less their mean leave out
modelled = blocks.model_areas(codes, halves, switching.common_delay)
print(f"model area R A[n] - dV t_0 with R = {bench.LOAD_OHMS:g} ohm and t_0 = {switching.common_delay * 1e12:.2f} ps, "
      "the common delay from the falling clock edge to the load current in the switching core's run")
print(f"transistor area: net area of v_d less its level {bench.GLITCH_SETTLED[0] * 1e9:g} to "
      f"{bench.GLITCH_SETTLED[1] * 1e9:g} ns after the falling edge, over 10 ns from that edge")
print("step  codes     model_pVs  transistors_pVs  difference_pVs")
differences = []
for index in judged:
    actual = blocks.net_area(time, v_d, edges[index], bench.GLITCH_SETTLED)
    differences.append(modelled[index] - actual)
    print(f"{index:4d}  {codes[index - 1]:3d} to {codes[index]:3d}  {modelled[index] * 1e12:9.3f}"
          f"  {actual * 1e12:15.3f}  {differences[-1] * 1e12:+14.3f}")
largest, worst = blocks.largest(differences)
print(f"largest difference at step {judged[worst]}, codes {codes[judged[worst] - 1]} to {codes[judged[worst]]}")

parts.cpu["clocked macro"] = clocked
parts.cpu["macro at 33 codes"] = swept
print("CPU time: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in parts.cpu.items())
      + f", in all {bench.cpu_seconds():.1f} s")
print(f"dynamic_difference_pvs = {largest * 1e12:.4f}")
print(f"error_lsb = {blocks.largest(error)[0]:.4f}")
