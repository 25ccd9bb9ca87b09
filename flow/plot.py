"""Draw a PNG of the routed SAR logic from the flow's final GDS with the kit's layer colours."""

import importlib.util
import os
import sys

GDS = "work/results/sky130hd/sar_logic/base/6_final.gds"

# the drawing code of the layout pictures, under a name of its own
SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc", "layout", "plot.py")
SPEC = importlib.util.spec_from_file_location("layout_plot", SCRIPT)
layout_plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout_plot)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py FLOW_FOLDER PNG")
    layout_plot.plot(os.path.join(sys.argv[1], GDS), sys.argv[2], width=700, labels=False)
