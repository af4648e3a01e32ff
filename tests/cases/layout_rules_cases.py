import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


# SHAPES
# Coordinates are in um. A case is a list of (layer, shape) pairs, where a
# shape is a box (x0, y0, x1, y1) or a db.DPolygon.
def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1))]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def ring(outer, inner):
    shape = db.Region(db.Box(*[round(value * 1000) for value in outer]))
    shape -= db.Region(db.Box(*[round(value * 1000) for value in inner]))
    polygon = next(iter(shape.each())).to_dtype(0.001)
    return [(ACTIV, polygon), (PSD, polygon)]


def metal(layer, *boxes):
    return [(layer, box) for box in boxes]


def line_pair(layer, width, gap, length=5.0, neighbour=0.2, offset=0.0):
    return metal(layer, (0, 0, length, width),
                 (offset, width + gap, length, width + gap + neighbour))


# LATCH-UP CASES
# Distances are set so that the worst point of every N+ area is known.
LATCHUP = {
    "lu_keep": tie(0, 0, 2, 2) + nplus(12, 0, 21, 2),               # 19 um
    "lu_break": tie(0, 0, 2, 2) + nplus(12, 0, 23, 2),              # 21 um
    "lu_diagonal": tie(0, 0, 2, 2) + nplus(14, 14, 16, 16),         # 14 sqrt(2) um
    "lu_slant": tie(0, 0, 2, 2) + nplus(10, 4, 20, 7),              # sqrt(349) um
    "lu_between_keep": tie(0, 0, 2, 2) + tie(40, 0, 42, 2) + nplus(2.5, 0, 39.5, 2),  # 19 um
    "lu_between_break": tie(0, 0, 2, 2) + tie(44, 0, 46, 2) + nplus(2.5, 0, 43.5, 2),  # 21 um
    "lu_order_a": tie(0, 0, 2, 2) + nplus(10, 0, 14, 2) + nplus(-19, 0, -15, 2),   # 12 and 19 um
    "lu_order_b": tie(0, 0, 2, 2) + nplus(17, 0, 21, 2) + nplus(-12, 0, -8, 2),    # 19 and 12 um
    "lu_ring": ring((0, 0, 40, 40), (2, 2, 38, 38)) + nplus(4, 4, 36, 36),         # 18 um
    "lu_notie": nplus(0, 0, 5, 2),
    "lu_none": metal(METAL1, (0, 0, 5, 0.2)),
}

# N+ under NWell, nSD:block or PWell:block is no N+ area outside a well, and
# P+ under NWell is no substrate tie. Taken for what they are not, each
# would move the 18 um figure.
LATCHUP["lu_well"] = (
    tie(0, 0, 2, 2) + nplus(10, 0, 20, 2)
    + [(NWELL, (22, -5, 60, 10))] + tie(23, 0, 25, 2) + nplus(40, 0, 42, 2)
    + nplus(80, 0, 82, 2) + [(NSD_BLOCK, (79, -1, 83, 3))]
    + nplus(90, 0, 92, 2) + [(PWELL_BLOCK, (89, -1, 93, 3))]
)

# SPACING CASES
SPACING = {
    "m1_keep": line_pair(METAL1, 0.5, 0.23),
    "m1_break": line_pair(METAL1, 0.5, 0.21),
    "m1_width030": line_pair(METAL1, 0.30, 0.20),
    "m1_width031": line_pair(METAL1, 0.31, 0.20),
    "m1_run100": line_pair(METAL1, 0.5, 0.20, offset=4.0),
    "m1_run101": line_pair(METAL1, 0.5, 0.20, offset=3.99),
    "m1_notch": [(METAL1, db.DPolygon([
        db.DPoint(0, 0), db.DPoint(0, 0.9), db.DPoint(4, 0.9), db.DPoint(4, 1.1),
        db.DPoint(0, 1.1), db.DPoint(0, 2), db.DPoint(5, 2), db.DPoint(5, 0)]))],
    "m1_narrow_pair": metal(METAL1, (0, 0, 5, 0.2), (0, 0.38, 5, 0.58),
                            (0, 5, 5, 5.5), (0, 6, 5, 6.2)),
    "m1_wide10_keep": line_pair(METAL1, 12, 0.62, length=20, neighbour=0.5),
    "m1_wide10_break": line_pair(METAL1, 12, 0.58, length=20, neighbour=0.5),
    "m1_angle": [(METAL1, db.DPolygon([db.DPoint(0, 0), db.DPoint(2, 2), db.DPoint(4, 0)]))],
    "m2_keep": line_pair(METAL2, 0.4, 0.25),
    "m2_break": line_pair(METAL2, 0.4, 0.23),
    "m2_width": line_pair(METAL1, 0.35, 0.23) + line_pair(METAL2, 0.35, 0.23),
    "m2_order_a": metal(METAL2, (0, -0.45, 5, -0.25), (0, 0, 5, 1), (0, 1.3, 5, 1.5)),
    "m2_order_b": metal(METAL2, (-0.5, 0, -0.3, 5), (0, 0, 1, 5), (1.25, 0, 1.45, 5)),
    "m2_stack": metal(METAL2, (0, -1.1, 5, -0.9), (0, -0.45, 5, -0.25), (0, 0, 5, 1),
                      (0, 1.5, 5, 1.7)),
    "m2_wide10_keep": line_pair(METAL2, 12, 0.60, length=20, neighbour=0.5),
    "m2_wide10_break": line_pair(METAL2, 12, 0.59, length=20, neighbour=0.5),
    "m2_wide10_width": line_pair(METAL2, 10, 0.59, length=20, neighbour=0.5),
    "m2_wide10_run": line_pair(METAL2, 12, 0.59, length=20, neighbour=0.5, offset=10),
    "m3_break": line_pair(METAL3, 0.4, 0.23),
    "m4_keep": line_pair(METAL4, 0.4, 0.24),
    "m5_break": line_pair(METAL5, 0.4, 0.23),
    "tm2_keep": line_pair(TOPMETAL2, 6, 5.0, length=60, neighbour=2),
    "tm2_break": line_pair(TOPMETAL2, 6, 4.9, length=60, neighbour=2),
    "tm2_width": line_pair(TOPMETAL2, 5, 4.9, length=60, neighbour=2),
    "tm2_run": line_pair(TOPMETAL2, 6, 4.9, length=60, neighbour=2, offset=10),
}


# WRITER
def insert(layout, cell, shapes):
    for (layer, datatype), shape in shapes:
        target = cell.shapes(layout.layer(layer, datatype))
        target.insert(db.DBox(*shape) if isinstance(shape, tuple) else shape)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(folder, name, shapes):
    layout = new_layout()
    insert(layout, layout.create_cell("core"), shapes)
    layout.write(os.path.join(folder, name + ".gds"))


def main():
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    for name, shapes in {**LATCHUP, **SPACING}.items():
        write(folder, name, shapes)

    # hierarchy, the second tie of lu_between_keep sits in a subcell
    layout = new_layout()
    top = layout.create_cell("core")
    tap = layout.create_cell("tap")
    insert(layout, tap, tie(0, 0, 2, 2))
    insert(layout, top, tie(0, 0, 2, 2) + nplus(2.5, 0, 39.5, 2))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(40, 0))))
    layout.write(os.path.join(folder, "lu_hier.gds"))

    # two top cells, and a top cell that holds only a label
    layout = new_layout()
    insert(layout, layout.create_cell("core"), tie(0, 0, 2, 2))
    insert(layout, layout.create_cell("spare"), nplus(0, 0, 2, 2))
    layout.write(os.path.join(folder, "two_tops.gds"))

    layout = new_layout()
    layout.create_cell("core").shapes(layout.layer(*METAL1)).insert(db.DText("VDD", 0, 0))
    layout.write(os.path.join(folder, "empty.gds"))

    # a file cut short in the middle of its records
    with open(os.path.join(folder, "lu_keep.gds"), "rb") as source:
        data = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as target:
        target.write(data[: len(data) // 2])


if __name__ == "__main__":
    main()
