"""Model bench: the tester's trim and the halves from the block simulations, then MTPR by the error model."""

from flexcode import bench, blocks, model, ngspice, plots

run = bench.Run()
parts = blocks.Blocks(run, ngspice.Session())
halves, switching = parts.halves, parts.switching
modelled = bench.cpu_seconds()

print(" ".join(f"trim_{name}={code}" for name, code in parts.trims.items()))
print("half  current_uA  delay_ps  charge_fC  up_fC  down_fC  node_fF  wire_fF  node_V  tester_V")
for index, half in enumerate(model.HALVES):
    print(f"{half:4}  {halves.current[index] * 1e6:10.3f}  {halves.delay[index] * 1e12:8.2f}"
          f"  {halves.charge[index] * 1e15:9.3f}  {switching.up[half] * 1e15:7.2f}  {switching.down[half] * 1e15:7.2f}"
          f"  {parts.capacitance[index] * 1e15:7.1f}  {parts.wire[index] * 1e15:7.1f}  {parts.levels[index]:6.4f}"
          f"  {parts.tester_levels[index]:8.4f}")
print(f"wire between the blocks on outp and outn: {parts.output_wire[0] * 1e15:.1f} and {parts.output_wire[1] * 1e15:.1f} fF")
print(f"common delay from the falling clock edge to the load current: {switching.common_delay * 1e12:.2f} ps")

# the parameters as read, for plots
halves.write(run.folder / "halves.txt")

rsd = model.averaged_spectrum(halves)
binary = model.averaged_spectrum(halves, "binary")
static = model.Halves.static(halves.current)
untrimmed = parts.untrimmed()
print(f"{model.SYMBOLS} symbols, phase seeds {model.SYMBOL_SEEDS[0]} to {model.SYMBOL_SEEDS[-1]}, "
      f"worst empty carrier in bin {model.worst_missing(rsd)} with RSD and {model.worst_missing(binary)} with binary")
print(f"static halves only: rsd {model.mtpr(static):.2f} dB, binary {model.mtpr(static, 'binary'):.2f} dB")
print(f"trim DACs at mid code: rsd {model.mtpr(untrimmed):.2f} dB, binary {model.mtpr(untrimmed, 'binary'):.2f} dB")
print(f"mean over the empty carriers: rsd {model.mean_mtpr_db(rsd):.2f} dB, binary {model.mean_mtpr_db(binary):.2f} dB")
plots.spectrum(run.folder / "mtpr.png", halves, f"MTPR at {run.corner}, sample {run.seed or 'none'}")

parts.cpu["model and plot"] = bench.cpu_seconds() - modelled
print("CPU time: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in parts.cpu.items())
      + f", in all {bench.cpu_seconds():.1f} s")
print(f"mtpr_db = {model.mtpr_db(rsd):.3f}")
print(f"mtpr_mean_db = {model.mean_mtpr_db(rsd):.3f}")
print(f"rsd_gain_db = {model.mtpr_db(rsd) - model.mtpr_db(binary):.3f}")
