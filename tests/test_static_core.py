import re

import pytest

from flexcode import bench, coding


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_static_core_holds_the_dc_path(tmp_path):
    core = bench._subckt("spice/flexcode.spice", "flexcode_core")
    static = bench.static_core(netlist(tmp_path, (bench.ROOT / "spice/switch_core.spice").read_text())).splitlines()
    names = [line.split()[0] for line in static[1:-1]]
    assert static[0].split()[2:] == [port for port in core[0].split()[2:] if port != "clk"]
    for kept in ("Xarray", "Xload_p1", "Xload_n4", "Cwire_outp", "Cwire_h8b"):
        assert kept in names
    assert not [name for name in names if name.startswith(("Xbuf", "Xdrv", "Xswitch"))]
    assert sum(name.startswith("Xpair_sw_") for name in names) == 16


def test_static_core_takes_the_extracted_pairs(tmp_path, extracted_switch_core):
    static = bench.static_core(netlist(tmp_path, extracted_switch_core)).splitlines()
    pairs = [line for line in static if line.startswith("Xpair_")]
    assert len(pairs) == 32 and "Xpair_2 h1a gn1a outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15" in pairs
    assert not [line for line in static if line.startswith(("C0", "Xpair_99"))]


def test_static_core_needs_labelled_gates(tmp_path, extracted_switch_core):
    text = extracted_switch_core.replace("gp3b", "net_12")
    with pytest.raises(SystemExit):
        bench.static_core(netlist(tmp_path, text))


def test_pairs_follow_their_selects(tmp_path, extracted_switch_core):
    static = bench.static_core(netlist(tmp_path, extracted_switch_core)).splitlines()
    sources = {line.split()[0]: line for line in static if line.startswith("B")}
    assert len(sources) == 32
    assert sources["Bgp_1a"] == "Bgp_1a gp1a vss V = v(sel_a1)"
    assert sources["Bgn_8b"] == "Bgn_8b gn8b vss V = v(dvdd) - v(sel_b8)"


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
