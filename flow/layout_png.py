"""The routed logic as a PNG, from the flow's own GDS, through KLayout (run with $PYTHON_EXE)."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ap = argparse.ArgumentParser(description=__doc__)
ap.add_argument("--work", required=True, help="the flow's WORK_HOME")
ap.add_argument("--out", required=True)
ap.add_argument("--pixels", type=int, default=800)    # keeps the PNG under 200 kB
a = ap.parse_args()

gds = Path(a.work) / "results" / "asap7" / "pam4tx_logic" / "base" / "6_final.gds"
if not gds.is_file():
    sys.exit(f"no {gds}: run make flow first")
lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.load_layer_props(str(lyp))
view.max_hier()

# routing metal only, solid, so that the wires and the cell rows read at this size
shown = {"M1 drawing": 0x9a9a9a, "M2 drawing": 0x3060d0, "M3 drawing": 0xd03030,
         "M4 drawing": 0x30a040, "M5 drawing": 0xe09020, "M6 drawing": 0x9040c0, "M7 drawing": 0x20b0c0}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    name = " ".join(node.name.split()[3:]) if "/" in node.name else node.name
    visible = name in shown
    node.visible = visible
    if visible:
        node.dither_pattern = 0
        node.fill_color = shown[name]
        node.frame_color = shown[name]
    view.set_layer_properties(layer, node)
    layer.next()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(a.out, a.pixels, a.pixels)
print(f"wrote {a.out}")
