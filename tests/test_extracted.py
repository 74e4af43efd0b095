import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("extracted", ROOT / "tools" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

ACTIV, POLY, CONT, METAL1, METAL1_LABEL, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (31, 0)


# kit data

def test_gate_over_well_from_the_magic_tech_file():
    area, edge = extracted.magic_gate_caps()
    assert area == pytest.approx(87.433e-18)
    assert edge == pytest.approx(44.537e-18)


def test_junction_at_zero_bias_is_the_kit_coefficients():
    # doutcaparea_mod cj and cjsw, doutcapcorner_mod cjsw over 14.4 um, xd = 0
    expected = 70.13e-18 * 48000 + 471.3008e-18 * 4000 + 389.8354e-18 * 14.4
    assert extracted.junction(48000, 4000, 0.0) == pytest.approx(expected, rel=1e-6)


def test_junction_against_the_kit_subcircuit():
    # ddnwpsub ab=48000e-12 pb=4e-3 in ngspice 45 at tt: 5.25706 pF at 0 V and
    # 2.85009 pF at 2 V reverse, from the imaginary part of its current at 1 MHz
    assert extracted.junction(48000, 4000, 0.0) == pytest.approx(5.25706e-12, rel=2e-3)
    assert extracted.junction(48000, 4000, 2.0) == pytest.approx(2.85009e-12, rel=2e-3)


# a small drawn block

def device_cell(layout, fingers):
    cell = layout.create_cell(f"pmos{fingers}")
    for index in range(fingers):
        x = index * 2.0
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(x, 0, x + 1.5, 4))
        cell.shapes(layout.layer(*POLY)).insert(db.DBox(x + 0.5, -0.5, x + 1.0, 4.5))
    return cell


def block_gds(path, labelled=True, stray_well=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    shapes = lambda layer: top.shapes(layout.layer(*layer))

    # one well on TAIL with its n-tap, joined by Metal1 to its label
    shapes(NWELL).insert(db.DBox(-5, -5, 25, 15))
    shapes(ACTIV).insert(db.DBox(-4, 12, 24, 13))
    shapes(CONT).insert(db.DBox(0, 12.4, 0.16, 12.56))
    shapes(METAL1).insert(db.DBox(-0.5, 12.2, 30, 12.8))
    if labelled:
        shapes(METAL1_LABEL).insert(db.DText("TAIL", db.DTrans(db.DVector(28, 12.5))))
    if stray_well:
        shapes(NWELL).insert(db.DBox(40, -5, 50, 15))

    # XM1 as two transistors of two fingers each
    cell = device_cell(layout, 2)
    for x in (0, 10):
        instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        instance.set_property(extracted.DEVICE_PROPERTY, "XM1")
    layout.write(str(path))
    return path


SCHEMATIC = """.subckt pair VDD VSS IN OUT TAIL
XM1 OUT IN S TAIL sg13_hv_pmos w=40u l=6u ng=4
.ends pair
"""


def magic_netlist(fingers=4):
    lines = ["* pair, extracted by Magic", ".subckt pair VDD VSS IN OUT TAIL"]
    for index in range(fingers):
        drain, source = ("OUT", "s") if index % 2 == 0 else ("s", "OUT")
        lines.append(f"X{index} {drain} IN {source} TAIL sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u "
                     "w=10u l=6u pre_layout=0")
    lines.append("X9 TAIL TAIL TAIL TAIL sg13_hv_pmos ad=3.8p pd=20.38u as=0 ps=0 w=10u l=6u pre_layout=0")
    lines.append("Cw1 IN TAIL 1e-13")
    lines.append("Cw2 IN OUT 2e-15")
    lines.append(".ends pair")
    return "\n".join(lines) + "\n"


def write_block(tmp_path, monkeypatch, fingers=4, labelled=True, stray_well=False):
    gds = block_gds(tmp_path / "pair.gds", labelled, stray_well)
    netlist = tmp_path / "magic.spice"
    netlist.write_text(magic_netlist(fingers))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    out = tmp_path / "pair.wells.spice"
    monkeypatch.setitem(extracted.BIAS, "tail", 1.0)
    extracted.write("pair", netlist, gds, schematic, out)
    return out.read_text().splitlines()


def test_fingers_are_joined_into_the_drawn_transistors(tmp_path, monkeypatch):
    lines = write_block(tmp_path, monkeypatch)
    devices = [line.split() for line in lines if line.startswith("XM1")]
    assert [words[0] for words in devices] == ["XM1_1", "XM1_2"]
    for words in devices:
        assert words[1:6] == ["OUT", "IN", "s", "TAIL", "sg13_hv_pmos"]
        size = dict(word.split("=") for word in words[6:])
        assert size["w"] == "20u" and size["l"] == "6u" and size["ng"] == "2"
        # one finger's drain on OUT and the other's source, each 6.8p and 3.8p
        assert size["ad"] == "10.6p" and size["as"] == "10.6p"
    assert not any(line.startswith("X9") for line in lines)


def test_gate_over_channel_leaves_the_wiring(tmp_path, monkeypatch):
    lines = write_block(tmp_path, monkeypatch)
    caps = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("C")}
    taken = 4 * (10 * 6 * 87.433e-18 + 2 * 10 * 44.537e-18)
    assert caps["Cw1"] == pytest.approx(1e-13 - taken, rel=1e-4)
    assert caps["Cw2"] == pytest.approx(2e-15)


def test_well_junction_from_the_drawn_well(tmp_path, monkeypatch):
    lines = write_block(tmp_path, monkeypatch)
    wells = [line.split() for line in lines if line.startswith("Cwell_")]
    assert len(wells) == 1 and wells[0][1:3] == ["TAIL", "VSS"]
    assert float(wells[0][3]) == pytest.approx(extracted.junction(30 * 20, 2 * (30 + 20), 1.0), rel=1e-5)


def test_missing_finger_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="3 fingers"):
        write_block(tmp_path, monkeypatch, fingers=3)


def test_unlabelled_well_takes_its_transistors_bulk(tmp_path, monkeypatch):
    labelled = [line for line in write_block(tmp_path, monkeypatch) if line.startswith("Cwell_")]
    unlabelled = [line for line in write_block(tmp_path, monkeypatch, labelled=False) if line.startswith("Cwell_")]
    assert unlabelled == labelled


def test_well_of_no_net_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="no labelled net"):
        write_block(tmp_path, monkeypatch, stray_well=True)


def test_well_without_a_bias_fails(tmp_path):
    gds = block_gds(tmp_path / "pair.gds")
    (tmp_path / "magic.spice").write_text(magic_netlist())
    (tmp_path / "schematic.spice").write_text(SCHEMATIC)
    assert "tail" not in extracted.BIAS
    with pytest.raises(SystemExit, match="no bias"):
        extracted.write("pair", tmp_path / "magic.spice", gds, tmp_path / "schematic.spice", tmp_path / "out.spice")
