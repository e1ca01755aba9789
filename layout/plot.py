# Renders doc/ronhold_core_layout.png from build/gds/ronhold_core.gds; run by `make layout-png`.

import os
import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/ronhold_core.gds")
png = globals().get("png", "doc/ronhold_core_layout.png")
tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1400, 700)
