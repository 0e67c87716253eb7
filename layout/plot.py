# OTA layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# Layers drawn, from the bottom up: the MIM plates and the supply pads above
# Metal4 would hide the devices, so they are left out.
SHOWN = {(31, 0), (1, 0), (14, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (36, 0), (50, 25)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"plot.py: no layout at {source}")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    index = view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # hide everything above Metal4 except the MIM outline
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = view.cellview(index).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = visible
        view.set_layer_properties(layers, node)
        layers.next()

    # write a small picture of the whole cell
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().bbox()
    width = 700
    height = int(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 0, 0, 0, db.DBox(), False)
    print(f"plot.py: wrote {target}, {width} x {height} pixels")


if __name__ == "__main__":
    main()
