#!/usr/bin/env python3
# LU.b, the wide-line spacing rules and NW.b1, measured in full on a drawn GDS

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# Layers of the kit's DRC deck, as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
RES = (24, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
MIM = (36, 0)
PWELL_BLOCK = (46, 21)
POLYRES = (128, 0)

METALS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
VIAS = [
    ("Metal1", 19, "Metal2"), ("Metal2", 29, "Metal3"), ("Metal3", 49, "Metal4"),
    ("Metal4", 66, "Metal5"), ("Metal5", 125, "TopMetal1"), ("TopMetal1", 133, "TopMetal2"),
]
DRAWING, RESISTOR, LABEL = 0, 29, 25

# Limits in um
LU_B = 20.0
NW_B1 = 1.8

# name, metal, space, width above which a line is wide, run above which the space applies
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
                                             (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0))],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Clean layouts report the tightest space found out to this multiple of the limit
SEARCH = 2.0

RULE_GROUPS = ("LU.b", "wide", "NW.b1")


class Finding:
    def __init__(self, rule, limit, description, worst, violations, note=""):
        self.rule = rule
        self.limit = limit
        self.description = description
        self.worst = worst
        self.violations = violations
        self.note = note


# Reading

def read_layout(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    # HEADER record: length 6, type 0x00, data type 0x02
    if head != b"\x00\x06\x00\x02":
        raise RuleError(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read the GDS ({str(error).split(' in Layout.read')[0]})") from None

    tops = [layout.cell(index).name for index in layout.each_top_cell()]
    if top_name is None:
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {top_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, cell


class Shapes:
    """Flat, merged shapes of one cell and everything below it."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def to_um(self, units):
        return units * self.dbu

    def where(self, box):
        center = box.center()
        return f"({self.to_um(center.x):.3f}, {self.to_um(center.y):.3f})"


def require(region, rule, layer_name, shapes):
    if region.is_empty():
        raise RuleError(f"{rule}: no {layer_name} in {shapes.cell.name}, so the rule cannot be measured")


# LU.b

def disk(radius):
    # We inscribe the polygon, so the covered zone errs towards a violation.
    # Enough vertices keep it within about one database unit of the circle.
    count = max(32, math.ceil(math.pi * math.sqrt(radius)))
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                 round(radius * math.sin(2 * math.pi * k / count)))
        for k in range(count)
    ])


def grown(region, distance):
    """Every point within distance of region (Euclidean)."""
    result = db.Region()
    result.insert(region)
    circle = disk(distance)
    for polygon in region.each_merged():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal_x = -edge.dy() / length * distance
            normal_y = edge.dx() / length * distance
            start, end = edge.p1, edge.p2
            result.insert(db.Polygon([
                db.Point(round(start.x + normal_x), round(start.y + normal_y)),
                db.Point(round(end.x + normal_x), round(end.y + normal_y)),
                db.Point(round(end.x - normal_x), round(end.y - normal_y)),
                db.Point(round(start.x - normal_x), round(start.y - normal_y)),
            ]))
            result.insert(circle.moved(start.x, start.y))
    result.merge()
    return result


def farthest(target, ties, low, high):
    """Largest distance from target to ties, to one database unit, and where it is."""
    rest = target - grown(ties, low) if low > 0 else target
    while high - low > 1:
        middle = (low + high) // 2
        left = target - grown(ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox()


def check_latchup(shapes):
    activ = shapes.region(ACTIV)
    require(activ, "LU.b", "Activ (1/0)", shapes)
    nwell = shapes.region(NWELL)
    psd = shapes.region(PSD)

    # N+ areas and substrate ties
    # A P+ area under PWell:block does not count as a tie, while N+ there
    # is still measured, so both sides err towards a violation.
    nplus = (activ - psd - shapes.region(NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell - shapes.region(PWELL_BLOCK)
    note = f"{count(nplus.count(), 'N+ area')} outside n-wells, {count(ties.count(), 'substrate tie')}"
    limit = shapes.to_dbu(LU_B)
    if nplus.is_empty():
        return Finding("LU.b", LU_B, "largest distance from N+ to a substrate tie", None, [],
                       note + ", nothing to measure")
    if ties.is_empty():
        violations = [f"N+ at {shapes.where(polygon.bbox())}, no substrate tie in the cell"
                      for polygon in nplus.each_merged()]
        return Finding("LU.b", LU_B, "largest distance from N+ to a substrate tie", math.inf, violations, note)

    # Every part of each area, not whole areas that touch the tie zone
    span = (nplus + ties).bbox()
    high = math.ceil(math.hypot(span.width(), span.height())) + 1
    worst, _ = farthest(nplus, ties, 0, high)
    violations = []
    for part in (nplus - grown(ties, limit)).each_merged():
        distance, spot = farthest(db.Region(part), ties, limit, high)
        violations.append(f"N+ at {shapes.where(spot)} is {shapes.to_um(distance):.3f} um "
                          f"from the nearest substrate tie")
    return Finding("LU.b", LU_B, "largest distance from N+ to a substrate tie",
                   shapes.to_um(worst), violations, note)


# Wide-line spacing
#
# A line is wide where a square wider than the width limit fits inside it
# (an opening by half the limit), so only the truly wide part of a tapered or
# T-shaped line counts. Space is measured square to the wide line's edge.
# The parallel run is the length of that edge along which other metal of the
# layer lies closer than the space, with the stretches of a stepped
# neighbour joined, so a jog cannot split a long run into short ones. The
# neighbour may be any metal of the layer, including a notch of the same
# shape.

def line_interval(edge, part):
    step = math.gcd(abs(edge.dx()), abs(edge.dy()))
    unit_x, unit_y = edge.dx() // step, edge.dy() // step
    key = (unit_x, unit_y, unit_x * edge.p1.y - unit_y * edge.p1.x)
    norm = math.hypot(unit_x, unit_y)
    start = (part.p1.x * unit_x + part.p1.y * unit_y) / norm
    end = (part.p2.x * unit_x + part.p2.y * unit_y) / norm
    return key, min(start, end), max(start, end)


def stretches(items):
    """Join touching intervals; items are (start, end, payload)."""
    joined = []
    for start, end, payload in sorted(items, key=lambda item: item[0]):
        if joined and start <= joined[-1][1] + 1e-6:
            joined[-1][1] = max(joined[-1][1], end)
            joined[-1][2].append(payload)
        else:
            joined.append([start, end, [payload]])
    return joined


def firing_space(items, run):
    """Smallest space at which the closer stretches add up to a run above the limit."""
    items = sorted(items, key=lambda item: item[2][0])
    for taken in range(1, len(items) + 1):
        if taken < len(items) and items[taken][2][0] == items[taken - 1][2][0]:
            continue
        if any(end - start > run for start, end, _ in stretches(items[:taken])):
            return items[taken - 1][2][0]
    return None


def check_wide(shapes, name, metal_name, space, width, run):
    metal = shapes.region((METALS[metal_name], DRAWING))
    description = f"space beside {metal_name} wider than {width:g} um over a run above {run:g} um"
    if metal.is_empty():
        return Finding(name, space, description, None, [], f"no {metal_name}")
    half = shapes.to_dbu(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return Finding(name, space, description, None, [], f"no {metal_name} line wider than {width:g} um")

    limit = shapes.to_dbu(space)
    search = shapes.to_dbu(space * SEARCH)
    run_dbu = run / shapes.dbu
    # Space and notch check on the whole layer, then keep the parts of each
    # edge that bound a wide part. A check between the layer and its own wide
    # part would find no gap between two wide lines, because each line's own
    # edge shields the other. The wide part is grown by two units before the
    # edges are matched, because the opening can move an oblique edge by one.
    pairs = metal.space_check(search, False, db.Region.Projection, None, None, None, True)
    wide_zone = wide.sized(2)
    lines = {}
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            for part in db.Edges([edge]).inside_part(wide_zone).each():
                key, start, end = line_interval(edge, part)
                lines.setdefault(key, []).append((start, end, (pair.distance(), pair)))

    worst = None
    markers = []
    for items in lines.values():
        for start, end, _ in stretches(items):
            found = firing_space([(s, e, p) for s, e, p in items if start <= s and e <= end], run_dbu)
            if found is not None and (worst is None or found < worst):
                worst = found
        close = [item for item in items if item[2][0] < limit]
        for start, end, payload in stretches(close):
            if end - start <= run_dbu:
                continue
            found = firing_space([(s, e, p) for s, e, p in close if start <= s and e <= end], run_dbu)
            marker = db.Region()
            for distance, pair in payload:
                marker.insert(pair.polygon(0))
            markers.append((marker, found))

    # A gap between two wide lines is seen from both, so report it once
    merged = db.Region()
    for marker, _ in markers:
        merged += marker
    violations = []
    for polygon in merged.each_merged():
        spot = db.Region(polygon)
        distance = min(found for marker, found in markers if not marker.interacting(spot).is_empty())
        violations.append(f"{metal_name} at {shapes.where(polygon.bbox())}: "
                          f"{shapes.to_um(distance):.3f} um beside a wide line")
    note = "" if worst is not None else f"nothing within {space * SEARCH:g} um"
    return Finding(name, space, description, None if worst is None else shapes.to_um(worst), violations, note)


def check_wide_lines(shapes):
    require(shapes.region((METALS["Metal1"], DRAWING)), "wide-line spacing", "Metal1 (8/0)", shapes)
    return [check_wide(shapes, *rule) for rule in WIDE_RULES]


# NW.b1

def well_nets(shapes, nwell):
    # The channel under a gate is cut out of the active area, so a transistor
    # never joins its source and drain. Silicide joins every other abutting
    # N+ and P+ part of one active area (butted ties).
    activ = shapes.region(ACTIV)
    gatpoly = shapes.region(GATPOLY)
    nplus = activ - shapes.region(PSD) - shapes.region(NSD_BLOCK)
    ntap = (nplus & nwell) - gatpoly
    diffusion = activ - gatpoly
    poly = gatpoly - shapes.region(POLYRES) - shapes.region(RES)

    extractor = db.LayoutToNetlist(shapes.cell.name, shapes.dbu)
    extractor.threads = 1
    layers = {
        "nwell": nwell, "nbulay": shapes.region(NBULAY), "ntap": ntap,
        "diffusion": diffusion, "poly": poly, "cont": shapes.region(CONT),
    }
    for metal_name, number in METALS.items():
        layers[metal_name] = shapes.region((number, DRAWING)) - shapes.region((number, RESISTOR))
    for lower, number, upper in VIAS:
        via = shapes.region((number, DRAWING))
        if upper == "TopMetal1":
            via -= shapes.region(MIM)
        layers[f"via_{lower}"] = via
    # Every conductor must be declared as such, or the pieces the extractor
    # cuts a large polygon into stay apart.
    for name, region in layers.items():
        extractor.register(region, name)
        extractor.connect(region)

    for first, second in [("nwell", "nbulay"), ("nwell", "ntap"), ("ntap", "diffusion"),
                          ("diffusion", "cont"), ("poly", "cont"), ("cont", "Metal1")]:
        extractor.connect(layers[first], layers[second])
    for lower, _, upper in VIAS:
        extractor.connect(layers[lower], layers[f"via_{lower}"])
        extractor.connect(layers[f"via_{lower}"], layers[upper])
    for metal_name, number in METALS.items():
        labels = shapes.texts((number, LABEL))
        extractor.register(labels, f"{metal_name}_label")
        extractor.connect(layers[metal_name], labels)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(shapes.cell.name)
    nets = []
    for net in circuit.each_net():
        wells = extractor.shapes_of_net(net, layers["nwell"], True)
        if not wells.is_empty():
            nets.append((net.expanded_name(), wells))
    return nets


def check_nwell(shapes):
    nwell = shapes.region(NWELL)
    require(nwell, "NW.b1", "NWell (31/0)", shapes)
    nets = well_nets(shapes, nwell)
    limit = shapes.to_dbu(NW_B1)
    search = shapes.to_dbu(NW_B1 * SEARCH)

    worst = None
    violations = []
    for index, (first_name, first) in enumerate(nets):
        for second_name, second in nets[index + 1:]:
            pairs = first.separation_check(second, search, False, db.Region.Euclidian, None, None, None, True)
            marker = db.Region()
            for pair in pairs.each():
                distance = pair.distance()
                worst = distance if worst is None else min(worst, distance)
                if distance < limit:
                    marker.insert(pair.polygon(0))
            for polygon in marker.each_merged():
                closest = min(pair.distance() for pair in pairs.each()
                              if pair.distance() < limit and not db.Region(pair.polygon(0)).interacting(
                                  db.Region(polygon)).is_empty())
                violations.append(f"n-wells at {shapes.where(polygon.bbox())}: {shapes.to_um(closest):.3f} um "
                                  f"between {first_name} and {second_name}")
    note = f"{count(nwell.count(), 'n-well')} on {count(len(nets), 'net')}"
    if worst is None:
        note += f", no two nets within {NW_B1 * SEARCH:g} um"
    return Finding("NW.b1", NW_B1, "space between n-wells of different nets",
                   None if worst is None else shapes.to_um(worst), violations, note)


# Report

def report(findings):
    total = 0
    for finding in findings:
        worst = "none" if finding.worst is None else f"{finding.worst:.3f} um"
        note = f" ({finding.note})" if finding.note else ""
        print(f"{finding.rule:<7} violations {len(finding.violations)}, worst {worst}, "
              f"limit {finding.limit:g} um: {finding.description}{note}")
        for text in finding.violations:
            print(f"  {finding.rule} {text}")
        total += len(finding.violations)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b, wide-line spacing and NW.b1 on a GDS")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the single top cell)")
    parser.add_argument("--rule", action="append", choices=RULE_GROUPS,
                        help="measure only this rule group (repeatable; default: all)")
    options = parser.parse_args(argv)
    groups = options.rule or list(RULE_GROUPS)

    try:
        layout, cell = read_layout(options.gds, options.top)
        shapes = Shapes(layout, cell)
        print(f"{cell.name} in {options.gds}")
        findings = []
        if "LU.b" in groups:
            findings.append(check_latchup(shapes))
        if "wide" in groups:
            findings += check_wide_lines(shapes)
        if "NW.b1" in groups:
            findings.append(check_nwell(shapes))
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    total = report(findings)
    if total:
        print(f"rules: FAIL, {count(total, 'violation')}")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
