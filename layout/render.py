"""Render the drawn core (csa, shaper, comparator from build/gds) side by side into one PNG.

Generated picture: doc/core.png is made by this script (`make doc/core.png`), from the GDS that
`make layout` builds; the GDS itself is never committed.
Usage: $PYTHON_EXE layout/render.py OUT.png build/gds/csa.gds build/gds/shaper.gds build/gds/comparator.gds
"""
import os
import sys
import klayout.db as db
import klayout.lay as lay

def render(out, gds_files):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("core")
    x = 0
    gap = 20000  # 20 um between the blocks
    for path in gds_files:
        part = db.Layout()
        part.read(path)
        name = os.path.splitext(os.path.basename(path))[0]
        src = part.cell(name)
        if src is None:
            sys.exit(f"render: {path} has no cell {name}")
        cell = core.create_cell(name)
        cell.copy_tree(src)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + gap
    tmp = out + ".gds"
    core.write(tmp)
    view = lay.LayoutView()
    view.load_layout(tmp, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = 1200
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(out, width, height)
    os.remove(tmp)
    print(f"render: {out} ({box.width():.0f} x {box.height():.0f} um)")

if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: render.py OUT.png GDS...")
    render(sys.argv[1], sys.argv[2:])
