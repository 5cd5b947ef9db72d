# ---------------------------------------------------------------------------
# plot.py   Picture of the drawn power stage from its GDS
# ---------------------------------------------------------------------------

import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/power.gds")
parser.add_argument("png", nargs="?", default="doc/power_layout.png")
parser.add_argument("--width", type=int, default=1200)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Keep the aspect of the cell
box = view.active_cellview().layout().top_cell().dbbox().enlarged(5, 5)
height = round(args.width * box.height() / box.width())
view.resize(args.width, height)
view.zoom_box(box)
view.save_image(args.png, args.width, height)
