# Add EXTBlock to the core's rppd bodies
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
gatpoly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))

# cover each PolyRes body and the poly heads that touch it, grown as the kit's cell does
# Magic's GDS leaves out EXTBlock (111/0), and without it no deck sees an rppd.
for cell in layout.each_cell():
    markers = db.Region(cell.shapes(polyres))
    if markers.is_empty():
        continue
    bodies = (db.Region(cell.shapes(gatpoly)).interacting(markers) + markers).merged()
    cell.shapes(extblock).insert(bodies.sized(grow).merged())
    print(f"add_extblock: {cell.name}: {bodies.count()} bodies")

layout.write(path)
