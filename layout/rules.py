"""Measure LU.b, the wiring of well and substrate ties and the wide-line spacing rules on
the flattened top cell of a GDS.

    python3 layout/rules.py GDS [GDS ...]

Exits 0 only when every rule holds in every file.
"""
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

# conductors above diffusion, each joined to the one before it
STACK = [
    ("Cont", (6, 0)),
    ("Metal1", METALS["Metal1"]),
    ("Via1", (19, 0)),
    ("Metal2", METALS["Metal2"]),
    ("Via2", (29, 0)),
    ("Metal3", METALS["Metal3"]),
    ("Via3", (49, 0)),
    ("Metal4", METALS["Metal4"]),
    ("Via4", (66, 0)),
    ("Metal5", METALS["Metal5"]),
    ("TopVia1", (125, 0)),
    ("TopMetal1", METALS["TopMetal1"]),
    ("TopVia2", (133, 0)),
    ("TopMetal2", METALS["TopMetal2"]),
]
# drawing, pin and text purposes
LABEL_PURPOSES = (0, 2, 25)

TIE_REACH = 20.0


@dataclass(frozen=True)
class TieKind:
    rule: str
    name: str
    supply: str


WELL_TIE = TieKind("tie.vdd", "well tie", "vdd")
SUBSTRATE_TIE = TieKind("tie.vss", "substrate tie", "vss")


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


# tie wiring

def label_marks(layout, top, name):
    """A small box under every label of the top cell called name, by metal."""
    marks = {}
    for metal, (number, _) in METALS.items():
        mark = db.Region()
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string.lower() == name:
                    point = shape.text_pos
                    mark.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not mark.is_empty():
            marks[metal] = mark
    return marks


def check_ties(layout, top):
    """Each tie must reach its supply's label through contacts, vias and metal alone.

    Wells and substrate are left out of the nets, so a tie fed only through its well
    fails. A well tie may instead be wired to P+ in its own well, as where a well is
    held at its transistors' sources.
    """
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    gatpoly = shapes(layout, top, GATPOLY)
    nwell = shapes(layout, top, NWELL)
    pplus = activ & shapes(layout, top, PSD)
    nplus = activ - pplus - shapes(layout, top, NSD_BLOCK)
    ties = {WELL_TIE: (nplus & nwell) - gatpoly, SUBSTRATE_TIE: (pplus - nwell) - gatpoly}
    well_pplus = (pplus & nwell) - gatpoly

    extractor = db.LayoutToNetlist(top.name, dbu)
    conductors = {"Diffusion": activ - gatpoly}
    below = "Diffusion"
    for name, layer in STACK:
        conductors[name] = shapes(layout, top, layer)
        # a TopVia1 over MIM lands on the capacitor's top plate, not on Metal5
        if name == "TopVia1":
            conductors[name] -= shapes(layout, top, MIM)
    for name, region in conductors.items():
        extractor.register(region, name)
        extractor.connect(region)
        if name != "Diffusion":
            extractor.connect(conductors[below], region)
            below = name

    marks = {}
    for kind in ties:
        marks[kind] = label_marks(layout, top, kind.supply)
        for metal, mark in marks[kind].items():
            extractor.register(mark, f"{kind.supply} on {metal}")
            extractor.connect(mark, conductors[metal])
    for kind, region in ties.items():
        extractor.register(region, kind.name)
        extractor.connect(region, conductors["Diffusion"])
    extractor.register(well_pplus, "P+ in NWell")
    extractor.connect(well_pplus, conductors["Diffusion"])
    extractor.extract_netlist()
    nets = list(extractor.netlist().top_circuit().each_net())

    results = []
    for kind, region in ties.items():
        on_supply = 0
        on_source = 0
        violations = []
        for net in nets:
            found = extractor.shapes_of_net(net, region, True)
            if found.is_empty():
                continue
            if any(not extractor.shapes_of_net(net, mark, True).is_empty()
                   for mark in marks[kind].values()):
                on_supply += found.count()
                continue
            sources = extractor.shapes_of_net(net, well_pplus, True)
            for polygon in found.each():
                tie = db.Region(polygon)
                if kind is WELL_TIE and not (sources & nwell.interacting(tie)).is_empty():
                    on_source += 1
                else:
                    violations.append(f"at {place(polygon.bbox().center(), dbu)} um:"
                                      f" {kind.name} not wired to {kind.supply} by metal")

        count = on_supply + on_source + len(violations)
        if count == 0:
            summary = f"no {kind.name}"
        else:
            plural = "" if count == 1 else "s"
            summary = f"{count} {kind.name}{plural}, {on_supply} on {kind.supply}"
            if on_source:
                summary += f", {on_source} on P+ in the same well"
            if not marks[kind]:
                summary += f", no {kind.supply} label in {top.name}"
        results.append(Result(kind.rule, "Activ", summary, violations))
    return results


# wide-line spacing

def facing_runs(pairs, wide):
    """Each group of touching edge pairs as (run, distance, box), in grid steps.

    The run is the length of one side's wide edges in the group, projected onto their
    direction and merged, so an edge that steps between pieces is measured whole.
    """
    runs = []
    for group in pairs.polygons(1).merged().each():
        members = pairs.interacting(db.Region(group))
        spans = {}
        for edge in (members.edges() & wide).each():
            dx, dy = edge.d().x, edge.d().y
            if dx == 0 and dy == 0:
                continue
            step = math.gcd(dx, dy)
            length = math.hypot(dx, dy)
            start = (edge.p1.x * dx + edge.p1.y * dy) / length
            spans.setdefault((dx // step, dy // step), []).append((start, start + length))
        run = max((merged_length(pieces) for pieces in spans.values()), default=0)
        distance = min(pair.distance() for pair in members.each())
        runs.append((run, distance, group.bbox()))
    return runs


def merged_length(pieces):
    total = 0
    end = -math.inf
    for low, high in sorted(pieces):
        if high > end:
            total += high - max(low, end)
            end = high
    return total


def check_wide_spacing(layout, top, rule, layer, bound):
    dbu = layout.dbu
    metal = shapes(layout, top, METALS[layer])
    half_width = round(bound.width / dbu / 2)
    space = round(bound.space / dbu)
    run = bound.run / dbu
    wide = metal.sized(-half_width).sized(half_width)

    # twice the bound as the window, so that the closest pass is reported too
    pairs = metal.space_check(2 * space, False, db.Region.Projection).interacting(wide)
    closest = min((distance for length, distance, _ in facing_runs(pairs, wide) if length > run),
                  default=None)
    violations = []
    for length, distance, box in facing_runs(pairs.with_distance(0, space, False), wide):
        if length > run:
            violations.append(f"at {place(box.center(), dbu)} um: space {um(distance, dbu)} um"
                              f" < {bound.space:g} um over a {um(length, dbu)} um run")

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
    results += check_ties(layout, top)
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
            print(f"  {result.rule:<8}{result.layer:<10}{verdict:<5}{result.summary}")
            for violation in result.violations:
                print(f"  {result.rule:<8}{result.layer:<10}     {violation}")
        count += sum(len(result.violations) for result in results)
        failed += any(result.violations for result in results)
    if failed:
        print(f"verdict: FAIL, {failed} of {len(paths)} files, {count} violations")
        return 1
    print(f"verdict: pass, {len(paths)} files")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
