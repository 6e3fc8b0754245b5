import re

from flexcode import bench


def instances(lines):
    return [line.split()[0] for line in lines if re.match(r"[XxCcBb]\w*\s", line)]


def test_static_core_keeps_every_instance_in_order():
    core = bench._subckt("spice/flexcode.spice", "flexcode_core")
    switching = bench._subckt("spice/switch_core.spice", "switch_core")
    expected = []
    for name in instances(core):
        expected += [name for name in instances(switching)] if name == "Xswitch" else [name]
    static = bench.static_core().splitlines()
    assert [name for name in instances(static) if not name.startswith("B")] == expected
    assert static[0].split()[2:] == core[0].split()[2:]


def test_pairs_follow_their_selects_and_latches_idle():
    static = bench.static_core().splitlines()
    sources = {line.split()[0]: line for line in static if line.startswith("B")}
    assert len(sources) == 32
    assert sources["Bgp_1a"] == "Bgp_1a gp1a vss V = v(sel_a1)"
    assert sources["Bgn_8b"] == "Bgn_8b gn8b vss V = v(dvdd) - v(sel_b8)"
    drivers = [line.split() for line in static if line.startswith("Xdrv_")]
    assert all(words[3].startswith("idle_") and words[4].startswith("idle_") for words in drivers)
    buffers = [line.split() for line in static if line.startswith("Xbuf_") and "buf_2" in line]
    assert len(buffers) == 16 and all(words[1] == "vss" for words in buffers)
