# Draws the afe layout from its GDS as a PNG and prints the cell's size:
# $PYTHON_EXE doc/plots/afe_layout.py GDS PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PIXELS = 900
MARGIN = 0.03

# Layer, datatype, name, colour, dither pattern; the first entry is drawn on top
LAYERS = [
    (71, 20, "met4", 0x80a000, 7),
    (89, 44, "capm", 0xff8000, 13),
    (70, 20, "met3", 0x00b0c0, 11),
    (69, 20, "met2", 0xd000d0, 4),
    (68, 20, "met1", 0x2040ff, 8),
    (67, 20, "li1", 0x9060ff, 3),
    (66, 20, "poly", 0xe00000, 5),
    (66, 13, "rpm_poly", 0xff6060, 1),
    (86, 20, "rpm", 0x806000, 1),
    (79, 20, "urpm", 0x604080, 1),
    (65, 20, "diff", 0x00b050, 9),
    (64, 20, "nwell", 0xa08040, 1),
]


def fail(message):
    sys.exit(f"afe_layout.py: {message}")


def main():
    if len(sys.argv) != 3:
        fail("usage: afe_layout.py GDS PNG")
    gds, png = sys.argv[1], sys.argv[2]

    # Layout checks
    if not os.path.isfile(gds):
        fail(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"top cell {top.name} in {gds} is empty")

    # Size
    print(f"afe_width_um = {box.width():.3f}")
    print(f"afe_height_um = {box.height():.3f}")
    print(f"afe_area_um2 = {box.width() * box.height():.2f}")

    # View
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, name, colour, dither in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # Image
    frame = box.enlarged(MARGIN * max(box.width(), box.height()))
    scale = LONG_SIDE_PIXELS / max(frame.width(), frame.height())
    width = max(1, round(frame.width() * scale))
    height = max(1, round(frame.height() * scale))
    view.save_image_with_options(png, width, height, 1, 1, 0, frame, False)
    if not os.path.isfile(png):
        fail(f"no image written to {png}")


if __name__ == "__main__":
    main()
