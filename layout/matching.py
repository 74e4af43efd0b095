# Matching measures of a drawn block: centroids, second moments and the
# metal over the gates of each matched group
import sys

import klayout.db as db

ACTIV, POLY, POLY_RESISTOR = (1, 0), (5, 0), (128, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# Each placed device instance carries its schematic name in this GDS property.
DEVICE_PROPERTY = 1


def device_areas(layout, cell):
    """Gate area (poly over active) of every MOS, body of every resistor, by device name."""
    areas = {}
    for instance in cell.each_inst():
        name = instance.property(DEVICE_PROPERTY)
        if not name:
            continue
        shapes = lambda layer: db.Region(instance.cell.begin_shapes_rec(layout.layer(*layer))).transformed(
            instance.cplx_trans)
        body = shapes(POLY_RESISTOR)
        if body.is_empty():
            body = shapes(POLY) & shapes(ACTIV)
        areas.setdefault(name, db.Region()).insert(body)
    return areas


def union(areas, names):
    region = db.Region()
    for name in names:
        if name not in areas:
            raise ValueError(f"no drawn device {name}")
        region.insert(areas[name])
    return region.merged()


def boxes(region):
    # every gate and resistor body is drawn as rectangles
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            if piece.area() != box.area():
                raise ValueError(f"{piece} is not a rectangle")
            yield box


def moments(region, dbu, centre):
    """Area (um2), centroid offset (dx, dy) from centre and second moments (mxx, myy) about centre (um2)."""
    area = sx = sy = sxx = syy = 0.0
    for box in boxes(region):
        x1, x2 = box.left * dbu - centre.x, box.right * dbu - centre.x
        y1, y2 = box.bottom * dbu - centre.y, box.top * dbu - centre.y
        a = (x2 - x1) * (y2 - y1)
        area += a
        sx += a * (x1 + x2) / 2
        sy += a * (y1 + y2) / 2
        sxx += (y2 - y1) * (x2 ** 3 - x1 ** 3) / 3
        syy += (x2 - x1) * (y2 ** 3 - y1 ** 3) / 3
    if area == 0:
        raise ValueError("empty group")
    return area, (sx / area, sy / area), (sxx / area, syy / area)


def centroid_offsets(layout, cell, groups):
    """Offset (dx, dy) in um of each group's centroid from the block's centre (its bounding box's)."""
    areas = device_areas(layout, cell)
    centre = cell.dbbox().center()
    return {group: moments(union(areas, names), layout.dbu, centre)[1] for group, names in groups.items()}


def second_moments(layout, cell, names):
    """Second moments (mxx, myy) in um2 of each device's gates about the block's centre."""
    areas = device_areas(layout, cell)
    centre = cell.dbbox().center()
    return {name: moments(union(areas, (name,)), layout.dbu, centre)[2] for name in names}


def metal_over_gates(layout, cell, names):
    """Gate area (um2) of each device under each metal layer, and the device's gate area."""
    areas = device_areas(layout, cell)
    covered = {}
    for name in names:
        gate = union(areas, (name,))
        row = {"gate": gate.area() * layout.dbu ** 2}
        for metal, layer in METALS.items():
            drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
            row[metal] = (gate & drawn).area() * layout.dbu ** 2
        covered[name] = row
    return covered


def coverage_differences(layout, cell, pairs):
    """For each matched pair, the largest difference of metal-covered gate area over the
    layers, as a fraction of the first device's gate area, with the layer it occurs on."""
    names = sorted({name for pair in pairs for name in pair})
    covered = metal_over_gates(layout, cell, names)
    result = {}
    for first, second in pairs:
        worst = max(METALS, key=lambda metal: abs(covered[first][metal] - covered[second][metal]))
        difference = abs(covered[first][worst] - covered[second][worst]) / covered[first]["gate"]
        result[(first, second)] = (difference, worst)
    return result


def report(layout, cell, groups, limit):
    """Print each group's offset; return the names of those beyond the limit."""
    failed = []
    box = cell.dbbox()
    print(f"{cell.name} {box.width():.2f} um x {box.height():.2f} um, "
          f"centre ({box.center().x:.3f}, {box.center().y:.3f})")
    for group, (dx, dy) in centroid_offsets(layout, cell, groups).items():
        distance = (dx * dx + dy * dy) ** 0.5
        verdict = "ok" if distance <= limit else "OFF"
        dx, dy = round(dx, 4) or 0.0, round(dy, 4) or 0.0
        print(f"  {group:<20} dx={dx:+.4f} dy={dy:+.4f} um  {verdict}")
        if distance > limit:
            failed.append(group)
    return failed


def write_block(draw, gds, groups, limit):
    """Draw a block with the kit's PCells, write its GDS and fail on an off-centre group."""
    if db.Library.library_by_name("SG13_dev") is None:
        print("the SG13_dev PCells are not loaded: set KLAYOUT_PATH to the kit's libs.tech/klayout", file=sys.stderr)
        sys.exit(1)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout)
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"wrote {gds.relative_to(gds.parents[2])}")
    failed = report(layout, top, groups, limit)
    if failed:
        print("centroid off by more than %.1f um: %s" % (limit, ", ".join(failed)), file=sys.stderr)
        sys.exit(1)
