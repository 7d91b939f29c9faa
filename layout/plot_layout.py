# ==============================================================================
# plot_layout.py : picture of the drawn slice for the documents
# ==============================================================================

import argparse
import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------
# Each layer is painted over the ones above it in the list. Wells and the
# threshold implant get outlines only (dither 1) so they hide no device.

SHOWN = [
    # layer  datatype  colour    dither
    (64,     20,       0xb0b0b0, 1),    # nwell
    (125,    44,       0xe0b000, 1),    # lvtn
    (65,     20,       0x2e8b57, 0),    # diff
    (65,     44,       0x6b8e23, 0),    # tap
    (66,     20,       0xd03030, 0),    # poly
    (67,     20,       0x8a2be2, 0),    # li
    (68,     20,       0x1e64c8, 0),    # met1
    (69,     20,       0xd040d0, 0),    # met2
    (70,     20,       0x20a0a0, 0),    # met3
    (71,     20,       0xe08020, 0),    # met4
]

WIDTH  = 1000
MARGIN = 40


def layer_node(layer, datatype, colour, dither):
    node = lay.LayerPropertiesNode()
    node.source         = f"{layer}/{datatype}@1"
    node.fill_color     = colour
    node.frame_color    = colour
    node.dither_pattern = dither
    node.transparent    = False
    node.width          = 1
    return node


def plot(source, target, width=WIDTH):
    if not os.path.isfile(source):
        raise FileNotFoundError(f"no layout: {source}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)

    view.clear_layers()
    for entry in SHOWN:
        view.insert_layer(view.end_layers(), layer_node(*entry))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise ValueError(f"{source}: top cell is empty")
    height = int(width * box.height() / box.width()) + MARGIN
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    view.save_image(target, width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the slice GDS into a PNG.")
    parser.add_argument("gds", help="layout, for example build/layout/habix_slice.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in px")
    args = parser.parse_args(argv)
    try:
        width, height = plot(args.gds, args.png, args.width)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.png}: {width} x {height} px, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
