import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "tools"))
import nodeset  # noqa: E402


# raw files

def test_read_raw_takes_voltages_only():
    voltages = nodeset.read_raw(CASES / "op.ascii")
    assert voltages == {"vdd": 3.0, "xdut.mid": 1.5}


def test_read_raw_refuses_a_short_file(tmp_path):
    text = (CASES / "op.ascii").read_text().rstrip().splitlines()
    (tmp_path / "short.ascii").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(nodeset.NodesetError, match="3 variables but 2 values"):
        nodeset.read_raw(tmp_path / "short.ascii")


def test_read_raw_refuses_a_table(tmp_path):
    (tmp_path / "table.dat").write_text((CASES / "rc_dc.dat").read_text())
    with pytest.raises(nodeset.NodesetError, match="not an ngspice ASCII raw file"):
        nodeset.read_raw(tmp_path / "table.dat")


# nets

def test_inner_nodes_of_kit_devices_are_left_out():
    voltages = dict.fromkeys(["out", "ibias", "vdd", "inp", "xdut.xa", "xdut.xcore.tail1",
                              "xdut.xdiv.xr1.dt", "xdut.xout.xc1.1"], 0.0)
    assert nodeset.amplifier_nets(voltages) == ["ibias", "out", "xdut.xa", "xdut.xcore.tail1"]


# the plane through the points

def points(value, slopes):
    """Operating points on a known plane, one step along each term from the base."""
    steps = {
        "base": dict(cm=-0.1, ref=1.0, out=1.0, g1=0, g0=0),
        "cm": dict(cm=1.48, ref=1.0, out=1.0, g1=0, g0=0),
        "ref_low": dict(cm=-0.09, ref=0.0, out=1.0, g1=0, g0=0),
        "ref_high": dict(cm=-0.095, ref=1.5, out=1.0, g1=0, g0=0),
        "out_high": dict(cm=-0.08, ref=1.0, out=2.0, g1=0, g0=0),
        "out_low": dict(cm=-0.1, ref=1.0, out=0.2, g1=0, g0=0),
        "g20": dict(cm=-0.1, ref=1.0, out=1.0, g1=0, g0=1),
        "g20_out": dict(cm=-0.075, ref=1.0, out=2.0, g1=0, g0=1),
        "g100": dict(cm=-0.1, ref=1.0, out=1.0, g1=1, g0=0),
        "g200": dict(cm=-0.1, ref=1.0, out=1.0, g1=1, g0=1),
        "g200_out": dict(cm=-0.1, ref=1.0, out=1.5, g1=1, g0=1),
        "floor": dict(cm=0.0, ref=0.0, out=0.01, g1=0, g0=0),
        "top": dict(cm=0.0, ref=1.5, out=3.2, g1=0, g0=0),
    }
    raws = {}
    for name, at in steps.items():
        raw = {"cm": at["cm"], "ref": at["ref"], "out": at["out"], "vdd": 3.3,
               "g1s": 3.3 * at["g1"], "g0s": 3.3 * at["g0"]}
        terms = nodeset.axes(name, raw)
        raw["xdut.y"] = value + sum(slopes[term] * terms[term] for term in terms)
        raws[name] = raw
    return raws


def test_fit_recovers_a_plane():
    slopes = {"(cm + 0.1)": 0.01, "(ref - 1)": -0.2, "(vout - 1)": 0.3, "g1": -0.02, "g0": 0.05,
              "g1 * g0": 0.01, "(50 / gain - 1) * (vout - 1)": -1.0, "(rail < 0)": 0.4, "(rail > 0)": -0.3}
    value, fitted = nodeset.fit(points(1.4, slopes))["xdut.y"]
    assert value == pytest.approx(1.4, abs=1e-9)
    assert fitted == pytest.approx(slopes, abs=1e-9)


def test_fit_refuses_points_that_miss_a_term():
    terms = ["(cm + 0.1)", "(ref - 1)", "(vout - 1)", "g1", "g0", "g1 * g0", "(50 / gain - 1) * (vout - 1)",
             "(rail < 0)", "(rail > 0)"]
    raws = points(1.4, dict.fromkeys(terms, 0.0))
    for name in ("g200", "g200_out"):
        raws[name]["g0s"] = 0.0
    with pytest.raises(nodeset.NodesetError, match="do not span"):
        nodeset.fit(raws)


def test_expression_picks_the_corner_and_defaults_to_the_first():
    per_corner = [(1, (1.0, {"g0": 0.5})), (2, (2.0, {"g0": 0.0})), (3, (3.0, {"g0": 0.0}))]
    text = nodeset.expression(per_corner)
    assert text == ("{(corner_index == 2 ? 2.000 : (corner_index == 3 ? 3.000 : 1.000)) + "
                    "(corner_index == 2 ? 0.000 : (corner_index == 3 ? 0.000 : 0.500)) * g0}")


def test_flat_terms_are_dropped_and_equal_values_merged():
    per_corner = [(1, (1.0, {"(ref - 1)": 1.0, "g0": 0.0004})), (2, (1.0, {"(ref - 1)": 1.0, "g0": 0.0}))]
    assert nodeset.expression(per_corner) == "{1.000 + 1.000 * (ref - 1)}"


# the guess on the drawn blocks

def test_every_guess_names_a_node_of_the_drawn_blocks(tmp_path):
    # ngspice only warns about a guess on a node that doesn't exist, so a
    # renamed net would lose its guess without an error.
    for cell in ("gm_core", "summing_stage"):
        assert (ROOT / "build" / "extracted" / f"{cell}.wells.spice").is_file(), "run make extracted first"
    result = subprocess.run(["signoff", "sim", "signoff/bitshuntamp.toml", "offset", "--corner", "tt",
                             "--samples", "0", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    schematics = result.stdout.split("Schematic of")[1].split(";")[0]
    assert "output_stage" in schematics and "gm_core" not in schematics and "summing_stage" not in schematics
    log = (tmp_path / "spec" / "offset" / "tt" / "run.log").read_text()
    assert "vos_mv" in log
    assert "non-existent node" not in log
    assert "gmin stepping" not in log
