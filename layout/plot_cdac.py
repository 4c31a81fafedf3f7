# DAC array plot
# Generated doc/cdac_layout.png from build/layout/cdac.gds with KLayout's LayoutView (make layout-plot).

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout" / "cdac.gds"
IMAGE = ROOT / "doc" / "cdac_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# metal, via and capm layers that the array uses
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (69, 16), (71, 16)}


def main():
    for path in (LAYOUT, PROPERTIES):
        if not path.exists():
            sys.exit(f"error: {path} is missing")
    print(f"plotting {LAYOUT.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # show only the layers of the array
    shown = 0
    for node in view.each_layer():
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        shown += visible
    if shown == 0:
        sys.exit("error: the layer properties name none of the array's layers")

    view.max_hier()
    view.zoom_fit()
    view.save_image(str(IMAGE), 640, 600)
    print(f"wrote {IMAGE.relative_to(ROOT)}: {IMAGE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
