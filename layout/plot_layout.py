#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  generates doc/ls_core_layout.png from the core GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Implant, oxide and marker layers hide the devices, so only these are shown
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}

WIDTH = 1100


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds IMAGE.png", file=sys.stderr)
        return 2
    gds, image = argv[1], argv[2]

    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    os.makedirs(os.path.dirname(image) or ".", exist_ok=True)
    view.save_image(image, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
