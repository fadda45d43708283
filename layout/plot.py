"""Render the tia_core GDS to a PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

# layers shown, bottom up: active, poly, metal1 to metal5, MIM, TopMetal1
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0)}


def plot(gds, png, width=1600):
    view = lay.LayoutView()
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layout(gds, True)
    if os.path.exists(props):
        view.load_layer_props(props)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(100, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)

if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds OUT.png")
    if not os.path.exists(sys.argv[1]):
        raise SystemExit(f"{sys.argv[1]} not found")
    plot(sys.argv[1], sys.argv[2])
