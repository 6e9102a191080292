# Layout picture
import os
import sys

import klayout.lay as lay

# TEXT, HeatTrans and HeatRes carry the PCells' own annotations, and the
# fill block (NoMetFiller) covers the whole core
HIDDEN = (63, 51, 52, 160)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit("no layout at %s" % gds)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Load with the kit's colours
    print("reading", gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Draw solid fills to keep the PNG small, and hide the kit's device texts
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current().dup()
        node.dither_pattern = 0
        if node.source_layer in HIDDEN:
            node.visible = False
        view.set_layer_properties(layer, node)
        layer.next()

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, 900, 1200)
    print("wrote", png, os.path.getsize(png), "bytes")


if __name__ == "__main__":
    main(sys.argv)
