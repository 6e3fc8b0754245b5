"""Block simulations behind the error model: the source array for I_h, the switching core for d_h and q_h."""

import re
import subprocess
from pathlib import Path

import numpy as np

from flexcode import bench, coding, measure, model, ngspice, trim

EDGE = bench.EDGE
NOMINAL = np.array([coding.HALF_UNITS[int(half[0]) - 1] * model.UNIT for half in model.HALVES])

CAPACITANCE_FREQUENCY = 100e6

# The half nodes' capacitance is read at the levels of a first, short switching run, and the full run
# must give the same levels. The node capacitance moves by less than 0.01 % a millivolt there. Two
# transients agree only to ngspice's reltol of 1e-3 once a node has moved, about 1 mV at these levels.
LEVEL_TOLERANCE = 1e-3

# Switching core run, three cycles (see switching_schedule). The high phase is the real clock's
# 5 ns, so a half that moves early shows its whole lead, and the low phase is cut to 3 ns, which
# still leaves each move 4 ns to settle. The step ceiling only bounds the flat stretches, since the
# truncation error sets the step through every edge: 1 ns and 0.2 ns agree within 0.04 fC on every
# area at tt.
SWITCH_CYCLE = 8e-9
SWITCH_HIGH = 4.9e-9 + EDGE
SWITCH_FIRST_RISE = 0.1e-9
SELECT_DELAY = 1e-9
SWITCH_SETTLE = 0.5e-9
SWITCH_STEP = 1e-9

# The half nodes' levels at the corner and at the tester's conditions come from short transients that
# read them at the end of the idle first clock-high phase, not from an operating point, because a latch
# that holds while clk is low (one of the planted faults) has no defined state in an operating point with
# clk low. Such a latch resolves after the first rising edge, so its half node moves and is read at the
# end of that phase.
LEVEL_STOP = 5e-9


class BlockError(RuntimeError):
    """A block simulation failed or gave a record that the model can't use."""


# lines of the macro's own netlist

def core_lines(pattern):
    """Lines of the flexcode_core schematic whose instance name matches pattern, with vss as ground."""
    text = (bench.ROOT / "spice/flexcode_core.spice").read_text()
    body = re.search(r"(?ms)^\.subckt flexcode_core\b.*?^\.ends flexcode_core", text)
    if not body:
        raise BlockError("spice/flexcode_core.spice has no flexcode_core subcircuit")
    statements = re.sub(r"\n\+", " ", body[0]).splitlines()
    lines = [re.sub(r"\bvss\b", "0", line) for line in statements if re.match(pattern, line)]
    if not lines:
        raise BlockError(f"flexcode_core has no instance matching {pattern}")
    return lines


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", word.lower())
    if not match:
        raise BlockError(f"{word!r} is not a SPICE number")
    scale = 1e6 if match[2] == "meg" else SPICE_SCALE.get(match[2], 1.0)
    return float(match[1]) * scale


def node_capacitance(statements, nodes):
    """Sum of the capacitors on each of nodes in a subcircuit's statements, coupling capacitors included."""
    found = dict.fromkeys(nodes, 0.0)
    for line in statements[1:-1]:
        if re.match(r"[cC]", line):
            words = line.split()
            for node in set(words[1:3]) & set(found):
                found[node] += spice_number(words[3])
    return found


def wire_capacitance(netlist):
    """Capacitance of the wiring between the drawn blocks, on each half node (by half) and on outp and outn.

    It is read from the extractions that signoff supplies: the sum of the capacitors on each node in the flat
    flexcode_core, less the sum on the same node in the source_array and switch_core extractions, which
    the block simulations already hold. Coupling capacitors count whole on both of their nodes. With
    --schematic, flexcode_core is hierarchical and holds no wiring, so the wire is zero."""
    text = Path(netlist).read_text()
    core = bench._statements(text, "flexcode_core", "the sign-off netlist")
    if bench.holds_switch_core(core):
        return np.zeros(len(model.HALVES)), np.zeros(2)
    nodes = [f"h{half}" for half in model.HALVES] + ["outp", "outn"]
    whole = node_capacitance(core, nodes)
    if not all(whole[node] > 0 for node in nodes):
        raise BlockError(f"the extracted flexcode_core has no capacitors on {[n for n in nodes if whole[n] <= 0]}")
    blocks = [node_capacitance(bench._statements(text, name, "the sign-off netlist"), nodes)
              for name in ("source_array", "switch_core")]
    wire = {node: whole[node] - sum(block[node] for block in blocks) for node in nodes}
    return np.array([wire[f"h{half}"] for half in model.HALVES]), np.array([wire["outp"], wire["outn"]])


# source array with its bias and trim DACs

def array_deck(run):
    """The current core (array, bias and trim DACs) as the macro instances it, each half's drain held by
    its own source."""
    holds = [f"Vhold_{half} h{half} 0 dc 0 ac 0" for half in model.HALVES]
    bits = [f"Vtrim_{name}{bit} trim_{name}{bit} 0 dc {{vdd*{(trim.TRIM_MID >> bit) & 1}}}"
            for name in trim.TRIMMED for bit in range(trim.TRIM_BITS)]
    return "\n".join([
        f"* FlexCode source array at {run.corner}",
        f".include {run.header}",
        f".temp {trim.TESTER_TEMP:g}",
        f".param vdd={trim.TESTER_VDD:g}",
        f".include {run.netlist}",
        "Vavdd avdd 0 {vdd}",
        "Iref avdd iref 125u",
        *core_lines(r"Xarray\s"),
        *bits,
        *holds,
        ".end",
    ])


class SourceArray:
    """The array block in an ngspice session: supply, temperature, drain levels and trim codes."""

    def __init__(self, run, session):
        self.session = session
        deck = run.folder / "array.sp"
        deck.write_text(array_deck(run) + "\n")
        session.load(deck)
        self.vdd = trim.TESTER_VDD
        self.trims = dict.fromkeys(trim.TRIMMED, trim.TRIM_MID)

    def set_conditions(self, vdd, temp, levels):
        """Supply, temperature and the level of each half's drain, a halves first."""
        if len(levels) != len(model.HALVES):
            raise BlockError(f"{len(levels)} drain levels for 16 halves")
        self.session.command(f"option temp={temp:g}")
        self.session.command(f"alter vavdd dc={vdd:g}")
        self.vdd = vdd
        self.set_trims(self.trims)
        for half, level in zip(model.HALVES, levels):
            self.session.command(f"alter vhold_{half} dc={level:.6g}")

    def set_trims(self, codes):
        for name in trim.TRIMMED:
            for bit in range(trim.TRIM_BITS):
                self.session.command(f"alter vtrim_{name}{bit} dc={self.vdd * ((codes[name] >> bit) & 1):g}")
        self.trims = dict(codes)

    def currents(self):
        """I_h of the 16 halves from one operating point. ngspice counts a source's current from its + node
        through the source, so a half that sinks current reads negative."""
        self.session.command("op")
        return np.array([-self.session.vector(f"vhold_{half}#branch")[0] for half in model.HALVES])

    def capacitances(self):
        """Small-signal capacitance of each half node, with the other half nodes held still.

        ngspice solves an operating point for every ac analysis, so the nodes are driven in two groups,
        the a halves and then the b halves, in place of 16 analyses of one node each. The half buses
        of one side couple to each other by a few fF at most, and most of the coupling is between a
        and b halves, which the groups keep apart."""
        found = {}
        for side in "ab":
            group = [half for half in model.HALVES if half.endswith(side)]
            for half in group:
                self.session.command(f"alter @vhold_{half}[acmag]=1")
            self.session.command(f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}")
            for half in group:
                self.session.command(f"let susceptance = imag(vhold_{half}#branch)")
                found[half] = -self.session.vector("susceptance")[0] / (2 * np.pi * CAPACITANCE_FREQUENCY)
                self.session.command(f"alter @vhold_{half}[acmag]=0")
        found = np.array([found[half] for half in model.HALVES])
        if np.any(found <= 0):
            raise BlockError(f"a half node reads no capacitance: {found}")
        return found


def tester_trim(array, levels):
    """The tester's routine at 27 C and 1.8 V on the model's settled output, R times sum of s_h I_h at
    the tester's codes, with I_h from the array block at each trial's codes. Returns the written codes,
    the first pass's errors and every error measured."""
    array.set_conditions(trim.TESTER_VDD, trim.TESTER_TEMP, levels)
    steering = model.steering(trim.tester_codes())

    def measure_at(codes):
        array.set_trims(codes)
        halves = model.Halves.static(array.currents())
        return dict(zip(trim.tester_codes(), bench.LOAD_OHMS * model.settled(steering, halves)))

    return trim.tester_routine(measure_at)


# switching core fed by ideal half currents

def parked():
    """Select level of each half at rest: half a on outp, half b on outn."""
    return {half: int(half[-1] == "a") for half in model.HALVES}


def switching_schedule():
    """Select levels at the start, then (rising edge, select changes, what the cycle measures) for each cycle.

    From rest, every half a moves to outn while every half b moves to outp, and the next cycle moves them
    back. The two halves of a stage cross in opposite directions, so the outputs hold their level and
    every half moves between two drains at the same level, as in the heavy RSD steps where large halves
    move against small ones. A half node follows its drain a little, so a move that changed the output
    would add a charge whose sign depends on the side the half was parked on. The third cycle moves the
    b halves alone, which steps the output by half of full scale and gives the common delay of the load
    current. The first rising edge is idle, so the latches settle from the operating point."""
    a_halves = [half for half in model.HALVES if half.endswith("a")]
    b_halves = [half for half in model.HALVES if half.endswith("b")]
    cycles = [({**dict.fromkeys(a_halves, 0), **dict.fromkeys(b_halves, 1)}, "halves"),
              ({**dict.fromkeys(a_halves, 1), **dict.fromkeys(b_halves, 0)}, "halves"),
              (dict.fromkeys(b_halves, 1), "output")]
    rises = SWITCH_FIRST_RISE + SWITCH_CYCLE * np.arange(1, len(cycles) + 1)
    return parked(), [(rise, changes, purpose) for rise, (changes, purpose) in zip(rises, cycles)]


LOADS = tuple(f"@r.xload_{side}{index}.rbody[i]" for side in "pn" for index in range(1, 5))
SENSES = tuple(f"v.xswitch.vsense_{side}{half}#branch" for half in model.HALVES for side in "pn")


def sensed(netlist):
    """The switch_core that signoff supplies (its extraction, or its schematic), copied as
    switch_core_sensed with a 0 V source between each half's pair and each output, so every half's
    current can be read. In the extraction a pair is its devices on the half node, and the wiring's
    capacitance on outp and outn stays on the outputs. The sources draw no mismatch."""
    switching = bench._statements(Path(netlist).read_text(), "switch_core", "the sign-off netlist")
    pairs = {line: (name, nets) for name, nets, line in bench.switch_pairs(switching)}
    moved = {}
    body = []
    for line in switching[1:-1]:
        if line in pairs:
            name, nets = pairs[line]
            half = next(net for net in nets if bench.HALF_NET.fullmatch(net))[1:]
            renamed = [f"s{net[-1]}_{half}" if net in ("outp", "outn") else net for net in nets]
            for net in set(nets) & {"outp", "outn"}:
                moved.setdefault(half, set()).add(net)
            line = " ".join([name, *renamed, *line.split()[len(nets) + 1:]])
        body.append(line)
    if sorted(moved) != sorted(model.HALVES) or any(found != {"outp", "outn"} for found in moved.values()):
        raise BlockError(f"switch_core reaches outp and outn from halves {sorted(moved)}, not from all 16")
    senses = [f"Vsense_{side}{half} s{side}_{half} out{side} 0" for half in model.HALVES for side in "pn"]
    header = switching[0].split()
    return "\n".join([" ".join([header[0], "switch_core_sensed", *header[2:]]), *body, *senses, ".ends switch_core_sensed"])


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.5g} {{vdd*{level}}}" for time, level in points) + ")"


def switching_deck(run, capacitance, name="switching", levels_only=False, output_wire=(0.0, 0.0)):
    """The switching core as the macro instances it, with its select buffers and output loads, fed by
    ideal half currents. A transient at the corner writes each half's current into the outputs, the
    load currents, the clock at the pin and the half nodes. capacitance goes on the half nodes and
    output_wire on outp and outn, where each is above zero.

    With levels_only, a short transient at the corner and one at the tester's conditions write the half
    nodes alone. These levels don't depend on the node capacitance, so this run can go before the
    capacitance is read."""
    start, cycles = switching_schedule()
    rises = [SWITCH_FIRST_RISE] + [rise for rise, _, _ in cycles]
    stop = rises[-1] + SWITCH_CYCLE + SELECT_DELAY + SWITCH_SETTLE
    levels = " ".join(f"h{half}" for half in model.HALVES)
    if levels_only:
        analyses = [f"save {levels}",
                    f"tran {SWITCH_STEP:g} {LEVEL_STOP:g}",
                    f"wrdata {name}.txt {levels}",
                    f"alter vavdd dc={trim.TESTER_VDD:g}",
                    f"alter vdvdd dc={trim.TESTER_VDD:g}",
                    f"alter vbench dc={trim.TESTER_VDD:g}",
                    f"option temp={trim.TESTER_TEMP:g}",
                    f"tran {SWITCH_STEP:g} {LEVEL_STOP:g}",
                    f"wrdata {name}_tester.txt {levels}"]
    else:
        analyses = ["save clk " + levels + " " + " ".join(LOADS + SENSES),
                    f"tran {SWITCH_STEP:g} {stop:.5g}",
                    f"wrdata {name}.txt clk " + " ".join(LOADS + SENSES) + " " + levels]
    clock = [(0.0, 0)]
    for rise in rises:
        clock += [(rise, 0), (rise + EDGE, 1), (rise + SWITCH_HIGH, 1), (rise + SWITCH_HIGH + EDGE, 0)]

    sources = []
    for half in model.HALVES:
        level = start[half]
        points = [(0.0, level)]
        for rise, changes, _ in cycles:
            if changes.get(half, level) != level:
                points += [(rise + SELECT_DELAY, level), (rise + SELECT_DELAY + EDGE, changes[half])]
                level = changes[half]
        sources.append(f"Vsel_{half} sel_{half[-1]}{half[0]} 0 {_pwl(points)}")

    halves = [f"Ihalf_{half} h{half} 0 {current:.6g}" for half, current in zip(model.HALVES, NOMINAL)]
    nodes = [f"Chalf_{half} h{half} 0 {value:.4g}" for half, value in zip(model.HALVES, capacitance) if value > 0]
    nodes += [f"Cwire_{side} out{side} 0 {value:.4g}" for side, value in zip("pn", output_wire) if value > 0]
    return "\n".join([
        f"* FlexCode switching core at {run.corner}",
        f".include {run.header}",
        f".include {run.netlist}",
        sensed(run.netlist),
        "Vavdd avdd 0 {vdd}",
        "Vdvdd dvdd 0 {vdd}",
        "Vbench bench 0 {vdd}",
        f"Vclk clk_src 0 {_pwl(clock)}",
        "Xdrive_clk clk_src 0 0 bench bench clk sky130_fd_sc_hd__buf_4",
        *sources,
        *core_lines(r"Xbuf_[ab]\d\s"),
        *[re.sub(r"\bswitch_core$", "switch_core_sensed", line) for line in core_lines(r"Xswitch\s")],
        *halves,
        *nodes,
        *core_lines(r"Xload_[pn]\d\s"),
        "Cload_p outp 0 2p",
        "Cload_n outn 0 2p",
        ".control",
        "set num_threads=1",
        *analyses,
        ".endc",
        ".end",
    ])


def _move_area(time, current, opens, edge, closes):
    """Area of a current against an ideal step at the edge, with its levels before opens and before closes."""
    before = measure.window_mean(time, current, opens - SWITCH_SETTLE, opens)
    settled = measure.window_mean(time, current, closes - SWITCH_SETTLE, closes)
    area = measure.window_area(time, current, opens, closes)
    return area - before * (edge - opens) - settled * (closes - edge), before, settled


class Switching:
    """Each half's two moves in the switching run, against an ideal step at the falling clock edge.

    halves holds each half's I_p - I_n, read between its pair and the outputs, and output the load
    currents' I_p - I_n. E_up = -2 I D + q and E_down = 2 I D + q give the delay D of each half from
    the falling clock edge at the pin to its pair's current, and its glitch charge q. The model takes D
    less its mean. The common delay t_0 runs from the edge to the load current, so it also holds the
    output time constant: the b halves' move to outp gives -dI t_0 + sum of their q."""

    def __init__(self, time, clock, halves, output, vdd):
        edges = measure.clock_edges(time, clock, vdd)
        self.up, self.down, self.step = {}, {}, {}
        common = None
        for rise, changes, purpose in switching_schedule()[1]:
            opens, closes = rise + SELECT_DELAY, rise + SWITCH_CYCLE + SELECT_DELAY
            nominal = rise + SWITCH_HIGH + EDGE / 2
            near = edges[np.abs(edges - nominal) < 1e-9]
            if near.size != 1:
                raise BlockError(f"no single falling clock edge near {nominal * 1e9:.4g} ns")
            edge = near[0]
            if purpose == "output":
                area, before, settled = _move_area(time, output, opens, edge, closes)
                if settled - before <= 0:
                    raise BlockError(f"the output did not rise after {rise * 1e9:.4g} ns")
                common = (area, settled - before, list(changes))
                continue
            for half, after in changes.items():
                if half not in halves:
                    raise BlockError(f"no current of half {half} in the switching run")
                area, before, settled = _move_area(time, halves[half], opens, edge, closes)
                # a half on outp adds to its I_p - I_n, so a move to outp must raise it
                if (settled - before) * (2 * after - 1) <= 0:
                    raise BlockError(f"half {half} did not move to {('outn', 'outp')[after]} after {rise * 1e9:.4g} ns")
                (self.up if after else self.down)[half] = area
                self.step.setdefault(half, []).append(abs(settled - before) / 2)
        missing = [half for half in model.HALVES if half not in self.up or half not in self.down]
        if missing or common is None:
            raise BlockError(f"the switching run lacks moves of halves {missing} or the output step")
        self.current = np.array([np.mean(self.step[half]) for half in model.HALVES])
        up = np.array([self.up[half] for half in model.HALVES])
        down = np.array([self.down[half] for half in model.HALVES])
        self.delay = (down - up) / (4 * self.current)
        self.charge = (up + down) / 2
        self.relative_delay = self.delay - np.mean(self.delay)
        area, rise, moved = common
        self.common_delay = float((sum(self.charge[model.HALVES.index(half)] for half in moved) - area) / rise)


def node_levels(time, nodes, opens):
    """Each half node's level over SWITCH_SETTLE before opens, by half."""
    return np.array([measure.window_mean(time, nodes[half], opens - SWITCH_SETTLE, opens) for half in model.HALVES])


def _batch(run, text, name, minutes):
    """Run a deck in batch ngspice, since the session holds the array."""
    deck = run.folder / f"{name}.sp"
    deck.write_text(text + "\n")
    log = run.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, stdout=stream, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ngspice.ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BlockError(f"ngspice failed on {deck} ({errors[0] if errors else f'exit {done.returncode}'}); see {log}")


def run_levels(run, wire, name="switching_levels", minutes=5):
    """The half nodes' levels in the switching core at rest, at the corner and at the tester's conditions.
    The half nodes carry the wire alone, since the levels don't depend on their capacitance."""
    _batch(run, switching_deck(run, wire[0], name, levels_only=True, output_wire=wire[1]), name, minutes)
    nodes = [f"h{half}" for half in model.HALVES]
    found = []
    for path in (run.folder / f"{name}.txt", run.folder / f"{name}_tester.txt"):
        columns = measure.read_columns(path, nodes)
        found.append(node_levels(columns["time"], {half: columns[f"h{half}"] for half in model.HALVES}, LEVEL_STOP))
    return tuple(found)


def run_switching(run, capacitance, output_wire, name="switching", minutes=10):
    """The switching run. Returns the Switching record and the half nodes' levels at the corner."""
    _batch(run, switching_deck(run, capacitance, name, output_wire=output_wire), name, minutes)
    nodes = [f"h{half}" for half in model.HALVES]
    columns = measure.read_columns(run.folder / f"{name}.txt", ["clk", *LOADS, *SENSES, *nodes])
    loads = [np.abs(columns[load]) for load in LOADS]

    # a source's branch current flows from its + node, the pair side, into the output
    halves = {half: columns[f"v.xswitch.vsense_n{half}#branch"] - columns[f"v.xswitch.vsense_p{half}#branch"]
              for half in model.HALVES}
    switching = Switching(columns["time"], columns["clk"], halves, sum(loads[:4]) - sum(loads[4:]), run.vdd)
    levels = node_levels(columns["time"], {half: columns[f"h{half}"] for half in model.HALVES}, LEVEL_STOP)
    return switching, levels


class Blocks:
    """Both block simulations at the run's corner and draw, and the model's halves from them.

    A short switching run gives the levels of the half nodes with nominal half currents, at the corner and
    at the tester's conditions. The array's half nodes are held at those levels for the node capacitance,
    the trim and the currents at the corner, and the full switching run takes that capacitance with the
    wiring between the blocks (wire_capacitance) on the half nodes and outputs."""

    def __init__(self, run, session):
        self.cpu = {}
        start = bench.cpu_seconds()
        self.array = SourceArray(run, session)
        self.cpu["array load"] = bench.cpu_seconds() - start

        start = bench.cpu_seconds()
        self.wire, self.output_wire = wire_capacitance(run.netlist)
        self.levels, self.tester_levels = run_levels(run, (self.wire, self.output_wire))
        self.array.set_conditions(run.vdd, run.temp, self.levels)
        self.capacitance = self.array.capacitances() + self.wire
        if np.any(self.capacitance <= 0):
            raise BlockError(f"a half node reads no capacitance with the wire: {self.capacitance}")
        self.cpu["half node levels and capacitance"] = bench.cpu_seconds() - start

        start = bench.cpu_seconds()
        self.switching, levels = run_switching(run, self.capacitance, self.output_wire)
        moved = np.abs(levels - self.levels)
        if np.max(moved) > LEVEL_TOLERANCE:
            half = model.HALVES[int(np.argmax(moved))]
            raise BlockError(f"half {half} sits {np.max(moved) * 1e3:.3g} mV away from the level at which its "
                             "capacitance was read")
        self.cpu["switching core"] = bench.cpu_seconds() - start

        start = bench.cpu_seconds()
        self.trims, self.first, self.measured = tester_trim(self.array, self.tester_levels)
        self.cpu["tester's trim on the array"] = bench.cpu_seconds() - start

        start = bench.cpu_seconds()
        self.array.set_conditions(run.vdd, run.temp, self.levels)
        self.array.set_trims(self.trims)
        self.halves = model.Halves(self.array.currents(), self.switching.relative_delay, self.switching.charge)
        self.cpu["array at the corner"] = bench.cpu_seconds() - start

    def untrimmed(self):
        """The halves with every trim DAC back at mid code, switching kept. The array keeps its trims."""
        self.array.set_trims(dict.fromkeys(trim.TRIMMED, trim.TRIM_MID))
        current = self.array.currents()
        self.array.set_trims(self.trims)
        return model.Halves(current, self.switching.relative_delay, self.switching.charge)


# dynamic agreement

def net_area(time, v_d, edge, settled_window, span=10e-9):
    """Net area of v_d less its settled level after a transition, over span from its falling edge, in V.s.

    The settled level is the mean over settled_window, given from the edge. Signed, unlike
    measure.glitch_impulse."""
    settled = measure.window_mean(time, v_d, edge + settled_window[0], edge + settled_window[1])
    return measure.window_area(time, np.asarray(v_d, dtype=float) - settled, edge, edge + span)


def model_areas(codes, halves, common_delay, ohms=bench.LOAD_OHMS):
    """The model's area of v_d for each transition of a record, R A[n] - dV t_0, in V.s.

    A[n] uses delays less their mean, and the output moves t_0 after the falling edge on average, so
    the settled step dV = R (y[n] - y[n-1]) is missing from it for t_0. The record is periodic."""
    s = model.steering(codes)
    y = model.settled(s, halves)
    return ohms * (model.error_area(s, halves) - (y - np.roll(y, 1)) * common_delay)


def largest(values):
    """Largest magnitude of a list of numbers and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BlockError("largest() needs one or more finite numbers")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index
