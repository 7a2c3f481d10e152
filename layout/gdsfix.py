"""Add the marker layers that Magic leaves out of IHP poly resistors (run after Magic's gds write).

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0); the kit's own
resistor cells carry both. In each resistor cell the generator drew (named rhigh_* or rppd_*),
EXTBlock is pSD (14/0) grown by 20 nm, as in the kit's cells, and an rhigh's nSD equals its pSD.
Usage: $PYTHON_EXE layout/gdsfix.py IN.gds OUT.gds
"""
import sys
import klayout.db as db

def fix(src, dst):
    ly = db.Layout()
    ly.read(src)
    psd = ly.layer(14, 0)
    extblock = ly.layer(111, 0)
    nsd = ly.layer(7, 0)
    fixed = 0
    for cell in ly.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        body = db.Region(cell.shapes(psd))
        if body.is_empty():
            sys.exit(f"gdsfix: resistor cell {cell.name} has no pSD (14/0)")
        cell.shapes(extblock).insert(body.sized(int(round(0.02 / ly.dbu))))
        if kind == "rhigh":
            cell.shapes(nsd).insert(body)
        fixed += 1
    ly.write(dst)
    print(f"gdsfix: {fixed} resistor cells marked in {dst}")

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gdsfix.py IN.gds OUT.gds")
    fix(sys.argv[1], sys.argv[2])
