# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    # Read the arguments
    if len(arguments) != 2:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = arguments
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds}: file not found")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: {properties}: layer properties not found")

    # Load the layout with the kit's colours
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Hide the implant and marker layers, which cover the devices
    hidden = {"nsdm", "psdm", "npc", "hvtp", "lvtn", "areaid", "prbndry", "pr", "lvtn", "hvi", "cfom", "rpm", "urpm"}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        name = node.name.lower() if node.name else ""
        if any(name.startswith(word) for word in hidden):
            node.visible = False
        iterator.next()

    # Write the picture
    cell = view.active_cellview().cell
    box = cell.dbbox()
    width = 900
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
