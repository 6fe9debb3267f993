"""Pictures of the drawn column for the documents: doc/column.png and doc/bitcell.png."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path("build/gds/column.gds")
PROPERTIES = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0)}


def render(cell, box, path, width):
    height = round(width * box.height() / box.width())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(GDS), False)
    view.load_layer_props(str(PROPERTIES))

    # the kit's properties list every layer, so the unused ones are hidden to keep the legend of colours readable
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_box(box)
    view.save_image(str(path), width, height)


layout = db.Layout()
layout.read(str(GDS))
column = layout.cell("column").dbbox()
render("column", column.enlarged(0.3, 0.3), "doc/column.png", 320)
render("column", db.DBox(-0.25, 4 * 1.155 - 0.25, 4.17, 5 * 1.155 + 0.25), "doc/bitcell.png", 900)
