#!/usr/bin/env python3

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build", "layout", "sense_core.gds")
PNG = os.path.join(ROOT, "doc", "notes", "sense_core_layout.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    if not os.path.isfile(GDS):
        print(f"plot_layout: no {GDS}; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1010, 800)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
