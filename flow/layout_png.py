import os
import sys

import klayout.lay as lay

# PICTURE
SIZE = 800
# Routing layers M2 to M7 with their vias, in colours of our own, since the platform's
# properties draw every metal near white. The cells' own layers would hide the routing.
SHOWN = {
    (20, 0): 0x3060ff, (30, 0): 0x20c040, (40, 0): 0xff4040,
    (50, 0): 0xffa020, (60, 0): 0xd040ff, (70, 0): 0x20e0e0,
    (25, 0): 0xffffff, (35, 0): 0xffffff, (45, 0): 0xffffff,
    (55, 0): 0xffffff, (65, 0): 0xffffff,
}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: layout_png.py GDS PNG [LYP]")
    gds, png = argv[1], argv[2]
    if len(argv) == 4:
        lyp = argv[3]
    else:
        lyp = os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "KLayout", "asap7.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            sys.exit(f"no file {path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if key in SHOWN:
            node.fill_color = SHOWN[key]
            node.frame_color = SHOWN[key]
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"no picture written to {png}")


if __name__ == "__main__":
    main(sys.argv)
