import importlib.util
import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from netlist import microns, size_of

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "summing_stage.gds"
SCHEMATIC = ROOT / "cells" / "summing_stage.spice"
EXTRACTED = ROOT / "build" / "extracted" / "summing_stage.spice"

spec = importlib.util.spec_from_file_location("summing_stage_layout", ROOT / "layout" / "summing_stage.py")
summing_stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summing_stage)
matching = summing_stage.matching


def load():
    assert GDS.is_file(), f"{GDS.relative_to(ROOT)} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, layout.cell("summing_stage")


# centroids and second moments

def test_every_group_sits_on_the_stage_centre():
    layout, top = load()
    offsets = matching.centroid_offsets(layout, top, summing_stage.GROUPS)
    assert set(offsets) == set(summing_stage.GROUPS)
    assert max(math.hypot(dx, dy) for dx, dy in offsets.values()) <= summing_stage.LIMIT_UM
    assert matching.report(layout, top, summing_stage.GROUPS, summing_stage.LIMIT_UM) == []


def test_a_moved_sink_group_fails():
    layout, top = load()
    group = next(instance for instance in top.each_inst()
                 if instance.property(summing_stage.DEVICE_PROPERTY) == "XMSB")
    group.transform(db.Trans(0, 20000))

    failed = matching.report(layout, top, summing_stage.GROUPS, summing_stage.LIMIT_UM)
    assert "XMSB" in failed and "sinks (XMSA, XMSB)" in failed
    assert "XMSA" not in failed


@pytest.mark.parametrize("pair", [("XMSA", "XMSB"), ("XRSA", "XRSB"), ("XMPA", "XMPB")])
def test_second_moments_agree(pair):
    layout, top = load()
    moments = matching.second_moments(layout, top, pair)
    for first, second in zip(moments[pair[0]], moments[pair[1]]):
        assert first == pytest.approx(second, rel=1e-3)


# metal over the matched gates

@pytest.mark.parametrize("pair", [("XMSA", "XMSB"), ("XMPA", "XMPB")])
def test_metal_over_each_gate_of_a_pair_is_the_same(pair):
    layout, top = load()
    difference, metal = matching.coverage_differences(layout, top, [pair])[pair]
    assert difference <= 0.01, f"{pair}: {100 * difference:.2f} % of the gate area apart on {metal}"


# drawn sizes against the schematic

MOS = ("XMSA", "XMSB", "XMPA", "XMPB", "XMQA", "XMQB", "XMCA", "XMCB", "XMDB")
RESISTORS = ("XRSA", "XRSB")


def test_drawn_areas_match_the_schematic():
    layout, top = load()
    areas = {name: region.area() * layout.dbu ** 2 for name, region in matching.device_areas(layout, top).items()}
    for name in MOS + RESISTORS:
        size = size_of(SCHEMATIC, name)
        expected = microns(size["w"]) * microns(size["l"])
        assert areas.get(name) == pytest.approx(expected, rel=1e-6), name


def test_sink_fingers_match_the_schematic():
    layout, top = load()
    gates = matching.device_areas(layout, top)
    for name in ("XMSA", "XMSB"):
        size = size_of(SCHEMATIC, name)
        fingers = len(list(gates[name].merged().each()))
        assert fingers == int(size["ng"]), name


# extracted capacitance of the two fold nodes

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)F?", word)
    if not match:
        raise AssertionError(f"unreadable capacitance {word}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitance(path):
    """Every C element's value summed on each of its two nets."""
    totals = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value(words[3])
    return totals


def test_xa_and_xb_carry_the_same_capacitance():
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing: run make extracted"
    totals = capacitance(EXTRACTED)
    assert totals.get("XA", 0) > 0 and totals.get("XB", 0) > 0
    assert totals["XA"] == pytest.approx(totals["XB"], rel=0.01)
