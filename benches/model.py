"""Model bench: the tester's trim, the halves' currents and switching from the macro, then MTPR by the error model."""

import resource

from flexcode import bench, model, ngspice, plots, trim


def cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


run = bench.Run()
macro = bench.Macro(run, ngspice.Session(), sense=True)
loaded = cpu()
codes, first, measured = macro.tester_trim(settled_model=True)
trimmed = cpu()

# halves at the corner, trim held
macro.set_conditions(run.vdd, run.temp)
current = macro.half_currents()
found = macro.switching()
switched = cpu()
delay, charge = bench.switching_halves(found)
halves = model.Halves(current, delay, charge)

print(" ".join(f"trim_{name}={code}" for name, code in codes.items()))
print("half  current_uA  delay_ps  charge_fC  up_fC  down_fC")
for index, half in enumerate(model.HALVES):
    up, down, _ = found[half]
    print(f"{half:4}  {current[index] * 1e6:10.3f}  {delay[index] * 1e12:8.2f}  {charge[index] * 1e15:9.3f}"
          f"  {up * 1e15:7.2f}  {down * 1e15:7.2f}")

# the parameters as read, for plots
halves.write(run.folder / "halves.txt")

# the same draw with the dynamic terms left out, and with every trim DAC back at mid code
static = model.Halves.static(current)
rsd, binary = model.mtpr(halves), model.mtpr(halves, "binary")
print(f"static halves only: rsd {model.mtpr(static):.2f} dB, binary {model.mtpr(static, 'binary'):.2f} dB")
macro.set_trims(dict.fromkeys(trim.TRIMMED, trim.TRIM_MID))
untrimmed = model.Halves(macro.half_currents(), delay, charge)
print(f"trim DACs at mid code: rsd {model.mtpr(untrimmed):.2f} dB, binary {model.mtpr(untrimmed, 'binary'):.2f} dB")
plots.spectrum(run.folder / "mtpr.png", halves, f"MTPR at {run.corner}, sample {run.seed or 'none'}")
print(f"CPU time: load {loaded:.1f} s, tester's trim {trimmed - loaded:.1f} s, halves {switched - trimmed:.1f} s")
print(f"mtpr_db = {rsd:.3f}")
print(f"rsd_gain_db = {rsd - binary:.3f}")
