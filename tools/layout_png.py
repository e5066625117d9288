"""Render a GDS to a small PNG with KLayout's own viewer (no GUI): python layout_png.py GDS PNG.
Main layers only (wells, diffusion, poly, metals, MIM), in the kit's colours."""
import os
import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
SHOW = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
        (89, 44), (125, 44), (86, 20)}
view = lay.LayoutView()
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in SHOW
    it.next()
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bb = view.active_cellview().cell.dbbox()
view.save_image(png, 480, int(480 * bb.height() / bb.width()))
print("wrote", png, os.path.getsize(png), "bytes")
