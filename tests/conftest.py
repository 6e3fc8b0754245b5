import re

import pytest

from flexcode import bench, model


@pytest.fixture
def extracted_switch_core():
    """A switch_core as an extraction writes it: flat devices, parasitic capacitors, schematic port order."""
    ports = (bench.ROOT / "spice" / "switch_core.spice").read_text()
    header = re.sub(r"\n\+", " ", re.search(r"(?m)^\.subckt switch_core\b.*(\n\+.*)*", ports)[0])
    lines = [header, "C0 outp vss 1e-15"]
    for index, half in enumerate(model.HALVES):
        lines.append(f"X{2 * index + 1} outp gp{half} h{half} vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15")
        lines.append(f"X{2 * index + 2} h{half} gn{half} outn vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=6 l=0.15")
    lines += ["X99 gp1a xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", ".ends"]
    return "\n".join(lines) + "\n"
