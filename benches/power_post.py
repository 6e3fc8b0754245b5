"""Average power of the macro over 20 cycles after 10 cycles of warm-up."""

import os
import sys
from pathlib import Path

import numpy as np

from flexcode import measure

START, STOP = 100e-9, 300e-9

folder = Path(os.environ["SIGNOFF_DIR"])
columns = measure.read_columns(folder / "power.txt", ["avdd", "i_avdd", "dvdd", "i_dvdd", "outp", "outn"])
time = columns["time"]

# The codes alternate 0 and 255, so v_d must swing to both ends every cycle. A coder that never
# switches would read a low dvdd power and pass the row.
v_d = measure.differential(columns["outp"], columns["outn"])
inside = (time >= START) & (time <= STOP)
crossings = np.count_nonzero(np.diff(np.sign(v_d[inside])) != 0)
print(f"v_d from {v_d[inside].min() * 1e3:.1f} to {v_d[inside].max() * 1e3:.1f} mV, {crossings} zero crossings")
if v_d[inside].max() < 0.18 or v_d[inside].min() > -0.18 or crossings < 19:
    sys.exit("the output did not swing full scale every cycle, so the coder or the drivers did not switch")

# a source that delivers current reads negative in ngspice; iref's 125 uA is drawn through avdd
supplies = {"avdd": (columns["avdd"], -columns["i_avdd"]), "dvdd": (columns["dvdd"], -columns["i_dvdd"])}
total = measure.average_power(time, supplies, START, STOP)
analog = measure.average_power(time, {"avdd": supplies["avdd"]}, START, STOP)
print(f"avdd_mw = {analog * 1e3:.4f}")
print(f"dvdd_mw = {(total - analog) * 1e3:.4f}")
print(f"total_mw = {total * 1e3:.4f}")
