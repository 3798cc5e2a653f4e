# rppd cells from the kit's KLayout PCell, for Magic to read (gds readonly)
# usage: rppd.py OUT.gds NAME:W:L:BENDS ...   (W and L in um, L per stripe)
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

layout = db.Layout()
layout.dbu = 0.001
for spec in sys.argv[2:]:
    name, width, length, bends = spec.split(":")
    params = {"w": width + "u", "l": length + "u", "b": bends, "ps": "0.18u"}
    variant = layout.create_cell("rppd", "SG13_dev", params)
    if variant is None:
        sys.exit(f"rppd.py: the kit's PCell refused {spec}")
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    cell.flatten(True)

# keep only the named cells, flat
for cell in list(layout.each_cell()):
    if cell.name not in [spec.split(":")[0] for spec in sys.argv[2:]]:
        layout.delete_cell(cell.cell_index())
layout.write(sys.argv[1])

# NAME {bbox} {terminal} {terminal}, um, the terminals from the Metal1 pins
pin_layer = layout.layer(8, 2)
with open(sys.argv[1] + ".pins", "w") as table:
    for cell in layout.each_cell():
        boxes = [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(pin_layer).each()]
        if len(boxes) != 2:
            sys.exit(f"rppd.py: {cell.name} has {len(boxes)} Metal1 pins, not 2")
        bbox = cell.bbox().to_dtype(layout.dbu)
        rects = [bbox] + sorted(boxes, key=lambda box: (box.bottom, box.left))
        table.write(cell.name + " " + " ".join(
            "{%g %g %g %g}" % (box.left, box.bottom, box.right, box.top) for box in rects) + "\n")
