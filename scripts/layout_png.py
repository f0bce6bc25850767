# PNG of a drawn cell for the documents, from its GDS and the kit's layer colours
import os
import sys

import klayout.lay as lay

gds, png, size = sys.argv[1], sys.argv[2], int(sys.argv[3])
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# size is the longer side, so a long cell such as the clock generator keeps its shape
box = view.active_cellview().layout().top_cell().dbbox()
if box.width() >= box.height():
    width, height = size, max(100, round(size * box.height() / box.width()))
else:
    width, height = max(100, round(size * box.width() / box.height())), size
view.save_image(png, width, height)
