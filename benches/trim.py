"""Trim bench: the tester's routine at 27 C and 1.8 V, then all 256 codes at the corner after trim."""

import numpy as np

from flexcode import bench, measure, ngspice, plots, trim

run = bench.Run()
macro = bench.Macro(run, ngspice.Session())
codes, first, measured = macro.tester_trim()

# trimmed sweep at the corner
macro.set_conditions(run.vdd, run.temp)
after = macro.levels(range(256))
offset = macro.check(after)
steps_trimmed, unit = trim.half_steps(after)

# Untrimmed levels are derived from the trimmed sweep and each half's step at mid code, measured
# here at the corner, since a trim DAC adds current to its own half alone.
macro.set_trims(dict.fromkeys(trim.TRIMMED, trim.TRIM_MID))
steps_mid, _ = trim.half_steps(macro.levels(trim.tester_codes()))
before = trim.untrimmed_levels(after, steps_trimmed, steps_mid)

inl_before, dnl_before = measure.linearity(before)
inl, dnl = measure.linearity([after[code] for code in range(256)])

# levels and INL for the datasheet's plots
with open(run.folder / "levels.txt", "w") as table:
    table.write("# code untrimmed_v trimmed_v inl_untrimmed_lsb inl_lsb\n")
    for code in range(256):
        table.write(f"{code} {before[code]:.9e} {after[code]:.9e} {inl_before[code]:+.6f} {inl[code]:+.6f}\n")

plots.linearity(run.folder / "inl.png", inl_before, inl, f"INL at {run.corner}, sample {run.seed or 'none'}")
worse = np.max(np.abs(inl)) > np.max(np.abs(inl_before)) or np.max(np.abs(dnl)) > np.max(np.abs(dnl_before))

print(" ".join(f"error_{name}={value:+.3f}u" for name, value in first.items()))
for name in trim.TRIMMED:
    print(f"half {name}: " + " ".join(f"{code}:{error:+.4f}u" for code, error in sorted(measured[name].items())))
print(" ".join(f"trim_{name}={code}" for name, code in codes.items()))
print(f"cold operating point at code 255 less the swept level: {offset * 1e6:+.3f} uV")
print("untrimmed INL and DNL are derived from the trimmed sweep and the six halves' steps at mid code")
print(f"inl_untrimmed_lsb = {np.max(np.abs(inl_before)):.4f}")
print(f"dnl_untrimmed_lsb = {np.max(np.abs(dnl_before)):.4f}")
print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
print(f"CPU time of the run, ngspice included: {bench.cpu_seconds():.1f} s")
print(f"made_worse = {int(worse)}")
