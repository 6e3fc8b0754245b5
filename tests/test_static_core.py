import re

import pytest

from flexcode import bench, coding, model


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def schematic_core():
    return (bench.ROOT / "spice/flexcode_core.spice").read_text()


def test_static_core_holds_the_dc_path_of_the_schematic(tmp_path):
    core = bench._subckt("spice/flexcode_core.spice", "flexcode_core")
    text = schematic_core() + (bench.ROOT / "spice/switch_core.spice").read_text()
    static = bench.static_core(netlist(tmp_path, text)).splitlines()
    names = [line.split()[0] for line in static[1:-1]]
    assert static[0].split()[2:] == [port for port in core[0].split()[2:] if port != "clk"]
    for kept in ("Xarray", "Xload_p1", "Xload_n4"):
        assert kept in names
    assert not [name for name in names if name.startswith(("Xbuf", "Xdrv", "Xswitch"))]
    assert sum(name.startswith("Xpair_sw_") for name in names) == 16
    sources = {line.split()[0]: line for line in static if line.startswith("B")}
    assert sources["Bgp_1a"] == "Bgp_1a gp1a vss V = v(sel_a1)"
    assert sources["Bgn_8b"] == "Bgn_8b gn8b vss V = v(dvdd) - v(sel_b8)"


def test_static_core_takes_an_extracted_switch_core_under_the_schematic(tmp_path, extracted_switch_core):
    static = bench.static_core(netlist(tmp_path, schematic_core() + extracted_switch_core)).splitlines()
    pairs = [line for line in static if line.startswith("Xpair_")]
    assert len(pairs) == 32 and "Xpair_2 h1a gn1a outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15" in pairs
    assert not [line for line in static if line.startswith(("C0", "Xpair_99"))]


def test_extracted_switch_core_needs_labelled_gates(tmp_path, extracted_switch_core):
    text = schematic_core() + extracted_switch_core.replace("gp3b", "net_12")
    with pytest.raises(SystemExit):
        bench.static_core(netlist(tmp_path, text))


def test_flat_core_keeps_the_dc_path(tmp_path, extracted_flexcode_core):
    static = bench.static_core(netlist(tmp_path, extracted_flexcode_core)).splitlines()
    ports = bench._statements(extracted_flexcode_core, "flexcode_core", "the fixture")[0].split()[2:]
    assert static[0].split()[2:] == [port for port in ports if port != "clk"]
    body = static[1:-1]
    # no logic, no capacitor, and nothing on dvdd but the gate sources
    assert not [line for line in body if line.startswith("C")]
    assert not [line for line in body if not line.startswith("B") and re.search(r"\b(dvdd|clk|sel_\w+)\b", line)]
    # array, bias, trim switch and dummies kept; loads renamed
    assert sum(" xarray_vcas " in line for line in body) == 17
    assert any(" trim_1a4 " in line for line in body)
    loads = [line for line in body if line.startswith("Xload_")]
    assert loads == [f"Xload_{side}{index} avdd out{side} vss sky130_fd_pr__res_high_po w=5.73 l=2.24"
                     for side in "pn" for index in range(1, 5)]
    assert sum("avdd avdd vss sky130_fd_pr__res_high_po_5p73 l=2.24" in line for line in body) == 1


def test_flat_core_pairs_take_the_gate_sources(tmp_path, extracted_flexcode_core):
    static = bench.static_core(netlist(tmp_path, extracted_flexcode_core)).splitlines()
    pairs = [line.split() for line in static if line.startswith("Xpair_")]
    assert len(pairs) == 48
    for half in model.HALVES:
        on = [words for words in pairs if f"h{half}" in words]
        assert sorted(words[2] for words in on) == [f"gn{half}", f"gp{half}", f"gp{half}"]
        assert all(("outp" in words) == (words[2] == f"gp{half}") for words in on)
    sources = {line.split()[0]: line for line in static if line.startswith("B")}
    assert len(sources) == 32
    assert sources["Bgp_5b"] == "Bgp_5b gp5b vss V = v(sel_b5)"
    assert sources["Bgn_1a"] == "Bgn_1a gn1a vss V = v(dvdd) - v(sel_a1)"


@pytest.mark.parametrize("change", [
    ("h3b xswitch_gn3b outn", "h3b xswitch_gn3b outp"),  # half 3b has no path to outn
    ("outp xswitch_gp2a h2a", "outp xswitch_gn2a h2a"),  # one side of pair 2a on two gate nets
    ("xswitch_gp4a d4a vss vss", "h4a d4a vss vss"),  # the logic reaches a half node
    ("avdd outn vss sky130_fd_pr__res_high_po", "avdd net_9 vss sky130_fd_pr__res_high_po"),  # three loads on outn
    ("xswitch_gn6b xswitch_gp6b vss vss", "xswitch_gn6b xswitch_gp6b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
     "X9000 xarray_vb xswitch_gp6b vss vss"),  # an array device on a gate net
])
def test_flat_core_fails_loudly(tmp_path, extracted_flexcode_core, change):
    text = extracted_flexcode_core.replace(*change, 1)
    assert text != extracted_flexcode_core
    with pytest.raises(SystemExit):
        bench.static_core(netlist(tmp_path, text))


def test_flat_core_logic_must_not_stray(tmp_path, extracted_flexcode_core):
    """A device on dvdd that the channel walk can't reach, such as a latch on avdd, is not dropped silently."""
    text = extracted_flexcode_core.replace(".ends", "X9000 xarray_vb sel_a3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(SystemExit):
        bench.static_core(netlist(tmp_path, text))


def test_selects_follow_the_sequence_directly():
    """Each select is read from time and vstart alone, so the gates move in the first Newton iteration."""
    order = bench.sequence()
    lines = [line for line in bench.select_sources().splitlines() if line.startswith("Bsel_")]
    assert len(lines) == 16
    for line in lines:
        name = line.split()[0]
        side, stage = name[5], int(name[6])
        assert set(re.findall(r"v\((\w+)\)", line)) == {"start", "dvdd"}
        table = line.split(f"pwl(v(start) + max(floor(time / {bench.HOLD:g} + 0.5) - 1, 0), ")[1].rstrip(")")
        levels = [float(point.split(",")[1]) for point in table.split(", ")][::2]
        assert len(levels) == len(order)
        for position, code in enumerate(order):
            a, b = coding.selects(code)
            assert levels[position] == (a if side == "a" else b)[stage - 1]
