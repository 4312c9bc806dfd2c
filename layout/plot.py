import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/column_buffer.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/column_buffer.png"
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("apply-text-trans", "false")
view.set_config("default-text-size", "0.8")
view.load_layout(gds)
view.load_layer_props(f"{pdk}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 1400)
