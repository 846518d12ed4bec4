# ----------------------------------------------------------------------------
# layout_png.py    small PNG of a drawn layout
# ----------------------------------------------------------------------------
import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/ota_core.gds")
parser.add_argument("png", nargs="?", default="doc/ota_core_layout.png")
parser.add_argument("--cell", default=None)
parser.add_argument("--width", type=int, default=600)
parser.add_argument("--height", type=int, default=1500)
args = parser.parse_args()

layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, layer_properties, True)
if args.cell:
    view.select_cell(view.active_cellview().layout().cell(args.cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()

view.save_image(args.png, args.width, args.height)
print(f"{args.png}: {os.path.getsize(args.png)} bytes")
