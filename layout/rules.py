import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LATCHUP_DISTANCE = 20.0
CIRCLE_POINTS = 256

# rule, layer, wider than, run above, space (um)
WIDE_SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
] + [
    (f"M{n}.{rule}", layer, width, run, space)
    for n, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]
    for rule, width, run, space in [("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6)]
] + [
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top):
    get = lambda layer: shapes(layout, top, layer)
    activ = get(ACTIV)

    # well and active derivations of the kit deck
    not_pwell = get(NWELL) + get(PWELL_BLOCK)
    nactiv = activ - (get(PSD) + get(NSD_BLOCK))
    pactiv = activ & get(PSD)
    nact_fet = nactiv - not_pwell
    ptap = pactiv - not_pwell

    # the deck grows ties in octagon steps, which reaches about 8 % too far between the
    # diagonals, so grow them by a polygon with its corners on the 20 um circle instead
    radius = round(LATCHUP_DISTANCE / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ptap.minkowski_sum(circle) if not ptap.is_empty() else db.Region()

    # any uncovered part counts, where the deck flags only N+ shapes wholly out of reach
    uncovered = (nact_fet - reach).merged()

    pieces = sorted(uncovered.each(), key=lambda polygon: polygon.area(), reverse=True)
    if not pieces:
        return 0, None
    worst = pieces[0]
    area = worst.area() * layout.dbu ** 2
    return len(pieces), (f"{area:.4f} um2 beyond {LATCHUP_DISTANCE:g} um of a substrate tie",
                         worst.bbox().center())


def wide_spacing(layout, top, layer, width, run, space):
    metal = shapes(layout, top, layer)
    if layer == TOPMETAL2:
        metal_wide = metal - shapes(layout, top, IND)
    else:
        metal_wide = metal
    half = round(width / 2 / layout.dbu)
    wide = metal_wide.sized(-half).sized(half) & metal_wide

    # run longer than the limit by 1 nm, as in the kit deck
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian,
                                   None, round(run / layout.dbu) + 1, None)
    if pairs.is_empty():
        return 0, None
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    gap = worst.distance() * layout.dbu
    return pairs.count(), (f"space {gap:.3f} um below {space:g} um", worst.bbox().center())


def report(name, count, worst, dbu):
    if count == 0:
        print(f"{name}: 0 violations")
        return
    text, point = worst
    print(f"{name}: {count} violations, worst {text} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um")


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
        results = [("LU.b", *latchup(layout, top))]
        for name, layer, width, run, space in WIDE_SPACING:
            results.append((name, *wide_spacing(layout, top, layer, width, run, space)))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for name, count, worst in results:
        report(name, count, worst, layout.dbu)
    return 1 if any(count for _, count, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main())
