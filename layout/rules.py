# LU.b and wide-metal spacing of IHP SG13G2, measured on a GDS file with KLayout's geometry engine

import ctypes
import math
import os
import sys
import tempfile

import klayout.db as db

# GDS layer and datatype
LAYERS = {
    "activ": (1, 0), "nsd_block": (7, 21), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "metal3": (30, 0), "nwell": (31, 0), "pwell_block": (46, 21), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal2": (134, 0),
}

# rule, layer, width above which a line is wide, parallel run, space (um)
SPACING_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22), ("M1.f", "metal1", 10, 10, 0.6),
    ("M2.e", "metal2", 0.39, 1.0, 0.24), ("M2.f", "metal2", 10, 10, 0.6),
    ("M3.e", "metal3", 0.39, 1.0, 0.24), ("M3.f", "metal3", 10, 10, 0.6),
    ("M4.e", "metal4", 0.39, 1.0, 0.24), ("M4.f", "metal4", 10, 10, 0.6),
    ("M5.e", "metal5", 0.39, 1.0, 0.24), ("M5.f", "metal5", 10, 10, 0.6),
    ("TM2.bR", "topmetal2", 5, 50, 5),
]


class RuleError(Exception):
    pass


# Layout

# KLayout's reader prints its warnings on stdout, where the figures go, so what it prints is
# caught and taken as an error.
def read(path):
    layout = db.Layout()
    problem = None
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile() as capture:
        for stream in (1, 2):
            os.dup2(capture.fileno(), stream)
        try:
            layout.read(path)
        except RuntimeError as error:
            problem = str(error).strip()
        finally:
            ctypes.CDLL(None).fflush(None)
            for stream, copy in zip((1, 2), saved):
                os.dup2(copy, stream)
                os.close(copy)
        capture.seek(0)
        printed = " ".join(capture.read().decode(errors="replace").split())
    if problem or printed:
        raise RuleError(f"{path}: " + " ".join(filter(None, [printed, problem])))
    if layout.meta_info_value("dbum") is None:
        raise RuleError(f"{path}: no UNITS record")
    return layout


def load(path, name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = read(path)
    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            parent = layout.cell(next(cell.each_parent_cell())).name
            raise RuleError(f"cell {parent} references the missing cell {cell.name}")
    if name:
        top = layout.cell(name)
        if top is None:
            raise RuleError(f"no cell {name} in the file")
    else:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise RuleError(f"{len(tops)} top cells ({' '.join(tops[:5])}), name one as the second argument")
        top = layout.top_cell()
    return layout, top


# Coordinates are doubled, so that half a rule width stays a whole grid step.
def shapes(layout, top, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index), db.ICplxTrans(2.0))


def labels(layout, top):
    return {shape.text_string for index in layout.layer_indexes()
            for shape in top.shapes(index).each(db.Shapes.STexts)}


# The layout must be the one that the netlist came from: each port of the netlist's
# subcircuit of the top cell is labelled in that cell.
def match_netlist(path, top, names):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such netlist")
    with open(path) as netlist:
        text = netlist.read().replace("\n+", " ")
    ports = []
    for line in text.split("\n"):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == top:
            ports = fields[2:]
            break
    if not ports:
        raise RuleError(f"{path} defines no subcircuit {top} with ports")
    for port in ports:
        if port not in names:
            raise RuleError(f"port {port} of {top} in {path} has no label in the GDS top cell")


# LU.b

# A tie grown by a disc is the tie, the outer half of a rectangle along every edge and a wedge
# of the disc on every convex corner. KLayout runs hulls clockwise and holes the other way, so
# the outside always lies to the left of an edge.
def grown(ties, radius, sides):
    def shifted(point, angle):
        return db.Point(round(point.x + radius * math.cos(angle)), round(point.y + radius * math.sin(angle)))

    result = ties.dup()
    for polygon in ties.each():
        for contour in range(polygon.holes() + 1):
            points = list(polygon.each_point_hull() if contour == 0 else polygon.each_point_hole(contour - 1))
            for before, corner, after in zip(points[-1:] + points[:-1], points, points[1:] + points[:1]):
                normal = math.atan2(corner.x - before.x, before.y - corner.y)
                turn = (normal - math.atan2(after.x - corner.x, corner.y - after.y)) % (2 * math.pi)
                result.insert(db.Polygon([before, corner, shifted(corner, normal), shifted(before, normal)]))
                if 0 < turn < math.pi:
                    count = math.ceil(turn * sides / (2 * math.pi))
                    result.insert(db.Polygon([corner] + [shifted(corner, normal - turn * step / count)
                                                         for step in range(count + 1)]))
    return result


# The distance is found by bisection. The ties are grown by a polygon of n sides with its corners
# on a circle of radius r. N+ area left over lies farther than r * cos(pi / n) from every tie, and
# none left means that none lies beyond r. Early steps take fewer sides, because only the last ones
# need the accuracy. Rounding to the grid in the corners and in the boolean moves edges by less than
# 3 grid steps, which we add to the figure (the grid is half the database unit, 1.5 nm at 1 nm), so
# the figure ends less than 3 nm above the exact distance before it is rounded up.
def latchup(region):
    outside_pwell = region["nwell"] | region["pwell_block"]
    nplus = region["activ"] - (region["psd"] | region["nsd_block"])
    fets = nplus - outside_pwell
    ties = (region["activ"] & region["psd"]) - outside_pwell
    if fets.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("LU.b: N+ area in PWell but no substrate tie, so the distance is unbounded")

    box = fets.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height())
    worst = next(fets.each()).bbox().center()
    while high - low > 1:
        radius = (low + high) / 2
        slack = max(0.25, (high - low) / 8)
        sides = max(8, math.ceil(math.pi / math.acos(1 - slack / radius)))
        left = fets - grown(ties, radius, sides)
        if left.is_empty():
            high = radius
        else:
            low = max(low, radius * math.cos(math.pi / sides))
            worst = next(left.each()).bbox().center()
    return low - 3, high + 3, worst


# Wide-metal spacing

# Pairs are taken between an edge of the metal and an edge of its wide part, as the kit's
# two-layer sep does, and both edges may belong to one merged polygon, so a notch between wide
# arms counts. Pairs are not shielded by the coincident metal edge of a wide line, because the
# kit's deck loses every gap between two wide lines that way. Metal standing inside a gap cuts
# the run instead, and overlapping pairs across one gap are counted once.
def wide_spacing(metal, width, run, space, unit):
    half, run, space = round(width / 2 / unit), round(run / unit), round(space / unit)

    # wide part, shrunk by half the width and grown back
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, None, None, False)

    gaps = {}
    for pair in pairs.each():
        first, second = pair.first, pair.second
        vertical = first.dx() == 0
        across = sorted([first.p1.x, second.p1.x] if vertical else [first.p1.y, second.p1.y])
        spans = [sorted([edge.p1.y, edge.p2.y] if vertical else [edge.p1.x, edge.p2.x]) for edge in (first, second)]
        low, high = max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])
        if across[1] == across[0] or high - low <= run:
            continue

        # metal standing in the gap cuts the run
        gap = db.Box(across[0], low, across[1], high) if vertical else db.Box(low, across[0], high, across[1])
        blocked = sorted((box.bottom, box.top) if vertical else (box.left, box.right)
                         for box in (polygon.bbox() for polygon in (metal & db.Region(gap)).each()))
        clear, cursor = None, low
        for begin, end in blocked + [(high, high)]:
            if begin > cursor and (clear is None or begin - cursor > clear[1] - clear[0]):
                clear = (cursor, begin)
            cursor = max(cursor, end)
        if clear and clear[1] - clear[0] > run:
            gaps.setdefault((vertical, *across), set()).add(clear)

    violations = []
    for (vertical, near, far), runs in gaps.items():
        merged = []
        for low, high in sorted(runs):
            if merged and merged[-1][1] >= low:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            middle = ((near + far) / 2 * unit, (low + high) / 2 * unit)
            violations.append(((far - near) * unit, (high - low) * unit, middle if vertical else middle[::-1]))
    return violations


# Command line

def main(arguments):
    if len(arguments) not in (1, 2, 3):
        raise RuleError("usage: $PYTHON_EXE layout/rules.py FILE.gds ?CELL? ?NETLIST?")
    path, name, netlist = (arguments + ["", ""])[:3]
    layout, top = load(path, name)
    if netlist:
        match_netlist(netlist, top.name, labels(layout, top))
    unit = layout.dbu / 2
    region = {layer: shapes(layout, top, layer) for layer in LAYERS}

    result = latchup(region)
    if result is None:
        print(f"LU.b: no N+ area in PWell in {top.name}, figure 0", file=sys.stderr)
        lu_b = 0.0
    else:
        low, high, worst = result
        lu_b = high * unit
        print(f"LU.b: worst point near ({worst.x * unit:.3f}, {worst.y * unit:.3f}), between {low * unit:.4f}"
              f" and {lu_b:.4f} um from a tie", file=sys.stderr)

    count = 0
    for rule, layer, width, run, space in SPACING_RULES:
        metal = region[layer]
        slanted = metal.non_rectilinear()
        if not slanted.is_empty():
            corner = slanted.bbox()
            raise RuleError(f"{layer} is not Manhattan at ({corner.left * unit:.3f}, {corner.bottom * unit:.3f})")
        for gap, length, (x, y) in wide_spacing(metal, width, run, space, unit):
            print(f"{rule} {layer}: space {gap:.3f} um, run {length:.3f} um at ({x:.3f}, {y:.3f})", file=sys.stderr)
            count += 1

    # Rounded up, so that the printed figure stays a bound.
    print(f"lu_b_max_um = {math.ceil(round(lu_b * 1000, 6)) / 1000:.3f}")
    print(f"wide_space_violations = {count}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        sys.exit(f"rules: {error}")
