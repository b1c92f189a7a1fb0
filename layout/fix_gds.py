"""Add the poly resistor layers that Magic leaves out of an IHP SG13G2 GDS.

Magic writes rhigh without nSD (7/0) and without EXTBlock (111/0), and rppd
without EXTBlock. We redraw both the way Magic's own output rules meant them,
as the resistor's poly (heads and PolyRes body) grown by 0.18 um, in every cell Magic generated for a
resistor. Usage: $PYTHON_EXE layout/fix_gds.py build/layout/CELL.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW = 180  # nm, as in Magic's cifout rules
MERGE = 155  # nm, closes gaps between neighbouring resistors


def resistor_layers(cell_name):
    if cell_name.startswith("rhigh"):
        return [NSD, EXTBLOCK]
    if cell_name.startswith("rppd"):
        return [EXTBLOCK]
    return []


def fix(path):
    layout = db.Layout()
    layout.read(path)
    scale = round(1 / layout.dbu / 1000)  # database units per nm
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    changed = 0
    for cell in layout.each_cell():
        wanted = resistor_layers(cell.name)
        if not wanted:
            continue
        body = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))).merged()
        if body.is_empty():
            continue
        cover = body.sized(GROW * scale).sized(MERGE * scale).sized(-MERGE * scale)
        for number, datatype in wanted:
            target = layout.layer(number, datatype)
            missing = cover - db.Region(cell.shapes(target))
            if not missing.is_empty():
                cell.shapes(target).insert(cover)
                changed += 1
    layout.write(path)
    print(f"{path}: resistor layers added in {changed} places")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: fix_gds.py GDS [GDS ...]")
    for gds in sys.argv[1:]:
        fix(gds)
