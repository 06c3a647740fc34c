import os
import sys

import klayout.lay as lay

source, image = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(image, 700, 1100)
