# Generates the layout picture doc/CELL_layout.png from build/layout/CELL.gds.
import os
import sys

import klayout.lay as lay

# Pixels along the cell's longer side
LONG_SIDE = 1600

cell = sys.argv[1]
layout_file = f"build/layout/{cell}.gds"
picture = f"doc/{cell}_layout.png"

view = lay.LayoutView()
view.load_layout(layout_file, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# The boundary layer would hatch over the whole cell
for layer in view.each_layer():
    if layer.source_layer == 235 and layer.source_datatype == 4:
        layer.visible = False
view.zoom_fit()

# The shorter side follows the cell's aspect ratio, with a margin for the frame
box = view.active_cellview().cell.dbbox()
if box.width() >= box.height():
    width = LONG_SIDE
    height = max(200, int(LONG_SIDE * box.height() / box.width()) + 40)
else:
    height = LONG_SIDE
    width = max(200, int(LONG_SIDE * box.width() / box.height()) + 40)
view.save_image(picture, width, height)
print(f"wrote {picture}, {os.path.getsize(picture)} bytes")
