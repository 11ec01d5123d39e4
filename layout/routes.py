"""Measure the current-carrying routes of a drawn cell on its GDS.

A route is a list of parts named in a JSON file beside the GDS: a centre line on one or more metals
(in parallel), or a window of via cuts, each with the share of the route's current that passes it.
Along each centre line the script measures the width of the metal across the line on the GDS, and in
each window it counts the cuts. From these it gives the narrowest width of each metal, the cuts of each
via layer, the kit's current limit and the resistance of the route. The layout script only says where
the route runs; every width and count comes from the GDS.

The kit's figures (SG13G2 process specification, current density at 105 C, and the extraction
tables): Metal1 1 mA per um of width, Metal2 to Metal5 2 mA per um above 0.3 um and 0.6 mA in all at
0.3 um and below, Via1 to Via4 0.4 mA a cut; 88 to 103 mOhm a square of metal and 9 to 20 Ohm a cut.
"""
import argparse
import json
import sys

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
SHEET = (0.088, 0.103)  # Ohm a square, typical and high
CUT_OHM = (9.0, 20.0)  # Ohm a cut, typical and high
CUT_MA = 0.4
REACH = 40.0  # um searched on each side of a centre line for the metal's edges


class RouteError(Exception):
    pass


def metal_limit(layer, width):
    if layer == "Metal1":
        return 1.0 * width
    return 0.6 if width <= 0.3 + 1e-9 else 2.0 * width


class Measure:
    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RouteError(f"cannot read {path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise RouteError(f"{path} has {len(tops)} top cells")
        self.top = tops[0]
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            number = {**METALS, **VIAS}.get(layer)
            if number is None:
                raise RouteError(f"unknown layer {layer}")
            index = self.layout.find_layer(*number)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = region.merged() if layer in METALS else region
        return self.regions[layer]

    def box(self, x1, y1, x2, y2):
        dbu = self.layout.dbu
        return db.Box(round(min(x1, x2) / dbu), round(min(y1, y2) / dbu), round(max(x1, x2) / dbu), round(max(y1, y2) / dbu))

    def widths(self, layer, line):
        """Pieces (length, width) of the metal under a centre line, measured across it."""
        x1, y1, x2, y2 = line
        if x1 != x2 and y1 != y2:
            raise RouteError(f"{layer} line {line} is not straight along x or y")
        along_x = y1 == y2
        a, b = sorted((x1, x2) if along_x else (y1, y2))
        c = y1 if along_x else x1
        if b - a <= 0:
            raise RouteError(f"{layer} line {line} has no length")
        corridor = self.box(a, c - REACH, b, c + REACH) if along_x else self.box(c - REACH, a, c + REACH, b)
        metal = self.region(layer) & db.Region(corridor)
        dbu = self.layout.dbu
        cuts = {round(a / dbu), round(b / dbu)}
        for polygon in metal.each():
            for point in polygon.each_point_hull():
                t = point.x if along_x else point.y
                if round(a / dbu) < t < round(b / dbu):
                    cuts.add(t)
        cuts = sorted(cuts)
        pieces = []
        centre = round(c / dbu)
        for lo, hi in zip(cuts, cuts[1:]):
            mid = (lo + hi) // 2
            probe = db.Box(mid, centre - round(REACH / dbu), mid + 1, centre + round(REACH / dbu)) if along_x \
                else db.Box(centre - round(REACH / dbu), mid, centre + round(REACH / dbu), mid + 1)
            across = None
            for polygon in (metal & db.Region(probe)).merged().each():
                box = polygon.bbox()
                low, high = (box.bottom, box.top) if along_x else (box.left, box.right)
                if low <= centre <= high:
                    across = (high - low) * dbu
            if across is None:
                where = (mid * dbu, c) if along_x else (c, mid * dbu)
                raise RouteError(f"no {layer} under the line at ({where[0]:.3f}, {where[1]:.3f})")
            pieces.append(((hi - lo) * dbu, across))
        return pieces

    def cuts(self, layer, window):
        if layer not in VIAS:
            raise RouteError(f"{layer} is not a via layer")
        inside = self.region(layer).inside(db.Region(self.box(*window)))
        count = inside.count()
        if count == 0:
            raise RouteError(f"no {layer} cut in {window}")
        return count


def measure_route(measure, route):
    peak = route["peak_ma"]
    parts = []
    for part in route["parts"]:
        share = part.get("share", 1.0)
        if part["kind"] == "wire":
            layers = part["layers"]
            per_layer = [measure.widths(layer, part["line"]) for layer in layers]
            # metals named together run side by side from end to end, so their resistances are in parallel
            squares = [sum(length / w for length, w in pieces) for pieces in per_layer]
            ohms = [SHEET[k] / sum(1 / n for n in squares) for k in range(2)]
            narrowest = {layer: min(w for _, w in pieces) for layer, pieces in zip(layers, per_layer)}
            capacity = sum(min(metal_limit(layer, w) for _, w in pieces) for layer, pieces in zip(layers, per_layer))
            parts.append({"part": part, "share": share, "ohms": ohms, "limit": capacity, "widths": narrowest})
        elif part["kind"] == "cuts":
            count = measure.cuts(part["layer"], part["box"])
            parts.append({"part": part, "share": share, "ohms": [r / count for r in CUT_OHM],
                          "limit": CUT_MA * count, "cuts": {part["layer"]: count}})
        else:
            raise RouteError(f"unknown part {part['kind']}")

    widths = {}
    cuts = {}
    for p in parts:
        for layer, w in p.get("widths", {}).items():
            widths[layer] = min(widths.get(layer, w), w)
        for layer, n in p.get("cuts", {}).items():
            # cuts that the whole current shares: an array carrying half of it counts twice
            effective = n / p["share"]
            cuts[layer] = min(cuts.get(layer, effective), effective)
    worst = max(parts, key=lambda p: p["share"] * peak / p["limit"])
    return {
        "name": route["name"],
        "about": route.get("about", ""),
        "rest_ma": route["rest_ma"],
        "peak_ma": peak,
        "widths": widths,
        "cuts": cuts,
        "limit_ma": worst["limit"] / worst["share"],
        "ratio": worst["share"] * peak / worst["limit"],
        "worst": worst["part"],
        "ohms": [sum(p["share"] * p["ohms"][k] for p in parts) for k in range(2)],
        "parts": [{"part": p["part"], "share": p["share"], "limit_ma": p["limit"], "ohms": p["ohms"],
                   "measured": p.get("widths") or p.get("cuts")} for p in parts],
    }


def measure_all(gds, routes):
    measure = Measure(gds)
    return [measure_route(measure, route) for route in routes]


def count(n):
    return f"{n:.0f}" if abs(n - round(n)) < 1e-6 else f"{n:.1f}"


def text(results, parts=False):
    lines = []
    for r in results:
        widths = ", ".join(f"{layer} {w:.2f}" for layer, w in sorted(r["widths"].items()))
        cuts = ", ".join(f"{layer} {count(n)}" for layer, n in sorted(r["cuts"].items()))
        lines.append(f"{r['name']}: {r['rest_ma']:g}/{r['peak_ma']:g} mA, width {widths}, cuts {cuts}, "
                     f"limit {r['limit_ma']:.2f} mA, ratio {r['ratio']:.2f}, {r['ohms'][0]:.2f} to {r['ohms'][1]:.2f} Ohm")
        if parts:
            for p in r["parts"]:
                where = p["part"].get("line") or p["part"].get("box")
                lines.append(f"    {p['part'].get('layers') or p['part'].get('layer')} {where} share {p['share']:.3g}: "
                             f"{p['measured']}, limit {p['limit_ma']:.2f} mA, {p['share'] * p['ohms'][0]:.2f} Ohm")
    return "\n".join(lines)


def rst(results):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Route",
        "     - Current at rest / peak (mA)",
        "     - Narrowest metal (um)",
        "     - Via cuts",
        "     - Kit's limit (mA)",
        "     - Peak over limit",
        "     - Resistance (Ohm)",
    ]
    for r in results:
        widths = ", ".join(f"M{layer[-1]} {w:.2f}" for layer, w in sorted(r["widths"].items()))
        cuts = ", ".join(f"V{layer[-1]} {count(n)}" for layer, n in sorted(r["cuts"].items())) or "none"
        lines += [
            f"   * - {r['name']}",
            f"     - {r['rest_ma']:g} / {r['peak_ma']:g}",
            f"     - {widths}",
            f"     - {cuts}",
            f"     - {r['limit_ma']:.2f}",
            f"     - {r['ratio']:.2f}",
            f"     - {r['ohms'][0]:.1f} to {r['ohms'][1]:.1f}",
        ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Measure the routes named in a JSON file on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("routes")
    parser.add_argument("--rst", action="store_true", help="print a list-table for the design notes")
    parser.add_argument("--json", action="store_true", help="print the figures as JSON")
    parser.add_argument("--parts", action="store_true", help="print each part of each route")
    args = parser.parse_args()
    try:
        with open(args.routes) as handle:
            routes = json.load(handle)
        results = measure_all(args.gds, routes)
    except (OSError, ValueError, KeyError, RouteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.json:
        print(json.dumps(results, indent=1))
    elif args.rst:
        print(rst(results))
    else:
        print(text(results, args.parts))
    over = [r["name"] for r in results if r["ratio"] > 1.0]
    if over:
        print(f"over the kit's limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
