"""Measure LU.b and the wide-line spacing rules on the flattened top cell of a GDS.

    python3 layout/rules.py GDS [GDS ...]

Exits 0 only when every rule holds in every file.
"""
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

TIE_REACH = 20.0


@dataclass(frozen=True)
class WideSpace:
    space: float
    width: float
    run: float


METAL1_WIDE = WideSpace(space=0.22, width=0.3, run=1.0)
METALN_WIDE = WideSpace(space=0.24, width=0.39, run=1.0)
METAL_VERY_WIDE = WideSpace(space=0.6, width=10.0, run=10.0)
TOPMETAL2_WIDE = WideSpace(space=5.0, width=5.0, run=50.0)

WIDE_RULES = [("M1.e", "Metal1", METAL1_WIDE), ("M1.f", "Metal1", METAL_VERY_WIDE)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", METALN_WIDE),
                   (f"M{number}.f", f"Metal{number}", METAL_VERY_WIDE)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", TOPMETAL2_WIDE))


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    layer: str
    summary: str
    violations: list


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RuleError(f"can't read {path}: {message}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)})"


# latch-up

def grown(region, distance):
    """Region grown by a disc, as an inscribed polygon with at most half a grid step of error."""
    if distance <= 0:
        return region.dup()
    count = max(8, math.ceil(math.pi / math.acos(1 - 0.5 / distance)))
    disc = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * k / count)),
                                round(distance * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])
    return region.minkowski_sum(disc).merged()


def farthest(area, ties):
    """Distance, in grid steps, from the ties to the farthest point of the area, and that point."""
    box = (area + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (area - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (area - grown(ties, low)).bbox().center()


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    pplus = activ & shapes(layout, top, PSD)
    nwell = shapes(layout, top, NWELL)
    nplus = (activ - pplus - shapes(layout, top, NSD_BLOCK)) - nwell
    ties = pplus - nwell

    bound = f"{TIE_REACH:g} um"
    if nplus.is_empty():
        return Result("LU.b", "Activ", f"no N+ outside NWell (bound {bound})", [])
    if ties.is_empty():
        violations = [f"at {place(polygon.bbox().center(), dbu)} um: no substrate tie in the cell"
                      for polygon in nplus.each()]
        return Result("LU.b", "Activ", f"no substrate tie (bound {bound})", violations)

    reach = round(TIE_REACH / dbu)
    violations = []
    for polygon in nplus.interacting(nplus - grown(ties, reach)).each():
        distance, point = farthest(db.Region(polygon), ties)
        violations.append(f"at {place(point, dbu)} um: N+ {um(distance, dbu)} um from a tie"
                          f" > {bound}")
    distance, _ = farthest(nplus, ties)
    return Result("LU.b", "Activ", f"farthest N+ {um(distance, dbu)} um from a tie"
                  f" (bound {bound})", violations)


# wide-line spacing

def overlap(edge, other):
    """Length of edge that faces other, measured along edge."""
    direction = edge.d()
    length = edge.length()
    if length == 0:
        return 0

    def along(point):
        return ((point.x - edge.p1.x) * direction.x + (point.y - edge.p1.y) * direction.y) / length

    start, end = sorted((along(other.p1), along(other.p2)))
    return max(0.0, min(end, length) - max(start, 0.0))


def wide_run(edge, other, wide):
    """Run of the wide part of edge alongside other, in grid steps."""
    return max((overlap(part, other) for part in (db.Edges([edge]) & wide).each()), default=0)


def check_wide_spacing(layout, top, rule, layer, bound):
    dbu = layout.dbu
    metal = shapes(layout, top, METALS[layer])
    half_width = round(bound.width / dbu / 2)
    space = round(bound.space / dbu)
    run = bound.run / dbu
    wide = metal.sized(-half_width).sized(half_width)

    # twice the bound as the window, so that the closest pass is reported too
    closest = None
    violations = []
    seen = set()
    for pair in metal.space_check(2 * space, False, db.Region.Projection).each():
        runs = (wide_run(pair.first, pair.second, wide), wide_run(pair.second, pair.first, wide))
        if max(runs) <= run:
            continue
        distance = pair.distance()
        closest = distance if closest is None else min(closest, distance)
        box = pair.bbox()
        if distance < space and box not in seen:
            seen.add(box)
            violations.append(f"at {place(box.center(), dbu)} um: space {um(distance, dbu)} um"
                              f" < {bound.space:g} um over a {um(max(runs), dbu)} um run")

    limits = f"bound {bound.space:g} um (width > {bound.width:g} um, run > {bound.run:g} um)"
    if metal.is_empty():
        summary = f"no {layer}, {limits}"
    elif closest is None:
        summary = f"none under {2 * bound.space:g} um, {limits}"
    else:
        summary = f"closest {um(closest, dbu)} um, {limits}"
    return Result(rule, layer, summary, violations)


def check(path):
    layout, top = load(path)
    for name, layer in REQUIRED.items():
        if shapes(layout, top, layer).is_empty():
            raise RuleError(f"{path}: no {name} ({layer[0]}/{layer[1]}) in {top.name}")
    results = [check_latchup(layout, top)]
    for rule, layer, bound in WIDE_RULES:
        results.append(check_wide_spacing(layout, top, rule, layer, bound))
    return top.name, top.dbbox(), results


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = 0
    count = 0
    for path in paths:
        try:
            name, box, results = check(path)
        except RuleError as error:
            print(f"error: {error}")
            failed += 1
            continue
        print(f"{path}: {name}, {box.width():.2f} x {box.height():.2f} um")
        for result in results:
            verdict = "FAIL" if result.violations else "ok"
            print(f"  {result.rule:<7}{result.layer:<10}{verdict:<5}{result.summary}")
            for violation in result.violations:
                print(f"  {result.rule:<7}{result.layer:<10}     {violation}")
        count += sum(len(result.violations) for result in results)
        failed += any(result.violations for result in results)
    if failed:
        print(f"verdict: FAIL, {failed} of {len(paths)} files, {count} violations")
        return 1
    print(f"verdict: pass, {len(paths)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
