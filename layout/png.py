"""Writes doc/source_array_layout.png from build/layout/source_array.gds (run with $PYTHON_EXE after make layout)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/source_array.gds"
PNG = ROOT / "doc/source_array_layout.png"
STYLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# diffusion, tap, poly, li, met1, met2, met3 and their vias
SHOWN = {(65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (68, 44), (69, 44)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(STYLE))
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.zoom_fit()
    view.save_image(str(PNG), 1000, 760)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
