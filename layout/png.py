"""Writes doc/CELL_layout.png from build/layout/CELL.gds, source_array by default (run with $PYTHON_EXE after make layout)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
STYLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# diffusion, tap, poly, li, met1, met2, met3 and their vias
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 44), (69, 44)}
# the analog core's bus drops and output overlays are on metal4
SHOWN_CORE = SHOWN | {(71, 20)}


def main(cell="source_array", width=1000, height=760):
    gds = ROOT / f"build/layout/{cell}.gds"
    png = ROOT / f"doc/{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(STYLE))
    view.max_hier()

    shown = SHOWN_CORE if cell == "flexcode_core" else SHOWN
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown

    view.zoom_fit()
    view.save_image(str(png), width, height)
    print(f"wrote {png.relative_to(ROOT)}")


if __name__ == "__main__":
    # usage: png.py [CELL [WIDTH HEIGHT]]
    arguments = sys.argv[1:]
    if len(arguments) not in (0, 1, 3):
        sys.exit("usage: png.py [CELL [WIDTH HEIGHT]]")
    main(*arguments[:1], *map(int, arguments[1:]))
