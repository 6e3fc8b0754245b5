"""Usage: vss_drop.py layout/source_array.tcl [layout/flexcode_core.tcl]

Ground drop of the drawn current core at full current, from the strap geometry of the layout script,
against the metal5 plate's bottom edge, or with the analog core's script against the core's vss pin.
"""

import re
import sys

import numpy

# Magic sky130A tech file: ohm per square and ohm per cut
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
# cut size, spacing and drawn border of each via, as Magic's GDS output cuts them (um)
CUT_RULE = {"via1": (0.15, 0.17, 0.055), "via2": (0.2, 0.2, 0.04), "via3": (0.2, 0.2, 0.06), "via4": (0.8, 0.8, 0.19)}

UNIT_UA = 15.625
GM_OVER_ID = 10.5
LSB_UA = 31.25
PEAK_LIMIT_MV = 1.5
REFERENCE_LIMIT_MV = 0.2
# trim DACs at mid code (2u each) and the bias's level-shift and mirror branches (3u each)
OTHER_UA = 6 * 2 * UNIT_UA + 2 * 3 * UNIT_UA


def read_layout(path):
    text = open(path).read()
    values = {}
    for name, value in re.findall(r"^set (\w+) (-?[0-9.]+)\s*$", text, re.M):
        values[name] = float(value)
    table = re.search(r"set placement \{(.*?)\}", text, re.S).group(1)
    rows = [line.split() for line in table.strip().splitlines()]
    if len(rows) != 16 or any(len(row) != 16 for row in rows):
        raise SystemExit("vss_drop: placement table is not 16 x 16")
    zones = {}
    for a, b, layer in re.findall(r"\[at \$base \$side (\S+) (\S+)\] x0 x1\n\s*rect (\w+)", text):
        if layer.startswith("via"):
            zones[layer] = (float(a), float(b))
    needed = ["pitch_x", "pitch_y", "grid", "vss_bottom", "vss_top", "vss_spine_inner", "vss_spine_outer",
              "vss_stack_outer", "dac_y"]
    missing = [name for name in needed if name not in values] + [v for v in ("via2", "via3", "via4") if v not in zones]
    if missing:
        raise SystemExit(f"vss_drop: {path} does not give {', '.join(missing)}")
    return values, rows, zones


def middle(zone):
    return (zone[0] + zone[1]) / 2


def cuts(via, width, length):
    size, space, border = CUT_RULE[via]
    across = int((width - 2 * border + space) // (size + space))
    along = int((length - 2 * border + space) // (size + space))
    return max(across, 0) * max(along, 0)


class Network:
    def __init__(self):
        self.index = {}
        self.resistors = []
        self.currents = {}

    def node(self, name):
        return self.index.setdefault(name, len(self.index))

    def resistor(self, a, b, ohms):
        if ohms <= 0:
            raise SystemExit(f"vss_drop: resistor {a}-{b} of {ohms} ohm")
        self.resistors.append((self.node(a), self.node(b), ohms))

    def via(self, a, b, via, width, length):
        count = cuts(via, width, length)
        if count == 0:
            raise SystemExit(f"vss_drop: {via} field {width} x {length} um holds no cut")
        self.resistor(a, b, CUT[via] / count)

    def solve(self, grounded):
        size = len(self.index)
        conductance = numpy.zeros((size, size))
        for a, b, ohms in self.resistors:
            g = 1.0 / ohms
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        injected = numpy.zeros(size)
        for name, amps in self.currents.items():
            injected[self.index[name]] += amps
        fixed = sorted(self.index[name] for name in grounded)
        free = [i for i in range(size) if i not in set(fixed)]
        volts = numpy.zeros(size)
        volts[free] = numpy.linalg.solve(conductance[numpy.ix_(free, free)], injected[free])
        return {name: volts[i] for name, i in self.index.items()}


# The metal5 plate is taken as held at vss along its bottom edge, where the half buses leave and the
# core joins the macro's ground. The trim DACs and the rest of the bias return at the foot of the
# spines.
def build(values, rows, zones):
    pitch_x, pitch_y, grid = values["pitch_x"], values["pitch_y"], int(values["grid"])
    width = grid * pitch_x
    strap = values["vss_top"] - values["vss_bottom"]
    spine = values["vss_spine_outer"] - values["vss_spine_inner"]
    stack = values["vss_stack_outer"] - values["vss_spine_inner"]
    via1_zone = (values["vss_spine_inner"] + 0.1, values["vss_spine_inner"] + 1.4)
    floor = values["dac_y"] - 0.6

    # slot of every grid cell: inner table with the dummy ring, row 0 at the bottom
    slot = {}
    for column in range(grid):
        for row in range(grid):
            inner = 0 < column < grid - 1 and 0 < row < grid - 1
            slot[column, row] = rows[grid - 2 - row][column - 1] if inner else "--"

    net = Network()

    # row straps: one node at every cell's tap, the ends on the via1 fields of both spines
    for row in range(grid):
        for column in range(grid - 1):
            net.resistor(("tap", row, column), ("tap", row, column + 1), SHEET["m1"] * pitch_x / strap)
        end = pitch_x / 2 + middle(via1_zone)
        for side, column in (("left", 0), ("right", grid - 1)):
            net.resistor(("tap", row, column), ("strap", side, row), SHEET["m1"] * end / strap)
            net.via(("strap", side, row), ("m2", side, row), "via1", via1_zone[1] - via1_zone[0], strap - 0.16)
        for column in range(grid):
            name = slot[column, row]
            if name != "--":
                net.currents[("tap", row, column)] = (0.5 if name in ("8a", "8b") else 1.0) * UNIT_UA * 1e-6

    # spines and stacks: one level a row over the array, and the same pitch down to the trim DACs
    levels = [row * pitch_y + (values["vss_bottom"] + values["vss_top"]) / 2 for row in range(grid)]
    below = []
    y = levels[0] - pitch_y
    while y > floor:
        below.append(y)
        y -= pitch_y
    levels = below[::-1] + levels
    stacked = [level > 0 or level < -21.0 for level in levels]
    x_via2, x_via3, x_via4 = middle(zones["via2"]), middle(zones["via3"]), middle(zones["via4"])
    for side in ("left", "right"):
        for level in range(len(levels)):
            row = level - len(below)
            m2 = ("m2", side, row)
            if level + 1 < len(levels):
                net.resistor(m2, ("m2", side, row + 1), SHEET["m2"] * pitch_y / spine)
            if not stacked[level]:
                continue
            m3, m4 = ("m3", side, row), ("m4", side, row)
            net.via(m2, m3, "via2", zones["via2"][1] - zones["via2"][0], pitch_y)
            net.resistor(m3, ("m3b", side, row), SHEET["m3"] * abs(x_via3 - x_via2) / pitch_y)
            net.via(("m3b", side, row), m4, "via3", zones["via3"][1] - zones["via3"][0], pitch_y)
            net.resistor(m4, ("m4b", side, row), SHEET["m4"] * abs(x_via3 - x_via4) / pitch_y)
            net.via(("m4b", side, row), ("m5", side, row), "via4", zones["via4"][1] - zones["via4"][0], pitch_y)
            if level + 1 < len(levels) and stacked[level + 1]:
                net.resistor(m3, ("m3", side, row + 1), SHEET["m3"] * pitch_y / (stack - 1.5))
                net.resistor(m4, ("m4", side, row + 1), SHEET["m4"] * pitch_y / stack)
        foot = ("m2", side, -len(below))
        net.currents[foot] = net.currents.get(foot, 0.0) + OTHER_UA / 2 * 1e-6

    # metal5 plate: columns at the two stacks and every cell, held at vss along its bottom edge
    plate_x = [-x_via4] + [(column + 0.5) * pitch_x for column in range(grid)] + [width + x_via4]
    for level in range(len(levels)):
        row = level - len(below)
        for j in range(len(plate_x)):
            here = ("p", j, row)
            if j + 1 < len(plate_x):
                net.resistor(here, ("p", j + 1, row), SHEET["m5"] * (plate_x[j + 1] - plate_x[j]) / pitch_y)
            if level + 1 < len(levels):
                span = pitch_x if 0 < j < len(plate_x) - 1 else pitch_x / 2 + values["vss_stack_outer"]
                net.resistor(here, ("p", j, row + 1), SHEET["m5"] * pitch_y / span)
        if stacked[level]:
            net.resistor(("m5", "left", row), ("p", 0, row), 1e-6)
            net.resistor(("m5", "right", row), ("p", len(plate_x) - 1, row), 1e-6)
    grounded = [("p", j, -len(below)) for j in range(len(plate_x))]
    return net, grounded, slot, plate_x, floor


# In the analog core, a metal5 band over the trim channel holds the plate's bottom edge and runs to
# the vss pin on the core's left edge, where the band's end is taken as held at vss. The switching
# core's return joins the band at that end, so it adds nothing to the array's drop.
def add_band(net, edge, plate_x, floor, core):
    needed = ["array_x", "array_y", "edge_left", "band_bottom"]
    missing = [name for name in needed if name not in core]
    if missing:
        raise SystemExit(f"vss_drop: the analog core's script does not give {', '.join(missing)}")
    left = core["edge_left"] - core["array_x"]
    top = floor + 1.0
    bottom = core["band_bottom"] - core["array_y"]
    step = plate_x[2] - plate_x[1]
    columns = sorted(set(plate_x) | {left + step * k for k in range(int((plate_x[0] - left) / step) + 1)})
    rows = list(numpy.linspace(bottom, top, 7))
    for i, x in enumerate(columns):
        for k, y in enumerate(rows):
            if i + 1 < len(columns):
                net.resistor(("b", i, k), ("b", i + 1, k), SHEET["m5"] * (columns[i + 1] - x) / (rows[1] - rows[0]))
            if k + 1 < len(rows):
                span = (columns[min(i + 1, len(columns) - 1)] - columns[max(i - 1, 0)]) / 2
                net.resistor(("b", i, k), ("b", i, k + 1), SHEET["m5"] * (rows[1] - rows[0]) / span)
    for j, x in enumerate(plate_x):
        net.resistor(edge[j], ("b", columns.index(x), len(rows) - 1), 1e-6)
    return [("b", 0, k) for k in range(len(rows))]


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    values, rows, zones = read_layout(argv[1])
    net, grounded, slot, plate_x, floor = build(values, rows, zones)
    reference = "the metal5 plate's bottom edge"
    if len(argv) > 2:
        core = {name: float(value) for name, value in re.findall(r"^set (\w+) (-?[0-9.]+)\s*$", open(argv[2]).read(), re.M)}
        grounded = add_band(net, grounded, plate_x, floor, core)
        reference = "the analog core's vss pin"
    volts = net.solve(grounded)
    grid = int(values["grid"])

    drops = {}
    for (column, row), name in slot.items():
        if name != "--":
            drops.setdefault(name, []).append(volts[("tap", row, column)] * 1e3)
    if "rf" not in drops or len(drops) < 17:
        raise SystemExit("vss_drop: the placement lacks reference units or halves")
    halves = sorted(name for name in drops if name != "rf")
    every = [drop for name in halves for drop in drops[name]]
    weights = [0.5 if name in ("8a", "8b") else 1.0 for name in halves for _ in drops[name]]
    array_mean = numpy.average(every, weights=weights)
    reference_mean = float(numpy.mean(drops["rf"]))
    peak = max(max(every), max(drops["rf"]))
    shift = array_mean - reference_mean
    full_scale_pct = -GM_OVER_ID * shift * 1e-3 * 100

    print(f"vss drop at full current over {len(net.index)} nodes (mV against {reference})")
    print(f"  peak            {peak:7.3f}  (limit {PEAK_LIMIT_MV})")
    print(f"  array mean      {array_mean:7.3f}")
    print(f"  reference mean  {reference_mean:7.3f}  ({shift:+.3f} against the array, limit {REFERENCE_LIMIT_MV})")
    print(f"  full-scale error from the reference shift {full_scale_pct:+.3f} %")
    print("  half  units  mean mV  error %  error LSB")
    worst = 0.0
    for name in halves:
        count = len(drops[name])
        mean = float(numpy.mean(drops[name]))
        error_pct = -GM_OVER_ID * (mean - array_mean) * 1e-3 * 100
        current = count * UNIT_UA * (0.5 if name in ("8a", "8b") else 1.0)
        error_lsb = current * error_pct / 100 / LSB_UA
        worst = max(worst, abs(error_lsb))
        print(f"  {name:4}  {count:5}  {mean:7.3f}  {error_pct:+7.3f}  {error_lsb:+8.4f}")
    print(f"  worst per-half error {worst:.4f} LSB")

    failed = []
    if peak > PEAK_LIMIT_MV:
        failed.append(f"peak drop {peak:.3f} mV over {PEAK_LIMIT_MV}")
    if abs(shift) > REFERENCE_LIMIT_MV:
        failed.append(f"reference mean {shift:+.3f} mV from the array's, over {REFERENCE_LIMIT_MV}")
    if failed:
        print("vss_drop: FAIL: " + "; ".join(failed))
        return 1
    print("vss_drop: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
