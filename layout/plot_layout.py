#!/usr/bin/env python3
"""Picture of a drawn cell's GDS for the docs (doc/CELL_layout.png)."""

import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple; drawn in this order
SHOWN = [
    ((64, 20), 0x8080ff, 1),   # nwell
    ((65, 20), 0x00c000, 0),   # diff
    ((65, 44), 0x009000, 0),   # tap
    ((66, 20), 0xff0000, 0),   # poly
    ((66, 13), 0xff8080, 0),   # polyres
    ((67, 20), 0xffb000, 2),   # li
    ((68, 20), 0x0060ff, 2),   # met1
    ((69, 20), 0xff00ff, 3),   # met2
    ((70, 20), 0x00c0c0, 3),   # met3
    ((70, 5), 0x000000, 0),    # met3 labels
]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")

    # generator note in the corner of the picture
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    note = lay.Annotation()
    note.p1 = db.DPoint(box.left, box.bottom - 4)
    note.p2 = db.DPoint(box.left + 140, box.bottom - 4)
    note.fmt = f"{cell.name}, drawn by layout/{cell.name}.py, plotted by layout/plot_layout.py"
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(note)
    view.zoom_box(db.DBox(box.left - 4, box.bottom - 8, box.right + 4, box.top + 4))
    height = round(1800 * (box.height() + 12) / (box.width() + 8))
    view.save_image(png, 1800, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
