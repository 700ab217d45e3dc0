#!/usr/bin/env python3
"""Write doc/layout_amroc.png: the drawn macro (build/gds/amroc.gds, from `make gds`) as KLayout
shows it with the kit's layer colours. Run with a Python that has the klayout module (make layout-png)."""
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds="build/gds/amroc.gds", png="doc/layout_amroc.png", size=900):
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make gds first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
