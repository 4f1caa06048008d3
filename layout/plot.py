import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# Implants, markers and fill are left out so the devices and wiring read clearly.
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (65, 44): "tap",
    (66, 20): "poly",
    (67, 20): "li",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (89, 44): "capm",
    (66, 13): "res",
}


def main(gds, png, size=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    for entry in view.each_layer():
        info = view.cellview(0).layout().get_info(entry.layer_index()) if entry.layer_index() >= 0 else None
        entry.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(1, round(size * box.height() / box.width()))
    view.save_image(png, size, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
