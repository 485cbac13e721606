# ============================================================================
# layout_png.py           generates doc/CELL_layout.png from a block GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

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
    if len(sys.argv) != 2:
        sys.exit("usage: layout_png.py CELL")
    cell = sys.argv[1]
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run make layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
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
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    size = os.path.getsize(png)
    print(f"wrote {png} ({size // 1024} kB)")
    if size > 300 * 1024:
        sys.exit(f"{png} is over 300 kB")


if __name__ == "__main__":
    main()
