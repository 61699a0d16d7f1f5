# Layout picture of the drawn ring

import os

import pya

SOURCE = os.environ.get("RING_GDS", "build/gds/pll_ring.gds")
TARGET = os.environ.get("RING_PNG", "doc/plots/pll_ring_layout.png")
LAYERS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# show the layers that carry the design, with the kit's colours
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0), (44, 0)}

print(f"layout picture: reading {SOURCE}")
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
view.save_image(TARGET, 900, 900)
print(f"layout picture: wrote {TARGET}")
