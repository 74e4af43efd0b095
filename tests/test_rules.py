import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL1, METAL1_LABEL, METAL2, TOPMETAL2, NWELL = (8, 0), (8, 25), (10, 0), (134, 0), (31, 0)


# Layout writing and running

def write_gds(path, shapes, labels=(), child=None, polygons=None):
    """shapes: {layer: [(x1, y1, x2, y2) in um]}; child: shapes placed through an instance;
    polygons: {layer: [[(x, y), ...]]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for layer, outlines in (polygons or {}).items():
        index = layout.layer(*layer)
        for outline in outlines:
            top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in outline]))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    if child:
        cell = layout.create_cell("part")
        for layer, boxes in child.items():
            index = layout.layer(*layer)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 0))))
    layout.write(str(path))
    return path


def run_rules(gds, *arguments, top="core"):
    command = [sys.executable, str(RULES), str(gds)]
    if top:
        command.append(top)
    result = subprocess.run(command + list(arguments), capture_output=True, text=True)
    summary = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+)\s+violations (\d+), worst ([^\s,]+)", line)
        if match:
            worst = None if match.group(3) == "none" else float(match.group(3))
            summary[match.group(1)] = (int(match.group(2)), worst)
    return result, summary


def expect_error(result, words):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "PASS" not in result.stdout
    assert words in result.stderr


# LU.b: one tie 1 um wide from y 0 to 10, one N+ area beside it

def latchup_layout(path, near, far, extra=None):
    shapes = {
        ACTIV: [(0, 0, 1, 10), (1 + near, 4, 1 + far, 5)],
        PSD: [(-0.5, -0.5, 1.5, 10.5)],
    }
    for layer, boxes in (extra or {}).items():
        shapes.setdefault(layer, []).extend(boxes)
    return write_gds(path, shapes)


def test_latchup_clean_at_0p6(tmp_path):
    result, summary = run_rules(latchup_layout(tmp_path / "a.gds", 11, 12), "--rule", "LU.b")
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary["LU.b"][0] == 0
    assert summary["LU.b"][1] == pytest.approx(12.0, abs=0.002)


def test_latchup_violation_at_1p2(tmp_path):
    result, summary = run_rules(latchup_layout(tmp_path / "a.gds", 23, 24), "--rule", "LU.b")
    assert result.returncode == 1
    assert summary["LU.b"][0] == 1
    assert summary["LU.b"][1] == pytest.approx(24.0, abs=0.002)


def test_latchup_far_part_of_a_strip_that_touches_the_tie_zone(tmp_path):
    result, summary = run_rules(latchup_layout(tmp_path / "a.gds", 19, 60), "--rule", "LU.b")
    assert result.returncode == 1
    assert summary["LU.b"] == (1, pytest.approx(60.0, abs=0.002))
    assert "24.000" not in result.stdout


def test_latchup_tie_in_a_child_cell(tmp_path):
    gds = write_gds(tmp_path / "a.gds", {ACTIV: [(24, 4, 25, 5)]},
                    child={ACTIV: [(0, 0, 1, 10)], PSD: [(-0.5, -0.5, 1.5, 10.5)]})
    result, summary = run_rules(gds, "--rule", "LU.b")
    assert result.returncode == 1
    assert summary["LU.b"][1] == pytest.approx(24.0, abs=0.002)


def test_latchup_p_plus_inside_an_nwell_is_no_tie(tmp_path):
    extra = {ACTIV: [(18, 0, 19, 10)], PSD: [(17.5, -0.5, 19.5, 10.5)], NWELL: [(16, -2, 21, 12)]}
    result, summary = run_rules(latchup_layout(tmp_path / "a.gds", 23, 24, extra), "--rule", "LU.b")
    assert result.returncode == 1
    assert summary["LU.b"][1] == pytest.approx(24.0, abs=0.002)


def test_latchup_n_tap_inside_an_nwell_is_not_measured(tmp_path):
    extra = {NWELL: [(20, 2, 30, 7)]}
    result, summary = run_rules(latchup_layout(tmp_path / "a.gds", 23, 24, extra), "--rule", "LU.b")
    assert result.returncode == 0, result.stdout
    assert "nothing to measure" in result.stdout


def test_latchup_without_any_tie_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", {ACTIV: [(5, 5, 6, 6)]})
    result, summary = run_rules(gds, "--rule", "LU.b")
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout


# Wide-line spacing: a line of the given width from y 0 to 5 and a neighbour
# 0.16 um wide beside it

def pair_layout(path, layer, width, space, runs=((0, 5),), neighbour=0.16, steps=None):
    boxes = [(0, 0, width, 5)]
    for index, (start, end) in enumerate(runs):
        gap = steps[index] if steps else space
        boxes.append((width + gap, start, width + gap + neighbour, end))
    shapes = {layer: boxes}
    if layer != METAL1:
        shapes[METAL1] = [(-50, -50, -49, -49)]
    return write_gds(path, shapes)


def test_metal1_wide_and_narrow_too_close(tmp_path):
    result, summary = run_rules(pair_layout(tmp_path / "a.gds", METAL1, 0.5, 0.132), "--rule", "wide")
    assert result.returncode == 1
    assert summary["M1.e"] == (1, pytest.approx(0.132))
    assert summary["M1.f"][0] == 0


def test_metal1_wide_and_narrow_clean_at_1p2(tmp_path):
    result, summary = run_rules(pair_layout(tmp_path / "a.gds", METAL1, 0.5, 0.264), "--rule", "wide")
    assert result.returncode == 0, result.stdout
    assert summary["M1.e"] == (0, pytest.approx(0.264))


def test_metal1_narrow_pair_at_the_same_space_passes(tmp_path):
    result, summary = run_rules(pair_layout(tmp_path / "a.gds", METAL1, 0.2, 0.132), "--rule", "wide")
    assert result.returncode == 0, result.stdout
    assert summary["M1.e"] == (0, None)


def test_metal1_width_just_wide_at_1p2(tmp_path):
    result, summary = run_rules(pair_layout(tmp_path / "a.gds", METAL1, 0.36, 0.132), "--rule", "wide")
    assert result.returncode == 1
    assert summary["M1.e"][0] == 1


def test_metal1_short_run_passes(tmp_path):
    gds = pair_layout(tmp_path / "a.gds", METAL1, 0.5, 0.132, runs=((2, 2.6),))
    result, summary = run_rules(gds, "--rule", "wide")
    assert result.returncode == 0, result.stdout


def test_metal1_run_at_1p2_fails(tmp_path):
    gds = pair_layout(tmp_path / "a.gds", METAL1, 0.5, 0.132, runs=((2, 3.2),))
    result, summary = run_rules(gds, "--rule", "wide")
    assert result.returncode == 1
    assert summary["M1.e"][0] == 1


def test_metal1_stepped_neighbour_adds_up_its_run(tmp_path):
    gds = pair_layout(tmp_path / "a.gds", METAL1, 0.5, None, runs=((2, 2.7), (2.7, 3.4)), steps=(0.132, 0.2))
    result, summary = run_rules(gds, "--rule", "wide")
    assert result.returncode == 1
    assert summary["M1.e"] == (1, pytest.approx(0.2))


def test_metal1_neighbour_of_the_narrow_end_of_a_t_passes(tmp_path):
    gds = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 0.5, 5), (0, 5, 0.2, 10), (0.35, 6, 0.51, 9.5)]})
    result, summary = run_rules(gds, "--rule", "wide")
    assert result.returncode == 0, result.stdout


def test_metal1_notch_in_a_wide_line_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 0.925, 5), (1.075, 0, 2, 5), (0.925, 0, 1.075, 2)]})
    result, summary = run_rules(gds, "--rule", "wide")
    assert result.returncode == 1
    assert summary["M1.e"] == (1, pytest.approx(0.15))


def test_metal2_wide_and_narrow_too_close(tmp_path):
    result, summary = run_rules(pair_layout(tmp_path / "a.gds", METAL2, 0.47, 0.144), "--rule", "wide")
    assert result.returncode == 1
    assert summary["M2.e"] == (1, pytest.approx(0.144))


def test_metal2_clean_at_1p2(tmp_path):
    gds = write_gds(tmp_path / "a.gds", {METAL1: [(0, 0, 1, 1)], METAL2: [(0, 0, 0.47, 5), (0.758, 0, 0.918, 5)]})
    result, summary = run_rules(gds, "--rule", "wide")
    assert result.returncode == 0, result.stdout
    assert summary["M2.e"] == (0, pytest.approx(0.288))


def wide_pair(path, layer, width, space, run):
    return write_gds(path, {METAL1: [(-50, -50, -49, -49)],
                            layer: [(0, 0, width, run), (width + space, 0, 2 * width + space, run)]})


# wide pairs: layer, width, space, run, rule, exit code, (count, worst)
WIDE_PAIRS = {
    "metal1_too_close": (METAL1, 12, 0.36, 12, "M1.f", 1, (1, 0.36)),
    "metal1_clean_at_1p2": (METAL1, 12, 0.72, 12, "M1.f", 0, (0, 0.72)),
    "metal1_short_run": (METAL1, 12, 0.36, 6, "M1.f", 0, None),
    "metal1_at_0p6_of_the_width": (METAL1, 6, 0.36, 12, "M1.f", 0, (0, None)),
    "topmetal2_at_0p6_of_the_width": (TOPMETAL2, 3, 3, 60, "TM2.bR", 0, (0, None)),
    "topmetal2_too_close": (TOPMETAL2, 6, 3, 60, "TM2.bR", 1, (1, 3.0)),
    "topmetal2_clean_at_1p2": (TOPMETAL2, 6, 6, 60, "TM2.bR", 0, (0, 6.0)),
    "topmetal2_short_run": (TOPMETAL2, 6, 3, 30, "TM2.bR", 0, None),
}


@pytest.mark.parametrize("case", sorted(WIDE_PAIRS))
def test_wide_pair(tmp_path, case):
    layer, width, space, run, rule, code, expected = WIDE_PAIRS[case]
    result, summary = run_rules(wide_pair(tmp_path / "a.gds", layer, width, space, run), "--rule", "wide")
    assert result.returncode == code, result.stdout
    if expected is not None:
        count, worst = expected
        assert summary[rule] == (count, None if worst is None else pytest.approx(worst))
    if case == "metal1_too_close":
        assert summary["M1.e"][0] == 0


# NW.b1: well A holds a PMOS whose source and A's tap are VDD; its drain
# runs in Metal1 to the tap of well B (TAIL1)

def wells_layout(path, space, tied=False):
    right = 5 + space
    metal = [(0.6, 0.6, 1.9, 2.6), (3.95, 0.6, right + 1.4, 2.6)]
    # a toothed strap, a polygon of many vertices that the extractor cuts up
    teeth = int((right + 0.8) / 0.2)
    strap = [(0.6, 0.9), (right + 1.4, 0.9), (right + 1.4, 0.3)]
    for tooth in range(teeth, 0, -1):
        x = 0.6 + 0.2 * tooth
        strap += [(x, 0.3), (x, 0.2), (x - 0.1, 0.2), (x - 0.1, 0.3)]
    strap.append((0.6, 0.3))
    shapes = {
        NWELL: [(0, 0, 5, 5), (right, 0, right + 5, 5)],
        ACTIV: [(0.5, 0.5, 1, 1), (1.5, 2, 4.5, 3), (right + 1, 0.5, right + 1.5, 1)],
        PSD: [(1.3, 1.8, 4.7, 3.2)],
        GATPOLY: [(2.8, 1.5, 3.2, 3.5)],
        CONT: [(0.66, 0.66, 0.82, 0.82), (1.8, 2.4, 1.96, 2.56), (4.0, 2.4, 4.16, 2.56),
               (right + 1.16, 0.66, right + 1.32, 0.82)],
        METAL1: metal,
    }
    labels = [("VDD", METAL1_LABEL, 0.7, 0.7), ("TAIL1", METAL1_LABEL, right + 1.2, 2.0)]
    return write_gds(path, shapes, labels, polygons={METAL1: [strap]} if tied else None)


def test_nwell_joined_only_by_a_channel_fails(tmp_path):
    result, summary = run_rules(wells_layout(tmp_path / "a.gds", 1.0), "--rule", "NW.b1")
    assert result.returncode == 1
    assert summary["NW.b1"] == (1, pytest.approx(1.0))
    assert "VDD" in result.stdout and "TAIL1" in result.stdout


def test_nwell_tied_by_metal_passes(tmp_path):
    result, summary = run_rules(wells_layout(tmp_path / "a.gds", 1.0, tied=True), "--rule", "NW.b1")
    assert result.returncode == 0, result.stdout
    assert summary["NW.b1"][0] == 0
    assert "on 1 net," in result.stdout


def test_nwell_clean_at_2um(tmp_path):
    result, summary = run_rules(wells_layout(tmp_path / "a.gds", 2.0), "--rule", "NW.b1")
    assert result.returncode == 0, result.stdout
    assert summary["NW.b1"] == (0, pytest.approx(2.0))


def test_nwell_floating_wells_are_different_nets(tmp_path):
    gds = write_gds(tmp_path / "a.gds", {NWELL: [(0, 0, 5, 5), (6, 0, 11, 5)]})
    result, summary = run_rules(gds, "--rule", "NW.b1")
    assert result.returncode == 1


# Whole runs

def composite(path, nwell_space):
    shapes = {
        NWELL: [(0, 0, 5, 5), (5 + nwell_space, 0, 10 + nwell_space, 5)],
        ACTIV: [(0, -10, 1, -8), (10, -10, 11, -9)],
        PSD: [(-0.5, -10.5, 1.5, -7.5)],
        METAL1: [(0, -20, 0.5, -15), (0.8, -20, 0.96, -15)],
    }
    return write_gds(path, shapes)


def test_all_rules_clean(tmp_path):
    result, summary = run_rules(composite(tmp_path / "a.gds", 2.0))
    assert result.returncode == 0, result.stdout + result.stderr
    assert {"LU.b", "M1.e", "M1.f", "M2.e", "M5.f", "TM2.bR", "NW.b1"} <= set(summary)
    assert result.stdout.splitlines()[-1] == "rules: PASS"


def test_all_rules_one_violation(tmp_path):
    result, summary = run_rules(composite(tmp_path / "a.gds", 1.0))
    assert result.returncode == 1
    assert sum(count for count, _ in summary.values()) == 1
    assert result.stdout.splitlines()[-1] == "rules: FAIL, 1 violation"


def test_single_top_cell_is_found(tmp_path):
    result, summary = run_rules(composite(tmp_path / "a.gds", 2.0), top=None)
    assert result.returncode == 0, result.stdout + result.stderr


# Runs that cannot measure

def test_missing_file(tmp_path):
    result, _ = run_rules(tmp_path / "absent.gds")
    expect_error(result, "no such file")


def test_garbled_file(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(os.urandom(256))
    result, _ = run_rules(path)
    expect_error(result, "not a GDS file")


def test_truncated_gds(tmp_path):
    whole = composite(tmp_path / "whole.gds", 2.0).read_bytes()
    path = tmp_path / "a.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result, _ = run_rules(path)
    expect_error(result, "cannot read the GDS")


def test_missing_top_cell(tmp_path):
    result, _ = run_rules(composite(tmp_path / "a.gds", 2.0), top="gm_core")
    expect_error(result, "no cell gm_core")


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "a.gds"
    layout.write(str(path))
    result, _ = run_rules(path, top=None)
    expect_error(result, "2 top cells")


@pytest.mark.parametrize("rule, missing", [("LU.b", "Activ"), ("wide", "Metal1"), ("NW.b1", "NWell")])
def test_missing_layer(tmp_path, rule, missing):
    gds = write_gds(tmp_path / "a.gds", {METAL2: [(0, 0, 1, 1)]})
    result, _ = run_rules(gds, "--rule", rule)
    expect_error(result, f"no {missing}")
