"""Adds EXTBlock (111/0) over every rppd of a GDS file, in place, as the PDK's rppd PCell draws it.

The PCell covers the resistor's SalBlock with EXTBlock and adds, at each end, the contact head's
GatPoly grown by Rppd_b (0.18 um) on its three outer sides. Magic writes rppd without the layer.
An rppd is a PolyRes body under pSD with no nSD (rhigh has nSD). Usage: extblock.py CELL.gds
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# pSD and EXTBlock past the contact head (Rppd_b)
HEAD_MARGIN_UM = 0.18


def extblock(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    bodies = region(POLYRES).merged()
    bodies = bodies.interacting(region(PSD)).not_interacting(region(NSD))
    salblock = region(SALBLOCK).merged().interacting(bodies)
    heads = region(GATPOLY).merged().interacting(bodies)

    # Growing the head inward as well lands inside the SalBlock, which is covered anyway.
    margin = round(HEAD_MARGIN_UM / layout.dbu)
    wanted = (salblock + heads.sized(margin)).merged()

    # A file with nothing to add is left as Magic wrote it.
    missing = wanted - region(EXTBLOCK)
    if not missing.is_empty():
        top.shapes(layout.layer(*EXTBLOCK)).insert(missing)
        layout.write(path)
    return bodies.count(), missing.count()


def main(arguments):
    if len(arguments) != 1:
        print("usage: extblock.py CELL.gds", file=sys.stderr)
        return 2
    try:
        resistors, added = extblock(arguments[0])
    except Exception as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    print(f"extblock: {arguments[0]}: {resistors} rppd, {added} EXTBlock polygons added")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
