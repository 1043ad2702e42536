#!/usr/bin/env python3
"""Draws doc/column_layout.png from build/column.gds (make layout first).

Run with the Python that carries the klayout module: $PYTHON_EXE doc/column_layout.py
Panels from left to right: the whole column, its periphery at 2.5 times the scale,
and one mirrored pair of bitcells at 12 times the scale.
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "column.gds"
PNG = ROOT / "doc" / "column_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers shown (GDS layer, datatype); implants, wells' markers and pins are left out
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)]

# panel clips in the column's own um, with the scale each is drawn at
PERIPHERY = db.DBox(-0.1, -49.4, 2.5, 0.3)
PAIR = db.DBox(-0.1, -0.25, 2.5, 9.71)
GAP = 3.0


def clip(layout, cell, box):
    return layout.cell(layout.clip(cell.cell_index(), box))


def main():
    if not GDS.is_file():
        sys.exit(f"{GDS} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    column = layout.top_cell()
    figure = layout.create_cell("figure")

    panels = [(column, 1.0), (clip(layout, column, PERIPHERY), 2.5), (clip(layout, column, PAIR), 12.0)]
    left = 0.0
    for cell, scale in panels:
        box = cell.dbbox()
        move = db.DCplxTrans(scale, 0, False, left - box.left * scale, -box.bottom * scale)
        figure.insert(db.DCellInstArray(cell.cell_index(), move))
        left += box.width() * scale + GAP

    view = lay.LayoutView()
    view.load_layout(str(GDS), False)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell = view.active_cellview().layout().cell("figure")
    view.load_layer_props(str(LAYER_PROPERTIES))
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 640, 1600)


if __name__ == "__main__":
    main()
