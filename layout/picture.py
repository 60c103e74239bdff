#!/usr/bin/env python3
# Layout picture
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/slice.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc/slice_layout.png")
    print("picture: reading %s" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 1400, 520)
    print("picture: wrote %s" % png)


if __name__ == "__main__":
    main()
