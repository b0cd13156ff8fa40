# Draws doc/libpa_core.png from the built core GDS, with the kit's layer colours
# $PYTHON_EXE layout/render.py build/layout/libpa_core.gds doc/libpa_core.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 620)
print(f"render: {target}, {os.path.getsize(target)} bytes")
