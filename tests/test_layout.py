import importlib.util
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

from netlist import microns, size_of

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gm_core.gds"

spec = importlib.util.spec_from_file_location("gm_core_layout", ROOT / "layout" / "gm_core.py")
gm_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm_core)

sys.path.insert(0, str(ROOT / "layout"))
import balance  # noqa: E402
import matching  # noqa: E402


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
    offsets = matching.centroid_offsets(layout, top, gm_core.GROUPS)
    assert set(offsets) == set(gm_core.GROUPS)
    assert worst(offsets) <= gm_core.LIMIT_UM
    assert matching.report(layout, top, gm_core.GROUPS, gm_core.LIMIT_UM) == []

    # second moments in x and in y, P against N and F against R
    moments = matching.second_moments(layout, top, ("XM1P", "XM1N", "XM2F", "XM2R"))
    for first, second in (("XM1P", "XM1N"), ("XM2F", "XM2R")):
        for axis in (0, 1):
            a, b = moments[first][axis], moments[second][axis]
            assert abs(a - b) <= 0.01 * max(a, b), (first, second, "xy"[axis], a, b)


def test_a_moved_finger_group_fails():
    layout, top = load()
    group = next(instance for instance in top.each_inst()
                 if instance.property(gm_core.DEVICE_PROPERTY) == "XM1P")
    group.transform(db.Trans(0, 2000))

    offsets = matching.centroid_offsets(layout, top, gm_core.GROUPS)
    assert math.hypot(*offsets["XM1P"]) > gm_core.LIMIT_UM
    failed = matching.report(layout, top, gm_core.GROUPS, gm_core.LIMIT_UM)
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


# metal over the matched gates

MATCHED = (("XM1P", "XM1N"), ("XM2F", "XM2R"), ("XMT1", "XMT2"))
COVERAGE_LIMIT = 0.01


def coverage_failures(layout, top):
    differences = matching.coverage_differences(layout, top, MATCHED)
    assert set(differences) == set(MATCHED)
    return {pair: (difference, metal) for pair, (difference, metal) in differences.items()
            if difference > COVERAGE_LIMIT}


def test_every_matched_pair_has_the_same_metal_over_its_gates():
    layout, top = load()
    assert coverage_failures(layout, top) == {}


def test_metal3_over_one_group_fails():
    layout, top = load()
    group = next(instance for instance in top.each_inst()
                 if instance.property(gm_core.DEVICE_PROPERTY) == "XM1N")
    top.shapes(layout.layer(*gm_core.METAL3)).insert(group.bbox())

    failures = coverage_failures(layout, top)
    assert set(failures) == {("XM1P", "XM1N")}
    assert failures[("XM1P", "XM1N")][1] == "Metal3"


# capacitance of the extracted core

CAPACITANCE_LIMIT = 0.01


def test_matched_nets_carry_the_same_capacitance():
    assert balance.EXTRACTED.is_file(), f"{balance.EXTRACTED.relative_to(ROOT)} is missing: run make extracted"
    totals = balance.net_capacitance(balance.EXTRACTED)
    differences = balance.imbalances(totals)
    assert set(differences) == set(balance.NET_PAIRS)
    unbalanced = {pair: f"{difference:.2%}" for pair, difference in differences.items()
                  if difference > CAPACITANCE_LIMIT}
    assert unbalanced == {}


def test_two_percent_more_on_inp_fails(tmp_path):
    assert balance.EXTRACTED.is_file(), f"{balance.EXTRACTED.relative_to(ROOT)} is missing: run make extracted"
    totals = balance.net_capacitance(balance.EXTRACTED)
    extra = 0.02 * totals["INP"]
    netlist = tmp_path / "gm_core.spice"
    text = balance.EXTRACTED.read_text().replace(".ends", f"Cplanted INP VSS {extra:.6e}\n.ends")
    netlist.write_text(text)

    differences = balance.imbalances(balance.net_capacitance(netlist))
    assert differences[("INP", "INN")] > CAPACITANCE_LIMIT
    assert differences[("FBP", "REF")] <= CAPACITANCE_LIMIT


def test_unreadable_capacitor_fails(tmp_path):
    netlist = tmp_path / "gm_core.spice"
    netlist.write_text(".subckt gm_core INP INN\nC0 INP INN 1.2x\n.ends\n")
    with pytest.raises(ValueError):
        balance.net_capacitance(netlist)
