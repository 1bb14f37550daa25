import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH_PIXELS = 1000


def save(view, box, path):
    """One PNG of the box, as wide as WIDTH_PIXELS and as tall as the box's shape asks."""
    view.zoom_box(box)
    height = max(1, round(WIDTH_PIXELS * box.height() / box.width()))
    view.save_image(str(path), WIDTH_PIXELS, height)


def viewer(layout):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    return view


def main():
    layout = db.Layout()
    layout.read(str(GDS / "array.gds"))
    array = layout.top_cell()

    # the column lies along y, so the whole-array view turns it on its side
    turned = layout.create_cell("array_turned")
    turned.insert(db.DCellInstArray(array.cell_index(), db.DTrans(db.DTrans.R270)))

    view = viewer(layout)
    view.select_cell(turned.cell_index(), 0)
    save(view, turned.dbbox(), ROOT / "doc" / "array.png")

    # row 0 alone, found by its port labels
    view.select_cell(array.cell_index(), 0)
    label_y = {}
    for layer in layout.layer_indexes():
        for shape in array.shapes(layer).each(db.Shapes.STexts):
            label_y[shape.text_string.lower()] = shape.dtext.y
    pitch = abs(label_y["in1"] - label_y["in0"])
    whole = array.dbbox()
    row = db.DBox(whole.left, label_y["in0"] - 0.6 * pitch, whole.right, label_y["in0"] + 0.6 * pitch)
    save(view, row, ROOT / "doc" / "bitcell.png")

    # the whole dac, LINE and REF on top and the plate inverters below
    dac_layout = db.Layout()
    dac_layout.read(str(GDS / "dac.gds"))
    dac = dac_layout.top_cell()
    view = viewer(dac_layout)
    view.select_cell(dac.cell_index(), 0)
    save(view, dac.dbbox(), ROOT / "doc" / "dac.png")


if __name__ == "__main__":
    main()
