"""Excursion of v_d outside its settled band at binary 127/128 and back, in mV."""

import os
from pathlib import Path

from flexcode import bench, measure

CODES = (127, 128, 127)
DECK = bench.ROOT / "benches/binary_glitch.sp"

# The moving edges are found from the number of codes, so a deck that plays other codes would be misread.
if any(line not in DECK.read_text().splitlines() for line in bench.code_sources(CODES, [1] * len(CODES)).splitlines()):
    raise SystemExit(f"{DECK} does not play codes {CODES} in binary mode")

folder = Path(os.environ["SIGNOFF_DIR"])
time, v_d, edges = bench.clocked_record(folder / "binary_glitch.txt", len(CODES), float(os.environ["SIGNOFF_VDD"]))
low, high = bench.GLITCH_SETTLED
transitions = [(edges[index], (edges[index - 1] + low, edges[index - 1] + high), (edges[index] + low, edges[index] + high))
               for index in range(1, len(CODES))]
for index, (edge, before, after) in enumerate(transitions, start=1):
    levels = [measure.window_mean(time, v_d, *window) for window in (before, after)]
    found = measure.band_excursion(time, v_d, edge, *levels)
    print(f"{CODES[index - 1]} to {CODES[index]}: settled {levels[0] * 1e3:.3f} to {levels[1] * 1e3:.3f} mV, "
          f"excursion {found * 1e3:.3f} mV")

excursion, worst = measure.worst_excursion(time, v_d, transitions)
print(f"worst transition {CODES[worst]} to {CODES[worst + 1]}")
print(f"excursion_mv = {excursion * 1e3:.4f}")
