import argparse
import math
import os
import sys

import klayout.db as db

# KIT LAYERS (layers_def.drc)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0  # LU.b, um
CIRCLE_SIDES = 512

# rule, layer name, layer, width above, run above, space (um)
SPACING = [("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22), ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6)]
for number, layer in zip(range(2, 6), [(10, 0), (30, 0), (50, 0), (67, 0)]):
    SPACING.append((f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24))
    SPACING.append((f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6))
SPACING.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


def fail(message):
    print(f"check_rules: {message}", file=sys.stderr)
    sys.exit(2)


# LAYOUT

def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: unreadable layout ({str(error).strip()})")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            fail(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            fail(f"{path}: no top cell")
        if len(tops) > 1:
            fail(f"{path}: several top cells ({', '.join(top.name for top in tops)}), choose one with --top")
        cell = tops[0]
    if cell.bbox().empty():
        fail(f"{path}: cell {cell.name} contains no shapes")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LATCH-UP

def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    no_pwell = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)

    # Gate areas and thick oxide stay in N+, and a tie needs no contact, as in
    # the kit's nact_fet and ptap.
    nplus = activ - psd - shapes(layout, cell, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell

    # The zone is the ties grown by a polygon inscribed in the 20 um circle, with
    # its vertices rounded toward the centre. It falls short of the true circle by
    # less than two database units, so N+ that close to the limit is flagged.
    reach = round(TIE_REACH / layout.dbu)
    angles = [2 * math.pi * step / CIRCLE_SIDES for step in range(CIRCLE_SIDES)]
    circle = db.Polygon([db.Point(int(reach * math.cos(angle)), int(reach * math.sin(angle))) for angle in angles])
    far = nplus - ties.minkowski_sum(circle)

    for polygon in far.each():
        box = polygon.bbox()
        if ties.is_empty():
            yield "LU.b", "N+Activ", box.center(), "tie_distance=none"
            continue

        # nearest ties only, unless none is in reach of the whole part
        margin = reach + box.width() + box.height()
        nearby = ties.interacting(db.Region(box.enlarged(db.Vector(margin, margin))))
        edges = list((ties if nearby.is_empty() else nearby).edges())
        points = list(polygon.each_point_hull())
        distances = [min(edge.euclidian_distance(point) for edge in edges) for point in points]
        distance = max(distances)
        point = points[distances.index(distance)]
        yield "LU.b", "N+Activ", point, f"tie_distance={distance * layout.dbu:.3f}"


# WIDE-LINE SPACING

def spacing(layout, cell):
    inductor = shapes(layout, cell, IND)
    for rule, name, layer, width, run, space in SPACING:
        metal = shapes(layout, cell, layer)
        source = metal - inductor if rule == "TM2.bR" else metal  # inductors never count as wide, as in the kit
        half = round(width / 2 / layout.dbu)
        wide = source.sized(-half).sized(half)

        # Limits are rounded to whole database units, which gives half a unit of
        # tolerance, so a space or run exactly at the limit passes. Shielding is
        # off because the kit's shielded check hides a wide line behind its own
        # copy in the wide layer. A notch inside one merged shape counts as a space,
        # as the kit counts one between the wide and narrow parts of a shape.
        pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian,
                                       None, round(run / layout.dbu) + 1, None, False)

        # one report per place, as both lines of a wide pair find it
        places = {}
        for pair in pairs.each():
            places.setdefault(str(pair.bbox()), pair)
        for pair in places.values():
            yield rule, name, pair.bbox().center(), f"space={pair.distance() * layout.dbu:.3f}"


# REPORT

def main():
    parser = argparse.ArgumentParser(description="Check LU.b and wide-line spacing of IHP SG13G2 on a layout.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    layout, cell = load(arguments.gds, arguments.top)
    count = 0
    for rule, name, point, value in [*latchup(layout, cell), *spacing(layout, cell)]:
        print(f"{rule} {name} x={point.x * layout.dbu:.3f} y={point.y * layout.dbu:.3f} {value}")
        count += 1
    print(f"{count} violations in {cell.name}")
    sys.exit(1 if count else 0)


if __name__ == "__main__":
    main()
