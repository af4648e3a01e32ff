import argparse
import bisect
import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# LATCH-UP
TIE_REACH = 20.0  # um, LU.b
DISK_SIDES = 512
COARSE_SIDES = 32

# WIDE-METAL SPACING
# Each row is a figure name, its layer, the width and the parallel run that a
# line must exceed, and the least space beside it (um).
SPACING_RULES = [
    ("m1_wide", (8, 0), 0.3, 1.0, 0.22),
    ("m1_wide10", (8, 0), 10.0, 10.0, 0.6),
    ("m2_wide", (10, 0), 0.39, 1.0, 0.24),
    ("m2_wide10", (10, 0), 10.0, 10.0, 0.6),
    ("m3_wide", (30, 0), 0.39, 1.0, 0.24),
    ("m3_wide10", (30, 0), 10.0, 10.0, 0.6),
    ("m4_wide", (50, 0), 0.39, 1.0, 0.24),
    ("m4_wide10", (50, 0), 10.0, 10.0, 0.6),
    ("m5_wide", (67, 0), 0.39, 1.0, 0.24),
    ("m5_wide10", (67, 0), 10.0, 10.0, 0.6),
    ("topmetal2_wide", (134, 0), 5.0, 50.0, 5.0),
]

# Spaces are searched out to this many times the bound. A wide line with
# nothing facing it that close reads "clear".
WINDOW_FACTOR = 5

FACING = {
    "north": ("south", 1),
    "south": ("north", -1),
    "east": ("west", 1),
    "west": ("east", -1),
}


class Undecided(Exception):
    pass


# INPUT
def load(path, top_name):
    if not os.path.isfile(path):
        raise Undecided(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Undecided(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise Undecided(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise Undecided(f"{path} has {len(tops)} top cells ({names}), so give --top")
        cell = tops[0]

    if all(db.Region(cell.begin_shapes_rec(index)).merged().is_empty()
           for index in layout.layer_indexes()):
        raise Undecided(f"top cell {cell.name} of {path} holds no shapes")
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_grid(value, dbu):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise Undecided(f"{value} um is off the {dbu} um grid")
    return int(round(count))


# LATCH-UP
# The tie region grown by a radius is the ties, a band along each edge and a
# disk at each convex corner. Growing it this way is much faster than a
# Minkowski sum of the whole region, which is very slow for guard rings.
def disk(radius, sides):
    points = []
    for step in range(sides):
        angle = 2.0 * math.pi * step / sides
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def tie_outline(shapes):
    edges = []
    corners = []
    for polygon in shapes.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            count = len(points)
            for index in range(count):
                before, here, after = points[index - 1], points[index], points[(index + 1) % count]
                edges.append((here, after))
                turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
                if turn < 0:
                    corners.append(here)
    return edges, corners


def grown(shapes, edges, corners, radius, sides):
    result = shapes.dup()
    rim = disk(radius, sides)
    for start, stop in edges:
        length = math.hypot(stop.x - start.x, stop.y - start.y)
        normal_x = round(radius * (start.y - stop.y) / length)
        normal_y = round(radius * (stop.x - start.x) / length)
        result.insert(db.Polygon([
            db.Point(start.x + normal_x, start.y + normal_y), db.Point(stop.x + normal_x, stop.y + normal_y),
            db.Point(stop.x - normal_x, stop.y - normal_y), db.Point(start.x - normal_x, start.y - normal_y)]))
    for corner in corners:
        result.insert(rim.moved(corner.x, corner.y))
    return result


# An inscribed polygon of n sides reads high by at most 1 / cos(pi / n) - 1.
# A coarse search with few sides brackets the figure, so that the fine one
# (0.4 nm at 20 um) needs only a few steps. Every step that leaves some N+
# uncovered keeps only that part, since the rest lies closer to a tie than
# the figure does.
def farthest_from_ties(nplus, ties):
    edges, corners = tie_outline(ties)

    def uncovered(area, radius, sides):
        return area - grown(ties, edges, corners, radius, sides)

    def search(area, low, high, sides):
        while high - low > 1:
            middle = (low + high) // 2
            rest = uncovered(area, middle, sides)
            if rest.is_empty():
                high = middle
            else:
                low = middle
                area = rest
        return high

    extent = nplus.bbox() + ties.bbox()
    high = int(math.ceil(1.01 * math.hypot(extent.width(), extent.height()))) + 2
    if not uncovered(nplus, high, COARSE_SIDES).is_empty():
        raise Undecided("N+ is not covered at the layout diagonal")
    coarse = search(nplus, 0, high, COARSE_SIDES)
    low = max(0, int(coarse * math.cos(math.pi / COARSE_SIDES)) - 2)
    if uncovered(nplus, low, DISK_SIDES).is_empty():
        raise Undecided("coarse latch-up search did not bracket the figure")
    return search(nplus, low, coarse, DISK_SIDES)


def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK) - well).merged()
    ties = ((activ & psd) - well).merged()

    if nplus.is_empty():
        worst = None
    elif ties.is_empty():
        worst = math.inf
    else:
        worst = farthest_from_ties(nplus, ties)
    return nplus.count(), ties.count(), worst


# WIDE-METAL SPACING
# Edges are directed with the shape on their right, so the side that an edge
# faces follows from its direction.
def edge_table(shapes, name):
    table = {side: {} for side in FACING}
    for polygon in shapes.each():
        for edge in polygon.each_edge():
            dx = edge.p2.x - edge.p1.x
            dy = edge.p2.y - edge.p1.y
            if dy == 0 and dx > 0:
                entry = ("north", edge.p1.y, edge.p1.x, edge.p2.x)
            elif dy == 0 and dx < 0:
                entry = ("south", edge.p1.y, edge.p2.x, edge.p1.x)
            elif dx == 0 and dy > 0:
                entry = ("west", edge.p1.x, edge.p1.y, edge.p2.y)
            elif dx == 0 and dy < 0:
                entry = ("east", edge.p1.x, edge.p2.y, edge.p1.y)
            else:
                raise Undecided(f"{name}: edge {edge} is not Manhattan")
            side, position, start, stop = entry
            table[side].setdefault(position, []).append((start, stop))

    # join collinear pieces, so that a run is never split
    for rows in table.values():
        for position, spans in rows.items():
            joined = []
            for start, stop in sorted(spans):
                if joined and start <= joined[-1][1]:
                    joined[-1] = (joined[-1][0], max(stop, joined[-1][1]))
                else:
                    joined.append((start, stop))
            rows[position] = joined
    return table


def overlap(first, second):
    return min(first[1], second[1]) - max(first[0], second[0])


# The run is taken along the opened shape, so a narrow branch that leaves a
# wide line does not split the run beside it.
def least_space(metal, metal_outline, width, run, window, name):
    wide = metal.sized(-width // 2).sized(width // 2)
    if wide.is_empty():
        return None

    wide_outline = edge_table(wide, name)
    least = None
    for side, (other_side, direction) in FACING.items():
        facing = metal_outline[other_side]
        positions = sorted(facing)
        for position, edges in wide_outline[side].items():
            if direction > 0:
                first = bisect.bisect_right(positions, position)
                last = bisect.bisect_right(positions, position + window)
            else:
                first = bisect.bisect_left(positions, position - window)
                last = bisect.bisect_left(positions, position)
            for other in positions[first:last]:
                gap = abs(other - position)
                if least is not None and gap >= least:
                    continue
                if any(overlap(edge, span) > run for edge in edges for span in facing[other]):
                    least = gap
    return "clear" if least is None else least


def spacing(layout, cell):
    dbu = layout.dbu
    results = []
    metals = {}
    for name, spec, width, run, bound in SPACING_RULES:
        if spec not in metals:
            metal = region(layout, cell, spec)
            metals[spec] = (metal, edge_table(metal, name))
        width_grid = to_grid(width, dbu)
        if width_grid % 2:
            raise Undecided(f"{name}: half of {width} um is off the grid")
        value = least_space(*metals[spec], width_grid, to_grid(run, dbu),
                            to_grid(WINDOW_FACTOR * bound, dbu), name)
        results.append((name, value, to_grid(bound, dbu), bound))
    return results


# REPORT
def main():
    parser = argparse.ArgumentParser(
        description="Measure latch-up tie distance (LU.b) and wide-metal spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    arguments = parser.parse_args()

    layout, cell = load(arguments.gds, arguments.top)
    dbu = layout.dbu
    nplus_count, tie_count, worst = latchup(layout, cell)
    spaces = spacing(layout, cell)

    failures = []
    lines = [f"lu_nplus_areas = {nplus_count}", f"lu_ties = {tie_count}"]
    if worst is None:
        lines.append("lu_worst_um = none")
    elif worst == math.inf:
        lines.append("lu_worst_um = inf")
        failures.append("lu_worst_um (no substrate tie)")
    else:
        lines.append(f"lu_worst_um = {worst * dbu:.3f}")
        if worst > to_grid(TIE_REACH, dbu):
            failures.append(f"lu_worst_um above {TIE_REACH:g}")

    for name, value, bound_grid, bound in spaces:
        if isinstance(value, int):
            lines.append(f"{name}_space_um = {value * dbu:.3f}")
            if value < bound_grid:
                failures.append(f"{name}_space_um below {bound:g}")
        else:
            lines.append(f"{name}_space_um = {value or 'none'}")

    print("\n".join(lines))
    if failures:
        print("LAYOUT RULES FAIL: " + ", ".join(failures))
        return 1
    print("LAYOUT RULES PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Undecided as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"layout_rules: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)
