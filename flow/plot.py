"""Draw a PNG of the routed SAR logic from the flow's final GDS with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
GDS = "work/results/sky130hd/sar_logic/base/6_final.gds"


def plot(gds, png, width=700):
    if not os.path.isfile(gds):
        raise FileNotFoundError(gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py FLOW_FOLDER PNG")
    plot(os.path.join(sys.argv[1], GDS), sys.argv[2])
