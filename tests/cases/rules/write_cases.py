import math
import sys
from pathlib import Path

import klayout.db as db

# kit layers typed again here, so that a wrong number in the rule script is caught
ACTIV = (1, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

METALS = {"m1": METAL1, "m2": METAL2, "m3": METAL3, "m4": METAL4, "m5": METAL5}


def box(layer, left, bottom, right, top):
    return layer, (left, bottom, right, top)


def mirrored(shapes, side):
    if side == "left":
        return shapes
    return [(layer, (-right, bottom, -left, top)) for layer, (left, bottom, right, top) in shapes]


def ptap(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top), box(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


def nplus(left, bottom, right, top):
    return [box(ACTIV, left, bottom, right, top), box(NSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


def latchup_cases():
    cases = {}

    # tie at x = 0, N+ from 2 um out to the reach under test
    for side in ("left", "right"):
        for name, reach in (("inside", 19.99), ("outside", 20.01)):
            cases[f"lu_{side}_{name}"] = mirrored(ptap(-1, 0, 0, 1) + nplus(2, 0, reach, 1), side)

    # far N+ corner at 45 and 22.5 degrees from the tie corner, where square and
    # octagon sizing would reach too far
    for angle, label in ((45.0, "diagonal"), (22.5, "oblique")):
        for name, reach in (("inside", 19.9), ("outside", 20.1)):
            x = round(reach * math.cos(math.radians(angle)), 3)
            y = round(reach * math.sin(math.radians(angle)), 3)
            cases[f"lu_{label}_{name}"] = ptap(-1, -1, 0, 0) + nplus(x - 0.5, y - 0.5, x, y)

    cases["lu_ntap_in_nwell"] = ptap(-1, 0, 0, 1) + nplus(30, 0, 31, 1) + [box(NWELL, 29, -1, 32, 2)]
    cases["lu_pplus_in_nwell"] = ptap(-1, 0, 0, 1) + nplus(5, 0, 6, 1) + [box(NWELL, -2, -1, 1, 2)]
    cases["lu_pwell_block"] = ptap(-1, 0, 0, 1) + nplus(30, 0, 31, 1) + [box(PWELL_BLOCK, 29, -1, 32, 2)]
    cases["lu_thick_oxide"] = ptap(-1, 0, 0, 1) + nplus(2, 0, 25, 1) + [box(THICKGATEOX, 1, -1, 26, 2)]

    # two short pieces, 1 um2 and 2 um2, on either side of one tie
    for side in ("left", "right"):
        shapes = ptap(-0.5, 0, 0.5, 1) + nplus(19, 0, 21.5, 1) + nplus(-22.5, 0, -19, 1)
        cases[f"lu_worst_{side}"] = mirrored(shapes, side)
    return cases


def wide_pair(layer, width, space, run, neighbour, length):
    # wide line left of x = 0, neighbour to its right, their run along y
    return [box(layer, -width, 0, 0, length),
            box(layer, space, length - run, space + neighbour, 2 * length - run)]


def spacing_cases():
    cases = {}
    rules = [
        # prefix, layer, narrow, wide, space inside, space outside, run, neighbour
        ("m1_e", METAL1, 0.30, 0.31, 0.22, 0.21, 1.0, 0.2),
        ("m2_e", METAL2, 0.39, 0.40, 0.24, 0.23, 1.0, 0.2),
        ("m1_f", METAL1, 10.0, 10.01, 0.60, 0.59, 10.0, 0.2),
        ("m2_f", METAL2, 10.0, 10.01, 0.60, 0.59, 10.0, 0.2),
        ("tm2", TOPMETAL2, 5.0, 5.01, 5.0, 4.99, 50.0, 2.0),
    ]
    for prefix, layer, narrow, wide, inside, outside, run, neighbour in rules:
        length = 2 * run + 2
        for side in ("left", "right"):
            for name, space in (("inside", inside), ("outside", outside)):
                shapes = wide_pair(layer, wide, space, 2 * run, neighbour, length)
                cases[f"{prefix}_{side}_{name}"] = mirrored(shapes, side)
        cases[f"{prefix}_narrow"] = wide_pair(layer, narrow, outside, 2 * run, neighbour, length)
        for name, overlap in (("under", run - 0.01), ("at", run), ("over", run + 0.01)):
            cases[f"{prefix}_run_{name}"] = wide_pair(layer, wide, outside, overlap, neighbour, length)

    # each upper metal, and the thresholds of the other metal class
    for metal in ("m3", "m4", "m5"):
        cases[f"{metal}_e_outside"] = wide_pair(METALS[metal], 0.40, 0.23, 2.0, 0.2, 4.0)
        cases[f"{metal}_f_outside"] = wide_pair(METALS[metal], 10.01, 0.59, 20.0, 0.2, 22.0)
    cases["m1_e_upper_space"] = wide_pair(METAL1, 0.31, 0.23, 2.0, 0.2, 4.0)
    cases["m2_e_metal1_width"] = wide_pair(METAL2, 0.35, 0.23, 2.0, 0.2, 4.0)

    cases["tm2_inductor"] = wide_pair(TOPMETAL2, 5.01, 4.99, 100.0, 2.0, 102.0) + [
        box(IND, -6, -1, 1, 103)]

    # neighbours at 0.21 um and 0.19 um on either side of one wide line
    for side in ("left", "right"):
        shapes = [box(METAL1, 0, 0, 0.4, 4), box(METAL1, 0.59, 1, 0.79, 3), box(METAL1, -0.41, 1, -0.21, 3)]
        cases[f"m1_e_worst_{side}"] = mirrored(shapes, side)
    return cases


def write(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(folder / f"{name}.gds"))


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    cases = {**latchup_cases(), **spacing_cases()}
    for name, shapes in cases.items():
        write(folder, name, shapes)

    # two top cells, so the check cannot pick one
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(folder / "two_tops.gds"))


if __name__ == "__main__":
    main()
