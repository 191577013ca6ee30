# ============================================================================
# core_png.py : renders the drawn core to doc/core_layout.png
# ============================================================================
# Reads build/layout/preamp.gds and shunt.gds (written by layout/core.tcl)
# and draws them side by side with the kit's layer colours.
# Usage: $PYTHON_EXE layout/core_png.py [out.png] [cell ...]
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# drawn layers shown: wells, diffusion, poly, li, met1-3, vias, labels
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
         (69, 20), (70, 20), (68, 44), (69, 44), (68, 5), (69, 5), (70, 5)}


def main(argv):
    out = argv[1] if len(argv) > 1 else "doc/core_layout.png"
    cells = argv[2:] or ["preamp", "shunt"]
    top = db.Layout()
    top.dbu = 0.001
    root = top.create_cell("core")
    x = 0.0
    for name in cells:
        path = f"build/layout/{name}.gds"
        if not os.path.exists(path):
            sys.exit(f"missing {path}: run make layout first")
        one = db.Layout()
        one.read(path)
        cell = one.cell(name)
        if cell is None:
            sys.exit(f"{path} has no cell {name}")
        box = cell.dbbox()
        target = top.create_cell(name)
        target.copy_tree(cell)
        root.insert(db.DCellInstArray(target.cell_index(),
                                      db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 5.0
    view = lay.LayoutView()
    view.load_layout_layout = None
    cv = view.create_layout(True)
    view.cellview(cv).layout().assign(top)
    view.cellview(cv).cell_name = "core"
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        src = (node.source_layer, node.source_datatype)
        node.visible = src in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1600, 900)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
