"""Average power of the macro over 20 cycles after 10 cycles of warm-up."""

import os
from pathlib import Path

from flexcode import measure

folder = Path(os.environ["SIGNOFF_DIR"])
columns = measure.read_columns(folder / "power.txt", ["avdd", "i_avdd", "dvdd", "i_dvdd"])
# a source that delivers current reads negative in ngspice; iref's 125 uA is drawn through avdd
supplies = {"avdd": (columns["avdd"], -columns["i_avdd"]), "dvdd": (columns["dvdd"], -columns["i_dvdd"])}
time = columns["time"]
total = measure.average_power(time, supplies, 100e-9, 300e-9)
analog = measure.average_power(time, {"avdd": supplies["avdd"]}, 100e-9, 300e-9)
print(f"avdd_mw = {analog * 1e3:.4f}")
print(f"dvdd_mw = {(total - analog) * 1e3:.4f}")
print(f"total_mw = {total * 1e3:.4f}")
