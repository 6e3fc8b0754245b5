import re

import pytest

from flexcode import bench, model


def _header(path, name):
    text = (bench.ROOT / path).read_text()
    return re.sub(r"\n\+", " ", re.search(rf"(?m)^\.subckt {name}\b.*(\n\+.*)*", text)[0])


@pytest.fixture
def extracted_switch_core():
    """A switch_core as an extraction writes it: flat devices, parasitic capacitors, schematic port order."""
    lines = [_header("spice/switch_core.spice", "switch_core"), "C0 outp vss 1e-15"]
    for index, half in enumerate(model.HALVES):
        lines.append(f"X{2 * index + 1} outp gp{half} h{half} vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15")
        lines.append(f"X{2 * index + 2} h{half} gn{half} outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15")
    lines += ["X99 gp1a xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def extracted_flexcode_core():
    """A flexcode_core as an extraction writes it: one flat subcircuit of the whole analog core with its
    parasitic capacitors. Each select goes through a two-stage buffer and a driver to gate nets that are
    named as netgen may leave them, the pairs have their fingers either way round, and the array, bias,
    trim switch and loads sit on avdd and vss."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    lines = [_header("spice/flexcode_core.spice", "flexcode_core")]
    count = iter(range(10000))

    def device(*words):
        lines.append(" ".join([f"X{next(count)}", *words]))

    # clock buffer
    device("xswitch_clk_n clk dvdd dvdd", pfet, "w=1 l=0.15")
    device("xswitch_clk_n clk vss vss", nfet, "w=0.65 l=0.15")
    for half in model.HALVES:
        select = f"sel_{half[1]}{half[0]}"
        gp = f"xswitch_gp{half}" if half != "5b" else "net_81_7"
        gn = f"xswitch_gn{half}"
        # select buffer, then a latch stage onto each gate
        device(f"net_b{half} {select} dvdd dvdd", pfet, "w=1 l=0.15")
        device(f"vss {select} net_b{half} vss", nfet, "w=0.65 l=0.15")
        device(f"d{half} net_b{half} dvdd dvdd", pfet, "w=1 l=0.15")
        device(f"d{half} net_b{half} vss vss", nfet, "w=0.65 l=0.15")
        device(f"{gp} d{half} net_l{half} dvdd", pfet, "w=1 l=0.15")
        device(f"net_l{half} xswitch_clk_n dvdd dvdd", pfet, "w=1 l=0.15")
        device(f"{gp} d{half} vss vss", nfet, "w=0.65 l=0.15")
        device(f"dvdd {gp} {gn} dvdd", pfet, "w=1 l=0.15")
        device(f"{gn} {gp} vss vss", nfet, "w=0.65 l=0.15")
        # pair, two fingers to outp and one to outn
        device(f"outp {gp} h{half} vss", "sky130_fd_pr__nfet_01v8_lvt", "ad=1 w=6 l=0.15")
        device(f"h{half} {gp} outp vss", "sky130_fd_pr__nfet_01v8_lvt", "ad=1 w=6 l=0.15")
        device(f"h{half} {gn} outn vss", "sky130_fd_pr__nfet_01v8_lvt", "ad=1 w=6 l=0.15")
        # cascode and unit source
        device(f"h{half} xarray_vcas net_s{half} vss", nfet, "w=3 l=0.5")
        device(f"net_s{half} xarray_vb vss vss", nfet, "w=4 l=1")
    device("xarray_vcas xarray_pgate avdd avdd", pfet, "w=4 l=0.5")
    device("xarray_tg1a trim_1a4 vss vss", nfet, "w=0.42 l=0.15")
    device("vss vss vss vss", nfet, "w=4 l=1")
    for side in "pn":
        for _ in range(4):
            device(f"avdd out{side} vss sky130_fd_pr__res_high_po_5p73 l=2.24")
    device("avdd avdd vss sky130_fd_pr__res_high_po_5p73 l=2.24")
    lines += [f"C{index} h{half} vss 100f" for index, half in enumerate(model.HALVES)]
    lines += ["C16 h1a h1b 2e-15", "C17 outp vss 3e-14", "C18 outn vss 3e-14", "C19 xswitch_gp1a vss 1e-15", ".ends"]
    return "\n".join(lines) + "\n"
