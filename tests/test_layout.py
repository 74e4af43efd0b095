import importlib.util
import math
from pathlib import Path

import klayout.db as db

from netlist import microns, size_of

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gm_core.gds"

spec = importlib.util.spec_from_file_location("gm_core_layout", ROOT / "layout" / "gm_core.py")
gm_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm_core)


def load():
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.cell("gm_core")


def worst(offsets):
    return max(math.hypot(dx, dy) for dx, dy in offsets.values())


# centroids

def test_every_group_sits_on_the_core_centre():
    layout, top = load()
    offsets = gm_core.centroid_offsets(layout, top)
    assert set(offsets) == set(gm_core.GROUPS)
    assert worst(offsets) <= gm_core.LIMIT_UM
    assert gm_core.report(layout, top) == []


def test_a_moved_finger_group_fails():
    layout, top = load()
    group = next(instance for instance in top.each_inst()
                 if instance.property(gm_core.DEVICE_PROPERTY) == "XM1P")
    group.transform(db.Trans(0, 2000))

    offsets = gm_core.centroid_offsets(layout, top)
    assert math.hypot(*offsets["XM1P"]) > gm_core.LIMIT_UM
    failed = gm_core.report(layout, top)
    assert "XM1P" in failed and "T1 (XM1P, XM1N)" in failed
    assert "XM1N" not in failed


def test_drawn_areas_match_the_schematic():
    layout, top = load()
    areas = {name: region.area() * layout.dbu ** 2 for name, region in gm_core.device_areas(layout, top).items()}
    # W L of cells/gm_core.spice
    names = ("XM1P", "XM1N", "XM2F", "XM2R", "XMT1", "XMT2", "XR1P", "XR1N", "XR2F", "XR2R")
    sizes = {name: size_of(ROOT / "cells" / "gm_core.spice", name) for name in names}
    expected = {name: microns(size["w"]) * microns(size["l"]) for name, size in sizes.items()}
    assert areas.keys() == expected.keys()
    for name, area in expected.items():
        assert math.isclose(areas[name], area, rel_tol=1e-6), name


# wells

def test_each_pair_and_the_tails_have_one_well_of_their_own():
    layout, top = load()
    wells = list(db.Region(top.begin_shapes_rec(layout.layer(*gm_core.NWELL))).merged().each())
    gates = gm_core.device_areas(layout, top)

    def well_of(names):
        region = db.Region()
        for name in names:
            region.insert(gates[name])
        holding = [index for index, well in enumerate(wells) if (region - db.Region(well)).is_empty()]
        assert len(holding) == 1, names
        return holding[0]

    owners = {well_of(("XM1P", "XM1N")), well_of(("XM2F", "XM2R")), well_of(("XMT1", "XMT2"))}
    assert len(owners) == 3

    # NW.b1, which the kit's deck can miss, between every two wells
    for first in range(len(wells)):
        for second in range(first + 1, len(wells)):
            close = db.Region(wells[first]).separation_check(db.Region(wells[second]), int(1.8 / layout.dbu))
            assert close.is_empty(), (first, second)
