# ==============================================================================
# plot_layout.py : generates doc/habix_slice_layout.png from the slice GDS
# ==============================================================================
"""Usage: $PYTHON_EXE layout/plot_layout.py build/layout/habix_slice.gds doc/habix_slice_layout.png"""

import os
import sys

import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers shown, with fill and frame colours
# ------------------------------------------------------------------------------
SHOWN = [
    # layer     datatype  colour     stipple
    (64, 20, 0xb0b0b0, 1),    # nwell
    (125, 44, 0xe0b000, 1),   # lvtn
    (65, 20, 0x2e8b57, 0),    # diff
    (65, 44, 0x6b8e23, 0),    # tap
    (66, 20, 0xd03030, 0),    # poly
    (67, 20, 0x8a2be2, 0),    # li
    (68, 20, 0x1e64c8, 0),    # met1
    (69, 20, 0xd040d0, 0),    # met2
    (70, 20, 0x20a0a0, 0),    # met3
    (71, 20, 0xe08020, 0),    # met4
]

WIDTH = 1400


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, False)
    view.clear_layers()
    for layer, datatype, colour, stipple in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = False
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 40
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    view.save_image(target, WIDTH, height)
    print(f"{target}: {WIDTH} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
