"""Decks for the command benches, written around the sign-off header and netlist."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from flexcode import coding, measure, trim
from flexcode.model import HALVES

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
EDGE = 100e-12
FIRST_SAMPLE = 20e-9
STAGES = 8


class Run:
    """Where and at what conditions the sign-off tool asked for this run."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def cpu_seconds():
    """User and system time of this process and every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def project_text(path, folder):
    """A project file with its project includes read in, and each d_cosim program linked into the run folder.

    ngspice lowers the case of a path in sim_args, so the program is named by a short link in the folder."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and match[1].startswith("$ROOT/"):
            lines.append(project_text(ROOT / match[1][len("$ROOT/"):], folder))
            continue
        if match and not match[1].startswith("/"):
            lines.append(project_text(path.parent / match[1], folder))
            continue
        program = re.search(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', line)
        if program:
            # ngspice waits for ever on a missing program, so stop here
            if not (ROOT / program[1]).exists():
                raise SystemExit(f"{program[1]} is missing: run make coder")
            link = Path(folder) / Path(program[1]).name.lower()
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(ROOT / program[1])
            line = line.replace(f"$ROOT/{program[1]}", f"./{link.name}")
        lines.append(line)
    return "\n".join(lines)


def trim_params(codes):
    return "\n".join(f".param trim_{name}={codes[name]}" for name in trim.TRIMMED)


# clocked runs

def code_sources(codes, modes=None):
    """PWL sources for the code bits and the binary pin. Code k and its mode are set half a cycle ahead of the
    rising edge that samples them. modes holds 1 for each code played in binary mode, and defaults to RSD."""
    modes = [0] * len(codes) if modes is None else list(modes)
    if len(modes) != len(codes) or set(modes) - {0, 1}:
        raise ValueError("modes needs one 0 or 1 for each code")
    levels = np.array([[(code >> bit) & 1 for bit in range(STAGES)] + [mode] for code, mode in zip(codes, modes)])
    lines = []
    for column, name in enumerate([f"Vcode{bit} code{bit}_src" for bit in range(STAGES)] + ["Vbinary binary_src"]):
        points = [(0.0, levels[0, column])]
        for index in range(1, len(codes)):
            if levels[index, column] != levels[index - 1, column]:
                change = FIRST_SAMPLE + PERIOD * index - PERIOD / 2
                points += [(change, levels[index - 1, column]), (change + EDGE, levels[index, column])]
        text = " ".join(f"{time:.4g} {{vdd*{level}}}" for time, level in points)
        lines.append(f"{name} 0 pwl({text})")
    return "\n".join(lines)


def moving_edges(count):
    """Nominal falling edges that should move the output to each code, 1.5 cycles after the code is sampled."""
    return FIRST_SAMPLE + PERIOD * (np.arange(count) + 1.5) + EDGE / 2


# KLU took 26 % less CPU than the default solver on a clocked run of the whole macro, with glitch areas
# within 0.004 pV.s and settled readings within 2e-6 LSB, and a third less with the 1 ns ceiling below and
# the same areas. The static sweeps keep the default, which was faster there.
CLOCKED_OPTIONS = ".options klu"

# Step ceiling of the clocked runs. The truncation error sets the step through every edge, so the ceiling
# only bounds the flat stretches of each cycle: on the first 120 ns of the glitch bench at tt, ceilings of
# 0.5, 1 and 2 ns gave every area within 0.0005 pV.s of 0.1 ns, and 1 ns took a quarter less CPU. The step
# bench keeps 0.1 ns, because it reads the settling time between points of the tail.
CLOCKED_CEILING = "1n"

# ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices, as ours do. The glitch areas need that:
# with 7 they moved by up to 0.05 pV.s against a run at reltol 1e-4 and a 20 ps ceiling, where trtol 1
# stayed within 0.005. A record that is read only where it has settled restores 7 for less than half the
# CPU. Its readings average a tail that is still moving, over windows 1 ns long, so it needs a finer
# ceiling: on the first eight samples of the sine at tt, 1 ns put readings up to 0.008 LSB from that
# reference and 0.5 ns within 0.0003.
SETTLED_TOLERANCE = "set xtrtol=7"
SETTLED_CEILING = "0.5n"

# vectors that every clocked record writes, the only ones kept in memory
CLOCKED_VECTORS = "v(outp) v(outn) v(clk)"


def clocked_deck(run, codes, trims, name, modes=None, settled=False):
    """Deck that plays codes through the whole macro and writes outp, outn and clk.

    settled is for a record that is read only where the output has settled (SETTLED_TOLERANCE)."""
    stop = moving_edges(len(codes))[-1] + 11e-9
    return "\n".join([
        f"* FlexCode {name} at {run.corner}",
        f".include {run.header}",
        f".include {run.netlist}",
        project_text(ROOT / "spice/flexcode.spice", run.folder),
        project_text(ROOT / "benches/harness.spice", run.folder),
        trim_params(trims),
        code_sources(codes, modes),
        CLOCKED_OPTIONS,
        ".control",
        "set num_threads=1",
        *([SETTLED_TOLERANCE] if settled else []),
        f"save {CLOCKED_VECTORS}",
        f"tran 0.2n {stop:.4g} 0 {SETTLED_CEILING if settled else CLOCKED_CEILING}",
        f"wrdata {name}.txt {CLOCKED_VECTORS}",
        "rusage traniter accept rejected trantime",
        ".endc",
        ".end",
    ])


def run_clocked(run, codes, trims, name, minutes=20, modes=None, settled=False):
    """Run the deck in batch ngspice and return its record."""
    deck = run.folder / f"{name}.sp"
    deck.write_text(clocked_deck(run, codes, trims, name, modes, settled) + "\n")
    log = run.folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, stdout=stream, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    print(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|simulation\(s\) aborted|Timestep too small", text):
        raise SystemExit(f"ngspice failed on {deck}; see {log}")
    return clocked_record(run.folder / f"{name}.txt", len(codes), run.vdd)


def clocked_record(path, count, vdd):
    """Time, v_d and the falling clock edges at the macro pin that should move each of count codes."""
    columns = measure.read_columns(path, ["outp", "outn", "clk"])
    time = columns["time"]
    v_d = measure.differential(columns["outp"], columns["outn"])
    edges = measure.clock_edges(time, columns["clk"], vdd)
    moving = []
    for expected in moving_edges(count):
        near = edges[np.abs(edges - expected) < 1e-9]
        if near.size != 1:
            raise measure.MeasureError(f"no single falling clock edge near {expected * 1e9:.4g} ns")
        moving.append(near[0])
    return time, v_d, np.array(moving)


# step bench: codes 0, 255, 0 are sampled at 40, 80 and 120 ns in its sequence of moving edges
STEP_CODES = 12
STEP_EDGES = (3, 7)

# glitch bench: the settled level after each transition is read over this window from its edge
GLITCH_SETTLED = (6e-9, 9.5e-9)


def glitch_transitions(edges, judged):
    """(edge, start, stop) of each judged transition of the glitch bench, for measure.worst_glitch()."""
    return [(edges[index], edges[index] + GLITCH_SETTLED[0], edges[index] + GLITCH_SETTLED[1]) for index in judged]


def glitch_codes():
    """Code sequence of the glitch bench: m, m + 1, m for each one-code step that moves a half of stages 1 to 3.

    Returns the codes and the indices of the transitions to judge, two for each step."""
    moving = []
    for code in range(255):
        before, after = coding.selects(code), coding.selects(code + 1)
        if any(before[side][stage] != after[side][stage] for side in (0, 1) for stage in range(3)):
            moving.append(code)
    return _there_and_back(moving)


# binary coding's heaviest one-code steps: every half moves at 127/128, stages 2 to 8 at 63/64 and 191/192
BINARY_GLITCH_STEPS = (127, 63, 191)


def _there_and_back(steps):
    codes, judged = [], []
    for code in steps:
        judged += [len(codes) + 1, len(codes) + 2]
        codes += [code, code + 1, code]
    return codes, judged


def glitch_sequence():
    """The glitch bench's whole record: the RSD steps of glitch_codes(), then BINARY_GLITCH_STEPS in binary mode.

    Returns the codes, their modes, and the indices of the RSD and of the binary transitions to judge."""
    codes, judged = glitch_codes()
    binary_codes, binary_judged = _there_and_back(BINARY_GLITCH_STEPS)
    modes = [0] * len(codes) + [1] * len(binary_codes)
    return codes + binary_codes, modes, judged, [index + len(codes) for index in binary_judged]


# operating points

# Each code is one backward-Euler step of HOLD from the previous code's solution. HOLD is some
# 100,000 time constants of the slowest node, so each step is the operating point. On the static core a
# step costs about 12 Newton iterations against 25 with the latches flipping and 40 for a point of
# ngspice's dc sweep, which starts cold. Device bypass would save a quarter more, but it led a cold
# operating point at ff, 1.98 V and -40 C to a false state with 86 mA in the array.
HOLD = 1e-3
LOAD_OHMS = 50.0
STATIC_OPTIONS = ".options method=gear maxord=1 trtol=1e6 noinit"
AGREEMENT_VOLTS = 0.01 * measure.LSB_VOLTS


# codes at which the model's settled output is held against the transistors'
AGREEMENT_CODES = tuple(range(0, 256, 8)) + (255,)


def sequence():
    """Codes in the order that a sweep can play them: the tester's codes, 0 to 255, then the agreement codes."""
    return list(trim.tester_codes()) + list(range(256)) + list(AGREEMENT_CODES)


def select_sources():
    """Select bits as a function of the position in sequence(), read from the coding reference.

    The position moves by one each HOLD of a transient from the one held on vstart, and the first
    position is held for one more step, so the step to the second one starts from a settled history
    and not from the initial operating point alone. Each select is a function of time and vstart
    alone: a chain of sources through a flat table (position to code to select) would move the gates
    one Newton iteration a link late, since a flat table's slope is zero. Between integer positions
    the level may be anything."""
    order = sequence()
    position = f"v(start) + max(floor(time / {HOLD:g} + 0.5) - 1, 0)"
    lines = ["Vstart start 0 0"]
    for index in range(16):
        side, stage = ("a", "b")[index // 8], index % 8 + 1
        points = []
        for step, code in enumerate(order):
            a, b = coding.selects(code)
            level = (a if side == "a" else b)[stage - 1]
            points += [f"{step - 0.4:g},{level}", f"{step + 0.4:g},{level}"]
        lines.append(f"Bsel_{side}{stage} sel_{side}{stage} 0 V = v(dvdd) * pwl({position}, {', '.join(points)})")
    return "\n".join(lines)


def trim_sources():
    """Trim bits from unit sources that the routine alters, scaled by the bench supply."""
    lines = []
    for name in trim.TRIMMED:
        for bit in range(trim.TRIM_BITS):
            lines.append(f"Vtrim_{name}{bit} trim_{name}{bit}_set 0 dc {(trim.TRIM_MID >> bit) & 1}")
            lines.append(f"Btrim_{name}{bit} trim_{name}{bit}_src 0 V = v(bench) * v(trim_{name}{bit}_set)")
    return "\n".join(lines)


def _statements(text, name, where):
    """Statements of one subcircuit in a netlist text, continuation lines joined."""
    body = re.search(rf"(?msi)^\.subckt {name}\b.*?^\.ends\b", text)
    if not body:
        raise SystemExit(f"{where} has no {name} subcircuit")
    return re.sub(r"\n\+", " ", body[0]).splitlines()


def _subckt(path, name):
    """Statements of one subcircuit of a project file."""
    return _statements((ROOT / path).read_text(), name, path)


def _instance(line):
    """Name, nets and model of a subcircuit or device instance line."""
    words = line.split()
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[0], words[1:count - 1], words[count - 1]


HALF_NET = re.compile(r"h\d[ab]")
RAILS = ("avdd", "dvdd", "vss")
LOAD_MODEL = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?")


def switch_pairs(switching):
    """The switch pairs of a switch_core subcircuit, as its statements give them: the instances of the
    pair cells in its schematic, or in its extraction the devices that touch a half node. Either way
    each pair's gates are the nets gp1a, gn1a ... that the layout labels with the schematic's names."""
    pairs = []
    for line in switching[1:-1]:
        if not re.match(r"[xXmM]", line):
            continue
        name, nets, _ = _instance(line)
        if any(HALF_NET.fullmatch(net) for net in nets):
            pairs.append((name, nets, line))
    halves = {net for _, nets, _ in pairs for net in nets if HALF_NET.fullmatch(net)}
    gates = {net for _, nets, _ in pairs for net in nets if re.fullmatch(r"g[pn]\d[ab]", net)}
    if len(halves) != 16 or len(gates) != 32:
        raise SystemExit(f"switch_core has pairs on {len(halves)} half nodes with {len(gates)} labelled gates, "
                         "not 16 and 32")
    return pairs


def holds_switch_core(core):
    """Whether a flexcode_core's statements instance switch_core, as its schematic does; its flat
    extraction holds devices only."""
    return any(_instance(line)[2] == "switch_core" for line in core[1:-1] if re.match(r"[xX]", line))


def static_core(netlist):
    """The analog core's DC path as a subcircuit flexcode_static for operating points, built from the
    flexcode_core that signoff supplies: the array, loads and wiring, the switch pairs, and each pair's
    gates at the rails that its open latch gives (gp follows the select, gn its complement).

    A latch that flips inside one operating-point step costs the solver about ten Newton iterations a
    code, and at skewed corners the step is cut back again and again, so the select buffers, clock
    buffer and latches are left out. They carry no current at DC, and the clocked benches keep them.
    The extraction's capacitors are left out too: they carry no current at DC either."""
    core = _statements(Path(netlist).read_text(), "flexcode_core", "the sign-off netlist")
    ports = core[0].split()[2:]
    if "clk" not in ports:
        raise SystemExit("flexcode_core has no clk port")
    ports.remove("clk")
    body = _schematic_static(core, netlist) if holds_switch_core(core) else _extracted_static(core)
    return "\n".join([f".subckt flexcode_static {' '.join(ports)}", *body, ".ends flexcode_static"])


def _gate_sources(select):
    """B sources for the pair gates, select(half) naming the net that carries each half's select."""
    gates = []
    for half in HALVES:
        gates += [f"Bgp_{half} gp{half} vss V = v({select(half)})",
                  f"Bgn_{half} gn{half} vss V = v(dvdd) - v({select(half)})"]
    return gates


def _schematic_static(core, netlist):
    """The static core's body from the schematic: flexcode_core less its buffers and Xswitch, and the pairs
    of the switch_core in the same netlist."""
    switching = _statements(Path(netlist).read_text(), "switch_core", "the sign-off netlist")
    # the pairs keep switch_core's own net names, which holds while Xswitch connects port for port
    wired = [line.split() for line in core if re.match(r"Xswitch\s", line, re.I)]
    if [words[1:-1] for words in wired] != [switching[0].split()[2:]] or wired[0][-1] != "switch_core":
        raise SystemExit("flexcode_core must hold one Xswitch that connects switch_core port for port")
    buffered = {line.split()[6]: line.split()[1] for line in core if re.match(r"Xbuf_[ab]\d\s", line, re.I)}
    kept = [line for line in core[1:-1]
            if line.strip() and not re.match(r"(\*|(Xbuf_[ab]\d|Xswitch)\s)", line, re.I)]
    pairs = [f"Xpair_{name[1:]} {line.split(None, 1)[1]}" for name, _, line in switch_pairs(switching)]
    if sorted(buffered) != sorted(f"d{half}" for half in HALVES):
        raise SystemExit(f"flexcode_core buffers the selects onto {sorted(buffered)}, not d1a to d8b")
    return [*kept, *pairs, *_gate_sources(lambda half: buffered[f"d{half}"])]


def _extracted_static(core):
    """The static core's body from the flat extraction. A pair is the devices between a half node and outp or
    outn, and the one gate net that each side of it shares is replaced by gp1a, gn1a ... The logic is every
    MOS with its drain or source on dvdd and all that is channel-connected to those through nets other than
    the rails. The loads are renamed Xload_p1 ... Xload_n4 so that their currents can be read."""
    devices, other = [], []
    for line in core[1:-1]:
        if not line.strip() or line.startswith("*") or re.match(r"[cC]", line):
            continue
        if re.match(r"[xXmM]", line):
            devices.append((*_instance(line), line))
        else:
            other.append(line)

    def channel(nets, model):
        return (nets[0], nets[2]) if "fet" in model and len(nets) == 4 else ()

    # pairs
    sides = {}
    for index, (name, nets, model, line) in enumerate(devices):
        ends = set(channel(nets, model))
        halves = [net for net in ends if HALF_NET.fullmatch(net)]
        outputs = ends & {"outp", "outn"}
        if halves and outputs:
            sides.setdefault((halves[0][1:], outputs.pop()[3]), []).append(index)
    gates = {key: {devices[index][1][1] for index in found} for key, found in sides.items()}
    if sorted(sides) != sorted((half, side) for half in HALVES for side in "pn") or \
            any(len(nets) != 1 for nets in gates.values()) or len(set().union(*gates.values())) != 32:
        raise SystemExit(f"the extracted flexcode_core has pairs on {len(sides)} of the 32 half and output pairings, "
                         f"with {len(set().union(*gates.values()))} gate nets, not 32 with one gate net each")
    paired = {index for found in sides.values() for index in found}

    # logic, by channel connection from dvdd
    by_net = {}
    for index, (name, nets, model, line) in enumerate(devices):
        if index not in paired:
            for net in channel(nets, model):
                by_net.setdefault(net, []).append(index)
    logic, reached = set(), set()
    todo = [index for index in by_net.get("dvdd", [])]
    while todo:
        index = todo.pop()
        if index in logic:
            continue
        logic.add(index)
        for net in channel(devices[index][1], devices[index][2]):
            if net in RAILS or net in reached:
                continue
            if HALF_NET.fullmatch(net) or net in ("outp", "outn"):
                raise SystemExit(f"{devices[index][0]} of the logic reaches {net} through its channel")
            reached.add(net)
            todo += by_net[net]
    driven = {net for key in gates for net in gates[key]}
    if not driven <= reached:
        raise SystemExit(f"no logic drives the pair gates {sorted(driven - reached)}")
    inputs = {f"sel_{half[1]}{half[0]}" for half in HALVES} | {"clk"}
    gated = {devices[index][1][1] for index in logic}
    if not inputs <= gated:
        raise SystemExit(f"the selects or clk {sorted(inputs - gated)} reach no logic gate")
    # a device left on a net of the logic would float once the logic is gone
    kept = [index for index in range(len(devices)) if index not in logic | paired]
    stray = [devices[index][0] for index in kept if set(devices[index][1]) & ({"dvdd"} | inputs | reached)]
    if stray:
        raise SystemExit(f"devices {stray[:5]} touch dvdd, clk, a select or a net of the logic but are not in it")

    # Loads. Magic writes a 5.73 um wide resistor as the kit's res_high_po_5p73, which only wraps
    # res_high_po at that width, so the load is given res_high_po itself and its current is read at the
    # same probe as the schematic's.
    lines, loads = [], {"p": 0, "n": 0}
    for index in kept:
        name, nets, model, line = devices[index]
        resistor = LOAD_MODEL.fullmatch(model)
        if resistor and sorted(nets[:2]) in (["avdd", "outp"], ["avdd", "outn"]):
            side = "p" if "outp" in nets[:2] else "n"
            loads[side] += 1
            values = line.split()[len(nets) + 2:]
            if resistor[1]:
                values = [f"w={resistor[1]}.{resistor[2]}", *[value for value in values if not value.startswith("w=")]]
            line = " ".join([f"Xload_{side}{loads[side]}", *nets, "sky130_fd_pr__res_high_po", *values])
        lines.append(line)
    if loads != {"p": 4, "n": 4}:
        raise SystemExit(f"the extracted flexcode_core has {loads['p']} and {loads['n']} loads on outp and outn, "
                         "not 4 and 4")

    pairs = []
    for (half, side), found in sides.items():
        for index in found:
            name, nets, model, line = devices[index]
            words = line.split()
            words[2] = f"g{side}{half}"
            pairs.append(" ".join([f"Xpair_{name[1:]}", *words[1:]]))
    return [*other, *lines, *pairs, *_gate_sources(lambda half: f"sel_{half[1]}{half[0]}")]


def op_deck(run):
    """Deck for operating points at the tester's conditions, on the analog core's DC path."""
    return "\n".join([
        f"* FlexCode operating points at {run.corner}",
        f".include {run.header}",
        f".temp {trim.TESTER_TEMP:g}",
        f".param vdd={trim.TESTER_VDD:g}",
        f".include {run.netlist}",
        project_text(ROOT / "spice/flexcode.spice", run.folder),
        static_core(run.netlist),
        project_text(ROOT / "benches/harness_op.spice", run.folder),
        select_sources(),
        trim_sources(),
        STATIC_OPTIONS,
        ".end",
    ])


class Macro:
    """The macro in an ngspice session, as the tester sees it: codes, trim bits, supply and temperature."""

    SUPPLIES = ("vavdd", "vdvdd", "vbench")
    LOADS = tuple(f"@r.xdut.xload_{side}{index}.rbody[i]" for side in "pn" for index in range(1, 5))

    def __init__(self, run, session):
        self.run, self.session = run, session
        deck = run.folder / "op.sp"
        deck.write_text(op_deck(run) + "\n")
        session.load(deck)
        session.command("save outp outn " + " ".join(self.LOADS))
        self.trims = dict.fromkeys(trim.TRIMMED, trim.TRIM_MID)
        self.order = sequence()
        self.tester = len(trim.tester_codes())
        self.vdd = trim.TESTER_VDD
        self.output_current = {}

    def set_conditions(self, vdd, temp):
        self.session.command(f"option temp={temp:g}")
        for source in self.SUPPLIES:
            self.session.command(f"alter {source} dc={vdd:g}")
        self.vdd = vdd

    def set_trims(self, codes):
        for name in trim.TRIMMED:
            for bit in range(trim.TRIM_BITS):
                self.session.command(f"alter vtrim_{name}{bit} dc={(codes[name] >> bit) & 1}")
        self.trims = dict(codes)

    def _current(self):
        """I_p - I_n through the eight load resistors, at every saved point."""
        outp = sum(np.abs(self.session.vector(name)) for name in self.LOADS[:4])
        outn = sum(np.abs(self.session.vector(name)) for name in self.LOADS[4:])
        return outp - outn

    def sweep(self, first, count):
        """v_d at positions first to first + count - 1 of the sequence, one transient step each.

        The output current at the same points is left in output_current."""
        if count < 2:
            raise ValueError("a sweep plays two codes or more; use point() for one")
        self.session.command(f"alter vstart dc={first}")
        self.session.command(f"tran {HOLD:g} {count * HOLD:g} 0 {HOLD:g}")
        time = self.session.vector("time")
        v_d = measure.differential(self.session.vector("outp"), self.session.vector("outn"))
        position = np.maximum(np.floor(time / HOLD + 0.5).astype(int) - 1, 0)
        if position[-1] != count - 1 or set(position) != set(range(count)):
            raise SystemExit(f"the sweep from position {first} did not step through {count} codes")
        # the last point of each position is the one after its own step
        last = np.flatnonzero(np.diff(position, append=count))
        codes = [self.order[first + step] for step in position[last]]
        self.output_current = dict(zip(codes, self._current()[last]))
        return dict(zip(codes, v_d[last]))

    def levels(self, codes):
        """v_d at each code: the tester's or the agreement codes in one sweep each, any other set from the
        0 to 255 sweep."""
        codes = sorted(set(codes))
        if tuple(codes) == trim.tester_codes():
            return self.sweep(0, self.tester)
        if tuple(codes) == AGREEMENT_CODES:
            return self.sweep(self.tester + 256, len(AGREEMENT_CODES))
        found = self.sweep(self.tester + codes[0], codes[-1] - codes[0] + 1)
        return {code: found[code] for code in codes}

    def point(self, code):
        """v_d at one code from a cold operating point, the check on the swept levels."""
        self.session.command(f"alter vstart dc={self.tester + code}")
        self.session.command("op")
        return measure.differential(self.session.vector("outp"), self.session.vector("outn"))[0]

    def check(self, found, code=255):
        """Stop when a cold operating point and the swept level at one code disagree by 0.01 LSB or more."""
        cold = self.point(code)
        if abs(cold - found[code]) >= AGREEMENT_VOLTS:
            raise SystemExit(f"code {code}: the sweep gave {found[code]:.7f} V and an operating point {cold:.7f} V")
        return cold - found[code]

    def array_current(self, code=128):
        """Current of the whole array, through the eight load resistors, at one code."""
        self.point(code)
        return sum(abs(self.session.vector(name)[0]) for name in self.LOADS)

    def tester_trim(self):
        """The tester's routine at 27 C and 1.8 V. Returns the written codes, the first pass's errors and
        every error measured."""
        self.set_conditions(trim.TESTER_VDD, trim.TESTER_TEMP)

        def measure_at(codes):
            self.set_trims(codes)
            return self.levels(trim.tester_codes())

        codes, first, measured = trim.tester_routine(measure_at)
        self.set_trims(codes)
        return codes, first, measured
