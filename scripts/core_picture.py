# Core layout picture
# Run by 'make picture' as: klayout -zz -r scripts/core_picture.py -rd gds=GDS -rd png=PNG

import os
import sys

import pya

WIDTH = 1600

print(f"core picture: drawing {gds}")
if not os.path.exists(gds):
    print(f"core picture: {gds} is missing; run make layout first")
    sys.exit(1)

# show every level with the kit's layer colours on white
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# keep the core's own aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(100, round(WIDTH * box.height() / box.width()) + 20)
view.save_image(png, WIDTH, height)
print(f"core picture: wrote {png}, {WIDTH} by {height} pixels, {os.path.getsize(png) // 1000} kB")
