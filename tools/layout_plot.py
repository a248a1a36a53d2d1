import sys

import klayout.lay as lay

# DRAWN LAYERS
# diffusion, poly, local interconnect, metals 1 to 4, MIM and its contact
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.add_missing_layers()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()
    view.save_image(png, 900, 800)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
