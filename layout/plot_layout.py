# Generates doc/picramp_comparator_layout.png from build/layout/picramp_comparator.gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/picramp_comparator.gds"
PNG = "doc/picramp_comparator_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1000

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# Wells, diffusion, poly and the routing layers; implants, markers and vias stay hidden
shown = ("nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "capm", "met4")
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.name.split(".")[0] in shown and ".drawing" in props.name
    view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
print(f"wrote {PNG} ({os.path.getsize(PNG)} bytes)")
