# Generates doc/drifold_core.png, a picture of the drawn core, from build/drifold_core.gds.
# Run with the Python that has the klayout module: $PYTHON_EXE scripts/layout_png.py
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "drifold_core.gds")
PNG = os.path.join(ROOT, "doc", "drifold_core.png")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Wells, implants and fill markers hide the devices at this size, so only these layers are shown.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    for path in (GDS, LAYERS):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: cannot read {path}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(PNG, 1200, 900)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
