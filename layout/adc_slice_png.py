# Run by make (klayout -zz -r layout/adc_slice_png.py) from the project root.
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GDS = "build/layout/adc_slice.gds"
PNG = "doc/adc_slice_layout.png"

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Keep the image proportional to the slice, 20 pixels a micron
box = view.active_cellview().cell.dbbox()
margin = 0.5
view.zoom_box(pya.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
scale = 20
view.save_image(PNG, int((box.width() + 2 * margin) * scale), int((box.height() + 2 * margin) * scale))
