import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from model import amplifier as amp
from model import bench, blocks, budget, cells, decks, mismatch
from model import noise as nz
from model.amplifier import ModelError
from model.spice import Deck, printed
from test_measure import write_table

ROOT = Path(__file__).resolve().parent.parent


# Noise forms

def test_integrated_white_and_flicker_has_its_closed_form():
    white = 10e-9
    flicker = white ** 2 * 1e3  # corner at 1 kHz
    expected = math.sqrt(white ** 2 * (10e3 - 0.1) + flicker * math.log(1e5))
    assert nz.integrated(white, flicker) == pytest.approx(expected, rel=1e-12)
    assert nz.integrated(white, flicker) == pytest.approx(1.4667e-6, rel=1e-4)


def test_integrated_with_a_steeper_flicker_matches_quadrature():
    white, flicker, exponent = 8e-9, 1.5e-16, 1.15
    power, _ = quad(lambda f: white ** 2 + flicker / f ** exponent, 0.1, 10e3, limit=200, points=[1, 10, 100])
    assert nz.integrated(white, flicker, exponent) == pytest.approx(math.sqrt(power), rel=1e-6)


def test_integrated_table_follows_the_power_law_between_points():
    white, flicker = 10e-9, 1e-16 * 1e3
    frequency = np.logspace(-1, 6, 36)
    values = nz.density(frequency, white, flicker)
    assert nz.integrated_table(frequency, values) == pytest.approx(nz.integrated(white, flicker), rel=5e-3)

    # pure power laws are exact
    assert nz.integrated_table(frequency, 1e-8 / np.sqrt(frequency)) == pytest.approx(
        1e-8 * math.sqrt(math.log(1e5)), rel=1e-9)
    assert nz.integrated_table(frequency, np.full(36, 1e-8)) == pytest.approx(1e-8 * math.sqrt(10e3 - 0.1))


def test_integrated_table_refuses_a_band_outside_the_table():
    frequency = np.logspace(0, 6, 31)
    with pytest.raises(ModelError):
        nz.integrated_table(frequency, np.full(31, 1e-8))


@pytest.mark.parametrize("exponent", [1.0, 1.15, 0.9])
def test_fit_recovers_white_flicker_and_exponent(exponent):
    frequency = np.logspace(-1, 6, 36)
    white = 12e-9
    flicker = white ** 2 * 2e3 ** exponent  # flicker equals white at 2 kHz
    white_fit, flicker_fit, exponent_fit, worst = nz.fit_white_flicker(
        frequency, nz.density(frequency, white, flicker, exponent))
    assert white_fit == pytest.approx(white, rel=1e-3)
    assert exponent_fit == pytest.approx(exponent, abs=1e-3)
    assert nz.corner_frequency(white_fit, flicker_fit, exponent_fit) == pytest.approx(2e3, rel=1e-2)
    assert worst < 0.1


def test_fit_scales_with_the_density():
    frequency = np.logspace(-1, 6, 36)
    values = nz.density(frequency, 5e-9, 5e-9 ** 2 * 300)
    once = nz.fit_white_flicker(frequency, values)
    twice = nz.fit_white_flicker(frequency, 2 * values)
    assert twice[0] == pytest.approx(2 * once[0], rel=1e-4)
    assert twice[1] == pytest.approx(4 * once[1], rel=1e-3)


def test_fit_of_a_flat_density_has_no_flicker():
    frequency = np.logspace(-1, 6, 36)
    white, flicker, exponent, worst = nz.fit_white_flicker(frequency, np.full(36, 7e-9))
    assert (white, flicker, exponent) == (pytest.approx(7e-9), 0.0, 1.0)
    assert worst < 1e-6


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "length"])
def test_fit_refuses_a_garbled_density(garble):
    frequency = np.logspace(-1, 6, 36)
    values = nz.density(frequency, 5e-9, 1e-15)
    if garble == "nan":
        values[4] = np.nan
    elif garble == "negative":
        values[4] = -values[4]
    elif garble == "short":
        frequency, values = frequency[:3], values[:3]
    else:
        values = values[:-1]
    with pytest.raises(ModelError):
        nz.fit_white_flicker(frequency, values)


def test_shares_add_up_and_follow_the_power():
    shares = nz.shares_pct({"core": 3.0, "summing": 4.0})
    assert shares == {"core": pytest.approx(36.0), "summing": pytest.approx(64.0)}


# Loop relations

def test_closed_loop_gain_and_its_error_parts():
    ratio, beta, t0 = 1.001, 0.02, 1e4
    gain = amp.closed_loop_gain(ratio, beta, t0)
    assert gain == pytest.approx(50.05 * 1e4 / (1 + 1e4))
    assert amp.gain_error_pct(gain) == pytest.approx(100 * (1.001 * 1e4 / 10001 - 1))
    parts = amp.gain_error_parts_pct(ratio, beta, t0)
    assert parts["gm_ratio"] == pytest.approx(0.1)
    assert parts["loop"] == pytest.approx(-0.009999, rel=1e-3)
    assert parts["divider"] == pytest.approx(0.0, abs=1e-12)


def test_a_loop_of_the_wrong_sign_is_refused():
    g_in, g_fb = -0.7e-3, 0.7e-3
    assert amp.gm_ratio(g_in, g_fb) == pytest.approx(1.0)
    with pytest.raises(ModelError):
        amp.closed_loop_gain(amp.gm_ratio(g_in, -g_fb), 0.02, 1e4)


def test_transconductance_signs():
    assert amp.gm1(-0.36e-3, 0.36e-3) == pytest.approx(0.72e-3)
    assert amp.gm2(0.36e-3, -0.36e-3) == pytest.approx(0.72e-3)
    assert amp.gm1(0.36e-3, -0.36e-3) < 0


def test_loop_gain_and_crossover():
    assert amp.loop_gain(0.02, -0.7e-3, 1e7, -40) == pytest.approx(5600)
    assert amp.crossover(0.02, 0.7e-3, 6e-12) == pytest.approx(0.02 * 0.7e-3 / (2 * math.pi * 6e-12))
    with pytest.raises(ModelError):
        amp.crossover(0.02, 0.7e-3, 0.0)


def test_offset_carries_the_sign_of_the_y_current():
    g_in = -0.7e-3
    current = amp.offset_current(5e-8, 0.98, -0.98, 242e-6, 242e-6, 242e-6)
    assert amp.input_referred(current, g_in) == pytest.approx(-5e-8 / 0.7e-3)
    current = amp.offset_current(-5e-8, 0.98, -0.98, 242e-6, 242e-6, 242e-6)
    assert amp.input_referred(current, g_in) == pytest.approx(5e-8 / 0.7e-3)

    # the core's own imbalance through the stage's gains
    current = amp.offset_current(0.0, 0.98, -0.98, 242.1e-6, 241.9e-6, 242e-6)
    assert current == pytest.approx(0.98 * 0.2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_cmrr_takes_the_offset_span_in_either_order(order):
    vcm = np.linspace(-0.1, 1.5, 17)[::order]
    vos = (1e-6 + 16e-6 * (vcm + 0.1) / 1.6)
    assert amp.cmrr_from_sweep(vcm, vos) == pytest.approx(20 * math.log10(1.6 / 16e-6))
    bumped = vos.copy()
    bumped[8] += 40e-6  # now 49 uV, against 1 uV at the low end
    assert amp.cmrr_from_sweep(vcm, bumped) == pytest.approx(20 * math.log10(1.6 / 48e-6))


def test_output_error():
    assert amp.output_error(10e-3, 0.1, 1e-4) == pytest.approx(50 * (1e-5 + 1e-4))
    assert amp.output_error(10e-3, -0.1, -1e-4) == pytest.approx(-50 * (1e-5 + 1e-4))


# Sizes and mismatch

# the bottom unit is two pairs in parallel, each pair half a unit with a variance of 1/8
@pytest.mark.parametrize("gain, units_r3, units_r4, variance_r3, variance_r4", [
    (20, 95, 5, 95, 4 + 2 / 8), (50, 98, 2, 98, 1 + 2 / 8), (100, 99, 1, 99, 2 / 8),
    (200, 99.5, 0.5, 99 + 1 / 8, 1 / 8)])
def test_divider_units_from_the_cell(gain, units_r3, units_r4, variance_r3, variance_r4):
    divider = cells.divider_units(gain)
    assert (divider.units_r3, divider.units_r4) == (units_r3, units_r4)
    assert (divider.variance_r3, divider.variance_r4) == (pytest.approx(variance_r3), pytest.approx(variance_r4))
    assert (divider.unit.w, divider.unit.l) == (4.0, 15.15)


def test_divider_walk_takes_parallel_resistors_as_a_fraction_of_a_unit(tmp_path):
    unit = "VSS rppd w=4u l=15.15u b=0"
    (tmp_path / "divider.spice").write_text(f"""\
.subckt divider SENSE REF FBP VDD VSS
XRA N1 REF {unit}
XRB REF N1 {unit}
XRC N1 REF {unit}
XR2 N2 N1 {unit}
XR3 SENSE N2 {unit}
XMG N1 S7 FBP VSS sg13_hv_nmos w=20u l=0.45u
.ends divider
""")
    divider = cells.divider_units(7, tmp_path)
    assert (divider.units_r3, divider.units_r4) == (2, pytest.approx(1 / 3))
    assert (divider.variance_r3, divider.variance_r4) == (2, pytest.approx(1 / 27))


def test_divider_without_its_switch_is_refused(tmp_path):
    text = (ROOT / "cells" / "divider.spice").read_text()
    (tmp_path / "divider.spice").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("XMG50N")))
    with pytest.raises(ModelError):
        cells.divider_units(50, tmp_path)
    assert cells.divider_units(100, tmp_path).units_r4 == 1


def test_miller_banks_from_the_cell():
    banks = {bank.node: bank for bank in cells.miller_banks()}
    assert banks["Y"].gate is None
    assert set(banks) == {"Y", "YC1", "YC2", "YC3"}
    for node in ("YC1", "YC2", "YC3"):
        assert banks[node].gate not in (None, "VSS", "VDD")
        assert all(c.model == "cap_cmim" for c in banks[node].capacitors)


def test_miller_capacitance_takes_the_banks_whose_switch_is_on():
    banks = cells.miller_banks()
    values = {"Y": 1.5e-12, "YC1": 1.5e-12, "YC2": 3e-12, "YC3": 13.5e-12}
    text = "vdd_level = 3.3\n" + "".join(f"cm_{node.lower()} = {value}\n" for node, value in values.items())
    gates = "gate_yc1 = 3.3\ngate_yc2 = 3.29\ngate_yc3 = 1e-9\n"
    assert blocks.miller_capacitance(text + gates, banks) == pytest.approx(6e-12)
    with pytest.raises(ModelError, match="YC3"):
        blocks.miller_capacitance(text + gates.replace("1e-9", "1.6"), banks)
    with pytest.raises(ModelError, match="YC2"):
        blocks.miller_capacitance(text + "gate_yc1 = 0\ngate_yc3 = 0\n", banks)


def test_sizes_and_kit_sigmas():
    pair = cells.device("gm_core", "XM1P")
    assert (pair.w, pair.l, pair.ng) == (2400.0, 6.0, 120)
    assert mismatch.sigma_vth(pair) == pytest.approx(4.5e-3 / 120)
    sink = cells.device("summing_stage", "XMSA")
    assert mismatch.sigma_vth(sink) == pytest.approx(7e-3 / math.sqrt(8640 * 2.8))
    resistor = cells.device("summing_stage", "XRSA")
    sheet = 1.5e-2 / math.sqrt(32 * 30.6)
    edges = math.hypot(0.01 / math.sqrt(30.6) / 32, 0.01 / math.sqrt(32) / 30.6)
    assert mismatch.sigma_resistor(resistor) == pytest.approx(math.hypot(sheet, edges))
    assert mismatch.sigma_beta(pair) == pytest.approx(4e-3 / 120)
    with pytest.raises(ModelError):
        mismatch.sigma_resistor(pair)
    with pytest.raises(ModelError):
        cells.device("gm_core", "XNOSUCH")


def test_current_sigma_of_one_instance_and_of_drawn_fingers():
    sink = cells.device("summing_stage", "XMSA")
    alone = mismatch.sigma_current(sink)
    assert alone == pytest.approx(math.sqrt((5e-3 / math.sqrt(8640 * 2.8)) ** 2 + (3e-3 / 8640) ** 2
                                            + (3e-3 / 2.8) ** 2))
    drawn = mismatch.sigma_current(sink, instances=432)
    assert drawn == pytest.approx(math.sqrt((5e-3 / math.sqrt(8640 * 2.8)) ** 2 + (3e-3 / 20) ** 2 / 432
                                            + (3e-3 / 2.8) ** 2 / 432))
    assert drawn < alone / 5


def test_drawn_instances_from_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((ROOT / "cells" / "gm_core.spice").read_text())
    assert cells.drawn_instances(schematic, "gm_core", "XM1P") == 1

    # an extraction: one device a finger
    fingers = "".join(f"X{index} XA INP S1P TAIL1 sg13_hv_pmos w=20u l=6u\n" for index in range(744))
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(f".subckt gm_core VDD VSS INP INN FBP REF XA XB VBP\n{fingers}.ends\n")
    assert cells.drawn_instances(extracted, "gm_core", "XM1P") == 120
    assert cells.drawn_instances(extracted, "gm_core", "XMT1") == 48

    with pytest.raises(ModelError):
        cells.drawn_instances(extracted, "summing_stage", "XMSA")

    # the project's netlist: one device a drawn transistor
    joined = "".join(f"XM1P_{index} XA INP S1P TAIL1 sg13_hv_pmos w=300u l=6u ng=15\n" for index in range(1, 9))
    joined += "XMT1 TAIL1 VBP VDD VDD sg13_hv_pmos w=960u l=4u ng=48\n"
    extracted.write_text(f".subckt gm_core VDD VSS INP INN FBP REF XA XB VBP\n{joined}.ends\n")
    assert cells.drawn_instances(extracted, "gm_core", "XM1P") == 8
    assert cells.drawn_instances(extracted, "gm_core", "XMT1") == 1


def test_divider_gain_sigma():
    unit = 1e-3
    string = cells.Divider(98, 2, 98, 2, None)
    expected = 0.98 * unit * math.sqrt(1 / 98 + 1 / 2)
    assert mismatch.divider_gain_sigma(string, unit) == pytest.approx(expected)
    assert mismatch.divider_gain_sigma(cells.Divider(95, 5, 95, 5, None), unit) < expected

    # the cell's split bottom unit: four resistors, two pairs in parallel
    split = cells.Divider(99, 1, 99, 0.25, None)
    assert mismatch.divider_gain_sigma(split, unit) == pytest.approx(0.99 * unit * math.sqrt(1 / 99 + 1 / 4))


def test_lengths_with_units():
    assert cells.microns("4u") == 4.0
    assert cells.microns("15.15u") == 15.15
    assert cells.microns("450n") == pytest.approx(0.45)
    assert cells.microns("2e-6") == pytest.approx(2.0)
    with pytest.raises(ModelError):
        cells.microns("4x")


# Printed figures

def test_printed_figures():
    text = "a_xa = 9.7e-01\nnoise\ng_y = -8.4e-08\n"
    assert printed(text, "a_xa", "g_y") == [pytest.approx(0.97), pytest.approx(-8.4e-8)]


@pytest.mark.parametrize("text", ["", "a_xa = 1\na_xa = 2\n", "a_xa = nan\n", "a_xa = x1\n"])
def test_printed_figure_missing_twice_or_garbled(text):
    with pytest.raises(ModelError):
        printed(text, "a_xa")


# Block runs and ngspice's log

@pytest.mark.parametrize("log, falls_back", [("fallback.log", True), ("stepping.log", False)])
def test_block_run_refuses_a_transient_operating_point(tmp_path, monkeypatch, log, falls_back):
    # ngspice's output is replayed from a recorded run of tests/cases
    recorded = (ROOT / "tests" / "cases" / log).read_text()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    deck = Deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    monkeypatch.setattr("model.spice.subprocess.run",
                        lambda argv, **options: subprocess.CompletedProcess(argv, 0, recorded, ""))
    if falls_back:
        with pytest.raises(ModelError, match="transient"):
            deck.run("block", "a block", 27.0, "op")
    else:
        assert deck.run("block", "a block", 27.0, "op") == recorded
    assert (tmp_path / "block.log").read_text() == recorded


# The bench on synthetic block tables

FREQUENCY = np.logspace(-1, 6, 36)
G_IN = -(0.98 * 0.36e-3 + 0.98 * 0.36e-3)
CORE_WHITE, SUMMING_WHITE, DIVIDER_WHITE = 10e-9, 12e-9, 6e-9
MILLER = {"Y": 1.5e-12, "YC1": 1.5e-12, "YC2": 3e-12, "YC3": 13.5e-12}
BANKS_ON = {20: {"YC1", "YC2", "YC3"}, 50: {"YC1", "YC2"}, 100: {"YC1"}, 200: set()}


def tap_resistance(gain):
    units = 100 / gain
    return 1e3 * units * (100 - units) / 100


def divider_white(gain):
    # the tap's thermal noise, 6 nV/rtHz at gain 50
    return DIVIDER_WHITE * math.sqrt(tap_resistance(gain) / tap_resistance(50))


class SyntheticDeck(Deck):
    """Writes the tables and prints the figures that each block run would."""

    def __init__(self, folder, garble=None, i_summing=5e-8):
        self.folder = Path(folder)
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text()
                                        for cell in ("gm_core", "summing_stage")))
        self.garble = garble
        self.i_summing = i_summing
        self.runs = []

    def run(self, name, title, temp, body):
        self.runs.append(name)
        kind, _, tag = name.partition("_")
        if name.startswith("core_op"):
            kind, tag = "core_op", name[len("core_op_"):]
        gain = int(tag.split("_")[0][1:]) if kind in ("stage", "amplifier") else None
        table = lambda file, names, columns: write_table(self.folder / file, names, columns)
        text = ""
        if kind == "stage":
            sense = np.array([0.5, 1.0, 1.5])
            table(f"divider_{tag}.dat", ["v-sweep", "fbp"], [sense, 1.0 + (sense - 1.0) / gain])
            if "dc VY" in body:
                y = np.linspace(1.0, 1.02, 41)
                table(f"stage_{tag}.dat", ["v-sweep", "out"], [y, 1.0 - 40 * (y - 1.01)])
            table(f"divider_noise_{tag}.dat", ["frequency", "onoise_spectrum"],
                  [FREQUENCY, np.full(FREQUENCY.size, divider_white(gain))])
            text = f"vbp = 2.0\nrth = {tap_resistance(gain)}\nvdd_level = 3.3\n"
            text += "".join(f"cm_{node.lower()} = {value}\n" for node, value in MILLER.items())
            text += "".join(f"gate_{node.lower()} = {3.3 if node in BANKS_ON[gain] else 0.0}\n"
                            for node in MILLER if node != "Y")
        elif kind == "core_op":
            table(f"core_op_{tag}.dat", ["v-sweep", "ia", "ib"], [[0.0], [242e-6], [242e-6]])
        elif kind == "summing":
            step = np.array([0.0, 1e-3])
            columns = [step, [self.i_summing] * 2, [0.25] * 2, [0.252] * 2, [270e-6, 271.8e-6], [0.07] * 2]
            names = ["v-sweep", "iy", "xa", "xb", "isink", "vsink"]
            if self.garble == "summing_column":
                names, columns = names[:-1], columns[:-1]
            table(f"summing_{tag}.dat", names, columns)
            table(f"mirror_{tag}.dat", ["v-sweep", "imirror"], [step, [30e-6, 29.5e-6]])
            flicker = SUMMING_WHITE ** 2 * 1e3
            table(f"summing_noise_{tag}.dat", ["frequency", "onoise_spectrum"],
                  [FREQUENCY, abs(G_IN) * nz.density(FREQUENCY, SUMMING_WHITE, flicker)])
            text = "a_xa = 0.98\na_xb = -0.98\ng_y = -1e-7\n"
        elif kind == "core":
            vd = np.array([-0.01, 0.0, 0.01])
            flat = np.ones(3)
            table(f"core_t1_{tag}.dat", ["v-sweep", "ia", "ib", "tail1", "s1p", "tail2", "s2f"],
                  [vd, 242e-6 - 0.36e-3 * vd, 242e-6 + 0.36e-3 * vd,
                   0.8 * flat, 0.77 * flat, 1.9 * flat, 1.87 * flat])
            table(f"core_t2_{tag}.dat", ["v-sweep", "ia", "ib"],
                  [vd, 242e-6 + 0.36036e-3 * vd, 242e-6 - 0.36036e-3 * vd])
            vcm = np.linspace(-0.1, 1.5, 17)
            x = (vcm + 0.1) / 1.6
            table(f"core_cm_{tag}.dat", ["v-sweep", "ia", "ib"], [vcm, 242e-6 - 1e-6 * x, 242e-6 - 1.001e-6 * x])
            table(f"core_vbp_{tag}.dat", ["v-sweep", "ia", "ib"],
                  [vd, 240e-6 - 0.358e-3 * vd, 240e-6 + 0.358e-3 * vd])
            noise = abs(G_IN) * nz.density(FREQUENCY, CORE_WHITE, CORE_WHITE ** 2 * 2e3 ** 1.1, 1.1)
            if self.garble == "core_noise_nan":
                noise[5] = np.nan
            table(f"core_noise_{tag}.dat", ["frequency", "onoise_spectrum"], [FREQUENCY, noise])
        elif kind == "amplifier":
            table(f"amp_noise_{tag}.dat", ["frequency", "inoise_spectrum"], [FREQUENCY, self.transistors(gain)])
            loop_frequency = np.logspace(-1, 9, 101)
            loop = 5600 / (1 + 1j * loop_frequency / 50) / (1 + 1j * loop_frequency / 5e6)
            table(f"amp_loop_{tag}.dat", ["frequency", "t"], [loop_frequency, loop])
            text = "vos_tr = -7e-05\n"
        else:
            raise AssertionError(f"no synthetic run {name}")
        return text

    @staticmethod
    def transistors(gain=50):
        return nz.combined([nz.density(FREQUENCY, CORE_WHITE, CORE_WHITE ** 2 * 2e3 ** 1.1, 1.1),
                            nz.density(FREQUENCY, SUMMING_WHITE, SUMMING_WHITE ** 2 * 1e3),
                            np.full(FREQUENCY.size, divider_white(gain) * 0.72036 / 0.72) * 1.05])


def test_budget_from_synthetic_blocks(tmp_path):
    result_blocks = blocks.run_blocks(SyntheticDeck(tmp_path), 27.0, 50, noise=True)
    result = budget.budget(result_blocks)

    g_fb = 0.98 * 0.36036e-3 * 2
    assert result["g_in"] == pytest.approx(G_IN)
    assert result["g_fb"] == pytest.approx(g_fb)
    assert result["gm_ratio"] == pytest.approx(0.72 / 0.72072)
    assert result["beta"] == pytest.approx(0.02)
    t0 = 0.02 * g_fb * 1e7 * 40
    assert result["t0"] == pytest.approx(t0, rel=1e-6)
    gain = 0.72 / 0.72072 / 0.02 * t0 / (1 + t0)
    assert result["gain_error"] == pytest.approx(100 * (gain / 50 - 1), rel=1e-6)

    # inputs at 0 V: 1/16 of the way up the common-mode sweep
    core_current = 0.98 * (-1e-6 / 16) - 0.98 * (-1.001e-6 / 16)
    assert result["vos"] == pytest.approx((5e-8 + core_current) / G_IN, rel=1e-6)
    assert result["vos"] < 0
    assert result["vos_summing"] == pytest.approx(5e-8 / G_IN)
    span = abs(0.98 * 1e-6 - 0.98 * 1.001e-6) / abs(G_IN)
    assert result["cmrr"] == pytest.approx(20 * math.log10(1.6 / span), rel=1e-6)


def test_budget_offset_follows_the_summing_current_sign(tmp_path):
    result_blocks = blocks.run_blocks(SyntheticDeck(tmp_path, i_summing=-5e-8), 27.0, 50, noise=False)
    assert budget.budget(result_blocks)["vos"] > 0


def test_noise_model_refers_each_block_to_the_input(tmp_path):
    result_blocks = blocks.run_blocks(SyntheticDeck(tmp_path), 27.0, 50, noise=True)
    fits = budget.noise_model(result_blocks)
    assert fits["core"]["white"] == pytest.approx(CORE_WHITE, rel=1e-3)
    assert fits["core"]["exponent"] == pytest.approx(1.1, abs=1e-3)
    assert fits["summing"]["white"] == pytest.approx(SUMMING_WHITE, rel=1e-3)
    assert fits["divider"]["white"] == pytest.approx(DIVIDER_WHITE * 0.72072 / 0.72, rel=1e-6)
    assert fits["divider"]["flicker"] == 0.0


def test_noise_model_needs_every_block(tmp_path):
    result_blocks = blocks.run_blocks(SyntheticDeck(tmp_path), 27.0, 50, noise=True)
    del result_blocks.noise["summing"]
    with pytest.raises(ModelError):
        budget.noise_model(result_blocks)


@pytest.mark.parametrize("gain, miller", [(20, 19.5e-12), (100, 3e-12), (200, 1.5e-12)])
def test_blocks_at_another_gain_run_the_stage_alone(tmp_path, gain, miller):
    deck = SyntheticDeck(tmp_path)
    nominal = blocks.run_blocks(deck, 27.0, 50, noise=True)
    assert nominal.cm == pytest.approx(6e-12)
    deck.runs.clear()
    other = blocks.at_gain(deck, nominal, gain)
    assert deck.runs == [f"stage_g{gain}_27"]
    assert (other.gain, other.cm, other.beta) == (gain, pytest.approx(miller), pytest.approx(1 / gain))
    assert other.noise["core"] is nominal.noise["core"]
    assert other.noise["divider"][1][0] == pytest.approx(divider_white(gain))

    result = budget.budget(other)
    g_fb = 0.98 * 0.36036e-3 * 2
    t0 = g_fb / gain * 1e7 * 40
    closed = 0.72 / 0.72072 * gain * t0 / (1 + t0)
    assert result["gain_error"] == pytest.approx(100 * (closed / gain - 1), rel=1e-6)
    assert result["fc"] == pytest.approx(g_fb / gain / (2 * math.pi * miller))


def test_figure_names_at_another_gain():
    assert bench.suffixed("noise_error_pct", 100) == "noise_error_g100_pct"
    assert bench.suffixed("en_10k_tr_nv", 200) == "en_10k_tr_g200_nv"
    assert bench.suffixed("fc_khz", 20) == "fc_g20_khz"
    assert bench.suffixed("divider_ratio", 100) == "divider_ratio_g100"


def run_main(tmp_path, monkeypatch, capsys, deck):
    monkeypatch.setattr(bench, "environment", lambda: (deck, 27.0))
    monkeypatch.setattr(bench, "TEMPS", (-40.0, 27.0, 125.0))
    code = bench.main()
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, captured.err


def test_main_prints_every_figure_once_and_writes_the_tables(tmp_path, monkeypatch, capsys):
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, SyntheticDeck(tmp_path))
    assert code == 0, error
    assert figures["en_10k_nv"] == pytest.approx(1e9 * math.sqrt(
        CORE_WHITE ** 2 * (1 + (2e3 / 1e4) ** 1.1) + SUMMING_WHITE ** 2 * 1.1
        + (DIVIDER_WHITE * 0.72072 / 0.72) ** 2), rel=1e-3)
    # the transistors' divider reads 5 % high, so the model is low by a known amount
    tr = SyntheticDeck.transistors()[np.argmin(abs(FREQUENCY - 1e4))]
    assert figures["en_10k_tr_nv"] == pytest.approx(1e9 * tr, rel=1e-5)
    assert figures["noise_error_pct"] == pytest.approx(
        100 * abs(figures["en_10k_nv"] - figures["en_10k_tr_nv"]) / figures["en_10k_tr_nv"], abs=1e-3)
    assert 0.5 < figures["noise_error_pct"] < 5
    assert figures["t0_tr_db"] == pytest.approx(20 * math.log10(5600), abs=0.01)
    assert sum(figures[f"share_{name}_pct"] for name in ("core", "summing", "divider")) == pytest.approx(100)

    noise_table = (tmp_path / "model_noise.dat").read_text().splitlines()
    assert noise_table[0].split()[:2] == ["frequency", "en_nv"]
    assert len(noise_table) == 1 + FREQUENCY.size
    budget_table = (tmp_path / "model_budget.dat").read_text().splitlines()
    assert budget_table[0].split()[:7] == ["temp", "gain_error_pct", "gain_error_sigma_pct", "vos_sys_mv",
                                           "vos_sigma_mv", "cmrr_db", "out_error_mv"]
    assert [float(row.split()[0]) for row in budget_table[1:]] == [-40.0, 27.0, 125.0]


def test_main_prints_the_gain_figures_at_every_other_gain(tmp_path, monkeypatch, capsys):
    deck = SyntheticDeck(tmp_path)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, deck)
    assert code == 0, error

    others = [gain for gain in decks.PINS if gain != 50]
    names = [name for name in figures if not re.search(r"_g\d+(_|$)", name)]
    assert set(figures) == set(names) | {bench.suffixed(name, gain) for name in bench.BY_GAIN for gain in others}
    assert set(bench.BY_GAIN) <= set(names)
    for gain in others:
        tr = SyntheticDeck.transistors(gain)[np.argmin(abs(FREQUENCY - 1e4))]
        assert figures[f"en_10k_tr_g{gain}_nv"] == pytest.approx(1e9 * tr, rel=1e-5)
        assert 0.1 < figures[f"noise_error_g{gain}_pct"] < 5
        assert figures[f"divider_ratio_g{gain}"] == pytest.approx(1 / gain)
        assert figures[f"vos_tr_g{gain}_mv"] == pytest.approx(-7e-2)
        assert (tmp_path / f"model_noise_g{gain}.dat").is_file()
    g_fb = 0.98 * 0.36036e-3 * 2
    assert figures["fc_g20_khz"] == pytest.approx(g_fb / 20 / (2 * math.pi * 19.5e-12) / 1e3, rel=1e-5)
    assert figures["share_divider_g200_pct"] < figures["share_divider_pct"] < figures["share_divider_g20_pct"]

    # the core and the summing stage run at gain 50 alone
    assert sum(name.startswith("core_op") for name in deck.runs) == 3
    assert sorted(name for name in deck.runs if name.startswith("stage")) == sorted(
        ["stage_g50_m40", "stage_g50_27", "stage_g50_125", "stage_g20_27", "stage_g100_27", "stage_g200_27"])
    assert sorted(name for name in deck.runs if name.startswith("amplifier")) == sorted(
        f"amplifier_g{gain}" for gain in decks.PINS)


@pytest.mark.parametrize("garble", ["summing_column", "core_noise_nan"])
def test_main_fails_on_a_garbled_block_table(tmp_path, monkeypatch, capsys, garble):
    code, figures, error = run_main(tmp_path, monkeypatch, capsys, SyntheticDeck(tmp_path, garble=garble))
    assert code == 1
    assert figures == {}
    assert error.startswith("model:")


def test_main_fails_on_a_missing_block_table(tmp_path, monkeypatch, capsys):
    class Missing(SyntheticDeck):
        def run(self, name, title, temp, body):
            text = super().run(name, title, temp, body)
            if name.startswith("summing"):
                (self.folder / f"mirror_{name.split('_')[1]}.dat").unlink()
            return text

    code, figures, error = run_main(tmp_path, monkeypatch, capsys, Missing(tmp_path))
    assert code == 1
    assert figures == {}
    assert "mirror" in error


def test_environment_must_name_the_run(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        bench.environment()


def test_ngspice_failure_in_the_log_fails_the_run(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector ia'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{shutil.os.environ['PATH']}")
    deck = Deck(tmp_path, header, netlist)
    with pytest.raises(ModelError, match="ngspice failed"):
        deck.run("stage_27", "title", 27.0, "V1 a 0 1")
    assert (tmp_path / "stage_27.sp").read_text().startswith("* title\n.include")
