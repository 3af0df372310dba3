"""Draws the modulator core's layout from its built GDS into a PNG for the datasheet."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# block names by cell
BLOCKS = {"ota": "OTA", "integrator": "integrator", "comparator": "comparator", "fbsw": "DAC (fbsw)"}


def annotate(view, text, p1, p2, outline):
    note = lay.Annotation()
    note.p1 = p1
    note.p2 = p2
    note.fmt = text
    note.fmt_x = ""
    note.fmt_y = ""
    note.outline = outline
    note.style = lay.Annotation.StyleLine
    view.insert_annotation(note)


def main(argv):
    if len(argv) != 3:
        print("usage: core_layout.py LAYOUT.gds OUT.png")
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.exists(gds):
        print(f"core_layout: no layout at {gds}; run make gds first")
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.set_config("text-visible", "false")

    # block outlines with their names, and the top cell's ports
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index).name
        label = BLOCKS.get(child)
        if label is None:
            continue
        box = instance.dbbox()
        annotate(view, label, db.DPoint(box.left, box.top), db.DPoint(box.right, box.bottom),
                 lay.Annotation.OutlineBox)
    seen = set()
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if not shape.is_text() or shape.text_string in seen:
                continue
            seen.add(shape.text_string)
            where = shape.dtext.position()
            annotate(view, shape.text_string, where, where + db.DVector(0.01, 0.01),
                     lay.Annotation.OutlineDiag)

    view.zoom_fit()
    box = top.dbbox()
    width = 1000
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
