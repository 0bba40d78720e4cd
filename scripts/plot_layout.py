"""Generate the layout picture of the drawn core"""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ldo_core_layout.png"
width = 900

# load the layout with the kit's layer colours
print(f"plot_layout: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# size the picture to the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = int(round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"plot_layout: wrote {png}, {width} x {height} px, {os.path.getsize(png) // 1024} kB")
