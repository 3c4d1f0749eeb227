"""Adds the resistor marks that Magic leaves out of its GDS, in place.

Every rppd and rhigh cell gets EXTBlock (111/0) over its GatPoly and PolyRes grown by
0.18 um, and every rhigh cell the same shape as nSD (7/0). Without them the kit's DRC
deck passes but its extraction finds no resistor.
"""
import sys

import klayout.db as db

GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gatpoly, polyres = layout.layer(5, 0), layout.layer(128, 0)
extblock, nsd = layout.layer(111, 0), layout.layer(7, 0)
grow = round(GROW_UM / layout.dbu)
marked = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = (db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))).merged().sized(grow)
    for layer in (extblock, nsd) if kind == "rhigh" else (extblock,):
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(body)
    marked += 1
if not marked:
    sys.exit(f"{path}: no rppd or rhigh cell")
layout.write(path)
