import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

# EXTBLOCK OVER EACH RPPD
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty() or not cell.shapes(extblock).is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + body).merged().interacting(body)
    for polygon in poly.each():
        cell.shapes(extblock).insert(polygon.bbox().enlarged(grow, grow))

layout.write(path)
