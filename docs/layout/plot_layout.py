# Layout pictures of the drawn blocks
# Run by klayout -zz -r with -rd source=FOLDER -rd target=FOLDER -rd cells="NAME ...";
# it reads source/NAME.gds and writes target/NAME.png with the kit's layer colours.
import os
import sys

import pya

WIDTH = 640
LEAST_HEIGHT = 240
MOST_WIDTH = 1600
CUTS = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def picture(gds, png):
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds} holds no shapes")
    # widen a long, flat block rather than shrink it below a readable height
    width = WIDTH
    if WIDTH * box.height() / box.width() < LEAST_HEIGHT:
        width = min(MOST_WIDTH, round(LEAST_HEIGHT * box.width() / box.height()))
    height = max(120, round(width * box.height() / box.width()))

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)

    # hide contact and via cuts: the MIM's via arrays alone would triple the file
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in CUTS:
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()

    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(png, width, height)
    print(f"plot_layout: {png} ({width} x {height}, {os.path.getsize(png)} bytes)")


def main():
    names = cells.split()
    if not names:
        raise RuntimeError("no cells named")
    for name in names:
        gds = os.path.join(source, f"{name}.gds")
        if not os.path.isfile(gds):
            raise RuntimeError(f"no layout {gds}: run make layout first")
        picture(gds, os.path.join(target, f"{name}.png"))


try:
    main()
except Exception as problem:
    print(f"plot_layout: {problem}", file=sys.stderr)
    sys.exit(1)
