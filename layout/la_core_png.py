# la_core layout picture

import os
import sys

import pya

WIDTH = 1200


def fail(message):
    print(f"la_core_png.py: {message}", file=sys.stderr)
    sys.exit(1)


gds = globals().get("gds") or fail("give the layout as -rd gds=FILE")
png = globals().get("png") or fail("give the picture as -rd png=FILE")
if not os.path.isfile(gds):
    fail(f"{gds} does not exist; run make layout first")
layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(layers):
    fail(f"the kit's layer properties {layers} are missing (is PDK_ROOT set?)")

# Load the layout with the kit's colours
print(f"la_core_png.py: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Keep the aspect of the cell
box = view.active_cellview().cell.dbbox()
if box.empty():
    fail(f"{gds} has an empty top cell")
height = max(1, round(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
print(f"la_core_png.py: wrote {png} ({WIDTH} x {height}, {box.width():.1f} x {box.height():.1f} um)")
