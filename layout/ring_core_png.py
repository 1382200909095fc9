import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Image shaped like the layout, 850 pixels wide, to stay under 200 kB
box = view.active_cellview().cell.dbbox()
width = 850
view.save_image(png, width, int(width * box.height() / box.width()))
