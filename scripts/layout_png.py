# klayout -zz -r scripts/layout_png.py -rd gds=build/gds/wancal_array.gds -rd png=doc/wancal_array.png
import os

import klayout.db as db
import klayout.lay as lay

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.load_layer_props(kit)
view.max_hier()

# the top-plate sheet and the ring band as outlines, so that the plates and tracks show
for layer in view.each_layer():
    if layer.source_layer in (126, 134):
        layer.dither_pattern = 1

box = view.cellview(index).cell.dbbox().enlarged(2, 2)
width = 1600
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
