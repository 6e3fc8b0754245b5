"""The analog core's step bench: its deck against the coding reference, its post on records with a known answer."""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from flexcode import coding, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
BAND = 0.5 * 1.5625e-3
FULL_SCALE = 0.398
CLOCK_DELAY = 0.1e-9

spec = importlib.util.spec_from_file_location("core_step_post", ROOT / "benches" / "core_step_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


# deck

def select_sources():
    """{(side, stage): [(time, level)]} of the deck's select sources, level 0 or 1."""
    text = (ROOT / "benches" / "core_step.sp").read_text()
    sources = {}
    for side, stage, points in re.findall(r"(?m)^Vsel_([ab])(\d) sel_\1\2 0 pwl\((.*)\)$", text):
        words = points.split()
        times = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[::2]]
        levels = [{"0": 0, "{vdd}": 1}[word] for word in words[1::2]]
        sources[side, int(stage)] = list(zip(times, levels))
    return sources


def level_at(points, time):
    return int(round(np.interp(time, [t for t, _ in points], [level for _, level in points])))


def test_deck_plays_the_reference_selects_of_0_255_0():
    sources = select_sources()
    assert len(sources) == 16
    # code 0 at the start, then the code that each moving edge takes the output to, read just ahead of it
    for code, time in ((0, post.EDGES[0] - 10e-9), (255, post.EDGES[0] - 1e-9), (0, post.EDGES[1] - 1e-9)):
        a, b = coding.selects(code)
        for stage in range(1, coding.STAGES + 1):
            assert level_at(sources["a", stage], time) == a[stage - 1]
            assert level_at(sources["b", stage], time) == b[stage - 1]


def test_selects_settle_between_the_rising_edge_and_the_moving_edge():
    for points in select_sources().values():
        changes = [time for (time, level), (_, after) in zip(points, points[1:]) if level != after]
        assert len(changes) == 2
        for change, edge in zip(changes, post.EDGES):
            assert edge - 5e-9 < change and change + 0.1e-9 < edge - 2e-9


# post

def waveform(points, time):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def write_run(folder, tau=(0.15e-9, 0.2e-9), delay=0.3e-9, swap_outputs=False, load=((49.9, 2.17e-12), (50.1, 2.25e-12)),
              switch=None, wrong_way=None, clock=True):
    """A run folder of the step bench: an exponential step each way, gates crossing at given delays, an ac
    reading of each side, and an extracted netlist."""
    time = np.arange(0, 66e-9 + 1e-15, 20e-12)
    edges = [edge + CLOCK_DELAY for edge in post.EDGES]

    # clock at the core's pin, falling at each edge, and v_d moving delay after it
    points = [(0.0, 0.0)]
    for rise in np.arange(0, 66e-9, 10e-9) + CLOCK_DELAY:
        points += [(rise - 0.05e-9, 0.0), (rise + 0.05e-9, VDD), (rise + 5.0e-9, VDD), (rise + 5.1e-9, 0.0)]
    clk = waveform(points, time) if clock else np.zeros_like(time)
    v_d = np.full(time.size, -FULL_SCALE / 2)
    for edge, target, constant in ((edges[0], FULL_SCALE / 2, tau[0]), (edges[1], -FULL_SCALE / 2, tau[1])):
        moving = time > edge + delay
        start = np.interp(edge + delay, time, v_d)
        v_d[moving] = target + (start - target) * np.exp(-(time[moving] - edge - delay) / constant)
    outp, outn = 1.7 - v_d / 2, 1.7 + v_d / 2
    if swap_outputs:
        outp, outn = outn, outp
    columns = [time, outp, time, outn, time, clk]
    np.savetxt(folder / "core_step.txt", np.column_stack(columns), fmt="%.9e")

    # gates: gp rises through gn on the step up, falls on the way back
    switch = switch or {}
    gates = []
    for half in model.HALVES:
        up, down = switch.get(half, (0.25e-9, 0.25e-9))
        gp = waveform([(0, 0), (edges[0] + up - 50e-12, 0), (edges[0] + up + 50e-12, VDD),
                       (edges[1] + down - 50e-12, VDD), (edges[1] + down + 50e-12, 0), (1, 0)], time)
        gn = VDD - gp
        if half == wrong_way:
            gp, gn = gn, gp
        gates += [time, gp, time, gn]
    np.savetxt(folder / "core_step_gates.txt", np.column_stack(gates), fmt="%.6e")

    # each side's impedance from a 1 A ac current, 1 MHz to 1 GHz
    for side, (resistance, capacitance) in zip("pn", load):
        frequency = np.array([1e6, 1e7, 1e8, 1e9])
        impedance = 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)
        np.savetxt(folder / f"core_step_ac_{side}.txt", np.column_stack([frequency, impedance.real, impedance.imag]),
                   fmt="%.10e")
    return edges


def run(folder, netlist=CASES / "core_step_netlist.spice"):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "core_step_post.py")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120,
                            env={"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD),
                                 "SIGNOFF_NETLIST": str(netlist)})
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return result, {name: float(value) for name, value in figures.items()}


def settling(delay, tau):
    return delay + tau * math.log(FULL_SCALE / BAND)


@pytest.mark.parametrize("tau", [(0.15e-9, 0.2e-9), (0.2e-9, 0.15e-9)])
def test_settling_is_the_worse_direction(tmp_path, tau):
    write_run(tmp_path, tau=tau)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_up_ns"] == pytest.approx(settling(0.3e-9, tau[0]) * 1e9, abs=0.005)
    assert figures["settle_down_ns"] == pytest.approx(settling(0.3e-9, tau[1]) * 1e9, abs=0.005)
    assert figures["settling_ns"] == pytest.approx(settling(0.3e-9, 0.2e-9) * 1e9, abs=0.005)
    assert figures["output_ns"] == pytest.approx((0.3e-9 + max(tau) * math.log(2)) * 1e9, abs=0.005)
    assert figures["full_scale_mv"] == pytest.approx(FULL_SCALE * 1e3, abs=0.01)


@pytest.mark.parametrize("load", [((49.9, 2.17e-12), (50.1, 2.25e-12)), ((50.1, 2.25e-12), (49.9, 2.17e-12))])
def test_floor_load_and_capacitance(tmp_path, load):
    write_run(tmp_path, load=load)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    for side, (resistance, capacitance) in zip("pn", load):
        assert figures[f"load_{side}_ohm"] == pytest.approx(resistance, abs=0.002)
        assert figures[f"node_{side}_pf"] == pytest.approx(capacitance * 1e12, abs=1e-4)
    assert figures["floor_ns"] == pytest.approx(math.log(510) * 50.1 * 2.25e-3, abs=1e-4)
    assert figures["wiring_p_ff"] == pytest.approx(14.77, abs=0.01)
    assert figures["wiring_n_ff"] == pytest.approx(8.00, abs=0.01)


@pytest.mark.parametrize("switch", [{"1a": (0.35e-9, 0.3e-9), "8b": (0.3e-9, 0.42e-9)},
                                    {"1a": (0.42e-9, 0.3e-9), "8b": (0.3e-9, 0.35e-9)}])
def test_switch_delay_is_the_slowest_gate(tmp_path, switch):
    write_run(tmp_path, switch=switch)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["switch_ns"] == pytest.approx(0.42, abs=0.002)


def test_swapped_outputs_fail(tmp_path):
    write_run(tmp_path, swap_outputs=True)
    result, figures = run(tmp_path)
    assert result.returncode != 0 and "settling_ns" not in figures


def test_gate_crossing_the_wrong_way_fails(tmp_path):
    write_run(tmp_path, wrong_way="3b")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and "gp3b" in result.stderr


def test_missing_clock_edge_fails(tmp_path):
    write_run(tmp_path, clock=False)
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "clock edge" in result.stderr


def test_missing_gates_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "core_step_gates.txt").unlink()
    assert run(tmp_path)[0].returncode != 0


def test_garbled_admittance_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "core_step_ac_n.txt").write_text((CASES / "core_step_ac_garbled.txt").read_text())
    result, _ = run(tmp_path)
    assert result.returncode != 0 and "core_step_ac_n.txt" in result.stderr


def test_netlist_without_the_core_fails(tmp_path):
    write_run(tmp_path)
    other = tmp_path / "cells.spice"
    other.write_text(".subckt other outp vss\nC1 outp vss 1e-12\n.ends\n")
    result, _ = run(tmp_path, other)
    assert result.returncode != 0 and "flexcode_core" in result.stderr


# parts of the post

def test_wiring_counts_only_the_core_and_its_output():
    text = (CASES / "core_step_netlist.spice").read_text()
    assert post.wiring_capacitance(text, "outp") == pytest.approx(14.7715e-15)
    assert post.wiring_capacitance(text, "outn") == pytest.approx(8.0e-15)
    assert post.wiring_capacitance(text, "iref") == 0.0


def test_garbled_capacitor_value_fails():
    with pytest.raises(ValueError):
        post.wiring_capacitance(".subckt flexcode_core outp vss\nC1 outp vss 2x\n.ends\n", "outp")


def test_admittance_without_capacitance_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e6 50 0\n1e9 50 0\n")
    with pytest.raises(ValueError):
        post.admittance(path)
