# Rhivel rule check: LU.b and wide-metal space
import argparse
import math
import os
import sys

import klayout.db as db

# IHP SG13G2 drawing layers (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LUB_DISTANCE_UM = 20.0

# kit rule, layer, space, width above, run above (um), as in sg13g2_tech_default.json
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.{rule}", f"Metal{n}", space, width, run)
      for n in range(2, 6)
      for rule, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

SHORT_NAMES = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5",
               "TopMetal2": "tm2"}

# wide-space search reaches this many rule spaces, for the smallest space found
SEARCH_FACTOR = 4


class Unmeasurable(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise Unmeasurable(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise Unmeasurable(f"no cell named {top_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise Unmeasurable(f"{path} needs exactly one top cell or --top (top cells: {names})")
    return layout, tops[0]


def shapes_of(layout, cell):
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()
    return region


def circle(radius, points=128):
    # Vertices on the radius, so the grown tie is never larger than the true disc.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(region, cell, dbu):
    activ = region("Activ")
    if activ.is_empty():
        raise Unmeasurable("LU.b: no Activ in the layout")

    # derive the kit's pwell, nact_fet and ptap, keeping contacted ties only
    substrate = db.Region(cell.bbox().enlarged(1, 1)) - region("NWell") - region("PWell.block")
    n_plus = (activ - (region("pSD") + region("nSD.block"))) & substrate
    ties = (activ & region("pSD") & substrate).interacting(region("Cont"))
    print(f"LU.b: {n_plus.count()} N+ areas outside NWell, {ties.count()} substrate ties",
          file=sys.stderr)
    if n_plus.is_empty():
        return {"lub_max_distance_um": 0.0, "lub_violations": 0}
    if ties.is_empty():
        raise Unmeasurable("LU.b: N+ active outside NWell but no contacted substrate tie")

    def uncovered(distance):
        if distance == 0:
            return n_plus - ties
        return n_plus - ties.minkowski_sum(circle(distance))

    # bisect on the distance (database units)
    low, high = 0, math.ceil((n_plus + ties).bbox().perimeter() / 2)
    if uncovered(low).is_empty():
        high = low
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    if low > 0:
        farthest = uncovered(low).bbox().center().to_dtype(dbu)
        print(f"LU.b: farthest N+ point near ({farthest.x:.2f}, {farthest.y:.2f}) um",
              file=sys.stderr)

    # count the N+ areas with a part beyond the limit
    limit = round(LUB_DISTANCE_UM / dbu)
    violations = n_plus.interacting(uncovered(limit)).count()
    return {"lub_max_distance_um": round(high * dbu, 3), "lub_violations": violations}


def wide_space(region, dbu):
    figures = {}
    for layer, short in SHORT_NAMES.items():
        metal = region(layer)
        if metal.is_empty():
            print(f"wide space: no {layer}", file=sys.stderr)
            figures[f"wide_space_{short}_violations"] = 0
            continue
        # exclude inductors from TopMetal2's wide lines, as the kit does
        wide_source = metal - region("IND") if layer == "TopMetal2" else metal
        count = 0
        for rule, rule_layer, space, width, run in WIDE_RULES:
            if rule_layer != layer:
                continue
            # keep the parts wider than the threshold
            half = round(width / 2 / dbu)
            wide = wide_source.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # measure spaces over a run above the threshold
            reach = round(SEARCH_FACTOR * space / dbu)
            pairs = metal.separation_check(wide, reach, min_projection=round((run + 0.001) / dbu))
            spaces = [pair.distance() for pair in pairs]
            errors = sum(1 for s in spaces if s < round(space / dbu))
            print(f"wide space: {rule} {errors} below {space} um", file=sys.stderr)
            count += errors
            if spaces:
                suffix = "min_um" if rule.endswith(("e", "bR")) else "10um_min_um"
                figures[f"wide_space_{short}_{suffix}"] = round(min(spaces) * dbu, 3)
        figures[f"wide_space_{short}_violations"] = count
    figures["wide_space_violations"] = sum(
        figures[f"wide_space_{short}_violations"] for short in SHORT_NAMES.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal space on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file has several")
    args = parser.parse_args()

    # measure everything before printing, so a failure prints no figure
    try:
        layout, cell = load(args.gds, args.top)
        print(f"rules: {args.gds}, top cell {cell.name}", file=sys.stderr)
        region = shapes_of(layout, cell)
        if region("Metal1").is_empty():
            raise Unmeasurable("wide space: no Metal1 in the layout")
        figures = {**latchup(region, cell, layout.dbu), **wide_space(region, layout.dbu)}
    except Unmeasurable as error:
        print(f"rules: cannot measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
