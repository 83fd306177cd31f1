# Writes doc/seine_core_layout.png from build/gds/seine_core.gds (a generated file, committed for the docs).

import os

import klayout.lay as lay

GDS = "build/gds/seine_core.gds"
PNG = os.environ.get("PNG", "doc/seine_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SIZE = int(os.environ.get("SIZE", "900"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, SIZE, SIZE)
print("wrote %s (%d bytes)" % (PNG, os.path.getsize(PNG)))
