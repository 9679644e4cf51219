import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GROUPS = {
    "metal1": ["Metal1"],
    "metal2_5": ["Metal2", "Metal3", "Metal4", "Metal5"],
    "topmetal2": ["TopMetal2"],
}

TIE_REACH_UM = 20.0

# space, width exceeded, run exceeded (um)
LOWER_RULES = [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)]
MIDDLE_RULES = [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
WIDE_RULES = {
    "Metal1": LOWER_RULES,
    "Metal2": MIDDLE_RULES,
    "Metal3": MIDDLE_RULES,
    "Metal4": MIDDLE_RULES,
    "Metal5": MIDDLE_RULES,
    "TopMetal2": [(5.0, 5.0, 50.0)],
}

LATCHUP_FIGURES = ["lu_b_violations", "lu_b_worst_um"]
WIDE_FIGURES = [f"wide_space_{group}_violations" for group in GROUPS] + ["wide_space_violations"]

GDS_HEADER = b"\x00\x06\x00\x02"
CIRCLE_POINTS = 512


class CheckFailed(Exception):
    pass


def load(path, cell_name):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise CheckFailed(f"cannot read {path}: {error.strerror}")
    if start != GDS_HEADER:
        raise CheckFailed(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckFailed(f"cannot parse {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckFailed(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckFailed(f"{path} has {len(tops)} top cells, name one")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach(ties, radius):
    steps = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    disc = db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in steps])
    return ties.minkowski_sum(disc).merged()


def farthest(areas, ties):
    if ties.is_empty():
        return math.inf
    box = (areas + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (areas - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def location(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def latchup(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckFailed("no Activ shapes")
    well = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - shapes(layout, cell, PSD) - shapes(layout, cell, NSD_BLOCK) - well).merged()
    ties = ((activ & shapes(layout, cell, PSD)) - well).merged().interacting(shapes(layout, cell, CONT))

    if ties.is_empty():
        beyond = nplus
    else:
        beyond = nplus - reach(ties, round(TIE_REACH_UM / dbu))
    offenders = nplus.interacting(beyond)
    for area in offenders.each():
        print(f"lu_b violation: N+ area at {location(area.bbox(), dbu)} lies farther than {TIE_REACH_UM:g} um from a substrate tie")
    if nplus.is_empty():
        print("lu_b note: no N+ area outside an n-well, nothing to measure")
        worst = 0.0
    else:
        worst = farthest(nplus, ties) * dbu
    return {"lu_b_violations": str(offenders.count()), "lu_b_worst_um": f"{worst:.3f}"}


def wide_space(metal, exempt, rule, dbu):
    space, width, run = (round(value / dbu) for value in rule)
    wide = (metal - exempt).sized(-(width // 2)).sized(width // 2)
    border = wide.edges() & metal.edges()

    # check all metal against itself and keep the gaps a wide line faces over the run, because a
    # separation check of metal against its own wide part is shielded by the coincident edges
    pairs = metal.space_check(space, metrics=db.Metrics.Projection, min_projection=run + 1)
    faced = [pair for pair in pairs.each() if any((db.Edges([edge]) & border).length() > run for edge in (pair.first, pair.second))]
    return db.EdgePairs(faced)


def spacing(layout, cell):
    dbu = layout.dbu
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise CheckFailed("no shapes on Metal1 to Metal5 or TopMetal2")

    # an inductor winding never counts as a wide TopMetal2 line, as in the kit
    exempt = {name: db.Region() for name in METALS}
    exempt["TopMetal2"] = shapes(layout, cell, IND)

    figures = {}
    total = 0
    for group, names in GROUPS.items():
        count = 0
        for name in names:
            markers = db.Region()
            for rule in WIDE_RULES[name]:
                markers += wide_space(metals[name], exempt[name], rule, dbu).polygons()
            for marker in markers.merged().each():
                print(f"wide space violation on {name} at {location(marker.bbox(), dbu)}")
            count += markers.merged().count()
        figures[f"wide_space_{group}_violations"] = str(count)
        total += count
    figures["wide_space_violations"] = str(total)
    return figures


def measure(path, cell_name):
    figures = dict.fromkeys(LATCHUP_FIGURES + WIDE_FIGURES, "failed")
    try:
        layout, cell = load(path, cell_name)
    except CheckFailed as error:
        print(f"error: {error}", file=sys.stderr)
        return figures
    for check in (latchup, spacing):
        try:
            figures.update(check(layout, cell))
        except Exception as error:
            print(f"error: {check.__name__}: {error}", file=sys.stderr)
    return figures


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: layout_rules.py GDS [CELL]")
    figures = measure(arguments[0], arguments[1] if len(arguments) == 2 else None)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if "failed" in figures.values() else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
