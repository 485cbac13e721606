# ============================================================================
# tia_core_png.py         generates doc/tia_core_layout.png from the core GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

GDS = "build/layout/tia_core.gds"
PNG = "doc/tia_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Implant, marker and boundary layers hide the devices, so only wells,
# diffusion, poly and the metal stack are shown.
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
}

WIDTH = 700


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).cell.dbbox().enlarged(2.0)
    height = int(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
