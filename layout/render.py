# Layout picture
# Generates doc/sa_core_layout.png from the drawn core's GDS; the PNG is committed, the GDS is not.
# Run by make plots-layout: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG

import os

import pya

gds = globals().get("gds", "build/layout/sa_core.gds")
png = globals().get("png", "doc/sa_core_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's colours
print(f"render: reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small picture, about 1,000 pixels on its long side
box = view.active_cellview().cell.dbbox()
scale = 1000.0 / max(box.width(), box.height())
width = max(200, int(box.width() * scale))
height = max(200, int(box.height() * scale))
view.save_image(png, width, height)
print(f"render: wrote {png} ({width} x {height} pixels)")
