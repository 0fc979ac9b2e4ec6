# EXTBlock over the rppd bodies
# Magic writes rppd without the EXTBlock layer (111/0) that the kit's rules expect, so this adds it
# over each rppd cell's poly, grown by the 0.18 um that Magic itself gives the rsil bodies.
# Run by make layout: klayout -zz -r layout/extblock.py -rd gds=GDS

import pya

path = globals()["gds"]
layout = pya.Layout()
layout.read(path)
poly = layout.layer(5, 0)
block = layout.layer(111, 0)
cells = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = cell.dbbox_per_layer(poly).enlarged(0.18, 0.18)
        cell.shapes(block).insert(body)
        cells += 1
if cells == 0:
    raise SystemExit(f"extblock: no rppd cell in {path}")
layout.write(path)
print(f"extblock: EXTBlock added to {cells} rppd cells in {path}")
