"""Writes doc/plots/core_layout.png, a picture of the drawn core, from build/gds/boaquell_core.gds."""

import os
import sys

import klayout.lay as lay

GDS = "build/gds/boaquell_core.gds"
PNG = "doc/plots/core_layout.png"
SHOWN = {"64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # only the layers that show the floor plan, so the picture stays small
    for layer in view.each_layer():
        if layer.source_layer >= 0:
            layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 1600, 400)
    print(f"{PNG} {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
