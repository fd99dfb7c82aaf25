import os

import pya

LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

folder = os.environ.get("GDS_DIR", "build/gds")
for name in os.environ["CELLS"].split():
    view = pya.LayoutView()
    view.load_layout(os.path.join(folder, f"{name}.gds"))
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    path = os.path.join("doc", "layout", f"{name}.png")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    view.save_image(path, 640, 480)
    print(path)
