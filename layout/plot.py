"""Draws a GDS as a PNG with the kit's layer colours.

klayout -zz -r layout/plot.py -rd gds=build/gds/vco_core.gds -rd png=doc/plots/vco_core_layout.png
klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG -rd lyp=LYP   (another layer properties file)
"""

import os

import pya

PROPERTIES = globals().get("lyp") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                                  "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  (gds and png come from -rd)
view.load_layer_props(PROPERTIES)
view.max_hier()

# contacts and vias hide the devices at this scale
for layer in view.each_layer():
    if layer.source_layer in (6, 19, 29, 49, 66, 125, 129, 133) or layer.source_datatype == 25:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 1000)  # noqa: F821
