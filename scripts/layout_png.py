# Layout pictures

import os

import pya

# Pick the picture with `klayout -zz -rd picture=NAME -r scripts/layout_png.py`, the ring by default.
PICTURES = {
    "ring": {
        "source": os.environ.get("RING_GDS", "build/gds/pll_ring.gds"),
        "target": os.environ.get("RING_PNG", "doc/plots/pll_ring_layout.png"),
        "layers": {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0), (44, 0)},
    },
    "controller": {
        "source": os.environ.get("CONTROLLER_GDS", "build/flow/results/ihp-sg13g2/pll_ctrl/base/6_final.gds"),
        "target": os.environ.get("CONTROLLER_PNG", "doc/plots/pll_ctrl_layout.png"),
        "layers": {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)},
    },
}
LAYERS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

name = globals().get("picture", "ring")
if name not in PICTURES:
    raise SystemExit(f"layout picture: no picture named {name}")
source = PICTURES[name]["source"]
target = PICTURES[name]["target"]
shown = PICTURES[name]["layers"]

# show the layers that carry the design, with the kit's colours
print(f"layout picture: reading {source}")
if not os.path.isfile(source):
    raise SystemExit(f"layout picture: missing {source}")
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(LAYERS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, 900, 900)
print(f"layout picture: wrote {target}")
