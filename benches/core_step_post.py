"""Settling of the analog core's two full-scale steps, with the output's RC floor and the clock-to-switch delay."""

import math
import os
import re
from pathlib import Path

import numpy as np

from flexcode import measure, model

# falling edges of the clock source that move the output to 255, back to 0, and end the second step
EDGES = (25.05e-9, 45.05e-9, 65.05e-9)
GATES = [f"{net}{half}" for half in model.HALVES for net in ("gp", "gn")]
SWITCH_WINDOW = 5e-9

# time constants from the edge to 0.5 LSB of a 255 LSB step, ln(510)
FLOOR_TAUS = math.log(255 / 0.5)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def step_edges(time, clock, vdd):
    """The falling clock edges at the core's pin, one near each of EDGES."""
    edges = measure.clock_edges(time, clock, vdd)
    found = []
    for expected in EDGES:
        near = edges[(edges > expected) & (edges < expected + 1e-9)]
        if near.size != 1:
            raise measure.MeasureError(f"no single falling clock edge within 1 ns after {expected * 1e9:.4g} ns")
        found.append(float(near[0]))
    return found


def switch_delays(time, gates, steps):
    """Delay from each step's edge to each half's gate crossing (gp = gn), in seconds: one list a step.

    On the step to 255 every select rises, so gp - gn must rise through zero, and on the way back fall."""
    delays = []
    for (edge, _), rising in zip(steps, (True, False)):
        found = []
        for half in model.HALVES:
            difference = np.asarray(gates[f"gp{half}"]) - np.asarray(gates[f"gn{half}"])
            crossing = measure.crossings(time, difference, 0.0, falling=not rising)
            crossing = crossing[(crossing > edge) & (crossing < edge + SWITCH_WINDOW)]
            if crossing.size == 0:
                way = "rise" if rising else "fall"
                raise measure.MeasureError(f"gp{half} - gn{half} does not {way} through zero within "
                                           f"{SWITCH_WINDOW * 1e9:g} ns of the edge at {edge * 1e9:.4g} ns")
            found.append(float(crossing[0] - edge))
        delays.append(found)
    return delays


def output_delay(time, v_d, edge, stop):
    """Delay from the edge to v_d's crossing of the midpoint between its settled levels, in seconds."""
    start_level = measure.window_mean(time, v_d, edge - 2e-9, edge)
    final_level = measure.window_mean(time, v_d, stop - 1e-9, stop)
    found = measure.crossings(time, v_d, (start_level + final_level) / 2, falling=final_level < start_level)
    found = found[(found > edge) & (found < stop)]
    if found.size == 0:
        raise measure.MeasureError(f"v_d never crosses its midpoint after the edge at {edge * 1e9:.4g} ns")
    return float(found[0] - edge)


def admittance(path):
    """Load resistance (ohm) and node capacitance (F) from a wrdata file of one node's impedance.

    The file holds rows of frequency, real and imaginary part, from a 1 A ac current into the node: the
    resistance comes from the first frequency and the capacitance from the last."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
        table = np.array(rows, dtype=float)
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    except ValueError:
        raise measure.MeasureError(f"{path} does not hold three numbers on every line") from None
    if (table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3 or not np.all(np.isfinite(table))
            or table[0, 0] <= 0 or np.any(np.diff(table[:, 0]) <= 0)):
        raise measure.MeasureError(f"{path} must hold two rows or more of frequency, real and imaginary part, "
                                   "the frequency rising")
    impedance = table[:, 1] + 1j * table[:, 2]
    if np.any(impedance == 0):
        raise measure.MeasureError(f"{path} holds an impedance of zero")
    low, high = 1 / impedance[0], 1 / impedance[-1]
    resistance = 1 / low.real if low.real > 0 else math.inf
    capacitance = high.imag / (2 * math.pi * table[-1, 0])
    if not (0 < resistance < math.inf and capacitance > 0):
        raise measure.MeasureError(f"{path} gives {resistance:.4g} ohm and {capacitance:.4g} F, "
                                   "not a resistor with a capacitor")
    return resistance, capacitance


def _value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    if not match or (match[2] and match[2][0] not in SCALE):
        raise measure.MeasureError(f"capacitor value {word!r} is not a number")
    return float(match[1]) * (SCALE[match[2][0]] if match[2] else 1.0)


def wiring_capacitance(text, net, cell="flexcode_core"):
    """Sum of the capacitors in one subcircuit of a netlist that touch net, coupling ones included, in F."""
    body = re.search(rf"(?msi)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
    if not body:
        raise measure.MeasureError(f"the netlist has no {cell} subcircuit")
    total = 0.0
    for line in re.sub(r"\n\+", " ", body[0]).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and net.lower() in (words[1].lower(), words[2].lower()):
            total += _value(words[3])
    return total


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = measure.read_columns(folder / "core_step.txt", ["outp", "outn", "clk"])
    time = columns["time"]
    v_d = measure.differential(columns["outp"], columns["outn"])
    edges = step_edges(time, columns["clk"], vdd)
    steps = [(edges[0], edges[1]), (edges[1], edges[2])]

    # settling, each way and the worse
    times = [measure.settling_time(time, v_d, edge, stop) for edge, stop in steps]
    full_scale = (measure.window_mean(time, v_d, edges[1] - 1e-9, edges[1])
                  - measure.window_mean(time, v_d, edges[0] - 2e-9, edges[0]))
    if full_scale < 0.5 * 255 * measure.LSB_VOLTS:
        raise SystemExit(f"v_d moved {full_scale * 1e3:.1f} mV on the step to 255, not about 398 mV")

    # clock to switch and to the output's midpoint
    gates = measure.read_columns(folder / "core_step_gates.txt", GATES)
    delays = switch_delays(gates["time"], gates, steps)
    slowest = [int(np.argmax(found)) for found in delays]
    outputs = [output_delay(time, v_d, edge, stop) for edge, stop in steps]

    # output load and capacitance, and the floor they set
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    load = {side: admittance(folder / f"core_step_ac_{side}.txt") for side in "pn"}
    wiring = {side: wiring_capacitance(netlist, f"out{side}") for side in "pn"}
    floor = FLOOR_TAUS * max(resistance * capacitance for resistance, capacitance in load.values())

    print(f"settle_up_ns = {times[0] * 1e9:.4f}")
    print(f"settle_down_ns = {times[1] * 1e9:.4f}")
    print(f"settling_ns = {max(times) * 1e9:.4f}")
    print(f"floor_ns = {floor * 1e9:.4f}")
    print(f"slowest switch: {model.HALVES[slowest[0]]} going up, {model.HALVES[slowest[1]]} coming down")
    print(f"switch_ns = {max(max(found) for found in delays) * 1e9:.4f}")
    print(f"output_ns = {max(outputs) * 1e9:.4f}")
    print(f"full_scale_mv = {full_scale * 1e3:.3f}")
    for side in "pn":
        print(f"load_{side}_ohm = {load[side][0]:.3f}")
        print(f"node_{side}_pf = {load[side][1] * 1e12:.4f}")
        print(f"wiring_{side}_ff = {wiring[side] * 1e15:.2f}")


if __name__ == "__main__":
    main()
