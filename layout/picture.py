"""PNG of a GDS with the kit's layer colours: picture.py LAYOUT.gds PICTURE.png"""

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)

    # MIM plates as light hatching without their cuts, so the devices under them show
    layer = view.begin_layers()
    while not layer.at_end():
        shown = layer.current()
        source = (shown.source_layer, shown.source_datatype)
        if source in ((129, 0), (125, 0)):
            shown.visible = False
        elif source in ((36, 0), (126, 0)):
            shown.dither_pattern = 1
        view.set_layer_properties(layer, shown)
        layer.next()
    view.max_hier()
    view.zoom_fit()

    # height follows the cell's aspect, so the picture has no empty bands
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
