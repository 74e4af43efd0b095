import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CLEAN_LOG = CASES / "stepping.log"
FALLBACK_LOG = CASES / "fallback.log"

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


# wrdata layout

def write_table(path, names, columns):
    header_names = []
    fields = []
    for name, values in zip(names, columns):
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header_names += [name, name]
            fields += [values.real, values.imag]
        else:
            header_names.append(name)
            fields.append(values)
    lines = ["".join(f" {name:<15}" for name in header_names)]
    for row in zip(*fields):
        lines.append("".join(f"{value: .12e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def run(kind, folder, *options, capsys):
    # ngspice's log beside the tables, as in a run's folder
    if folder.is_dir() and not (folder / "run.log").exists():
        shutil.copy(CLEAN_LOG, folder / "run.log")
    code = measure.main([kind, "--dir", str(folder), *options])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def expect_failure(kind, folder, *options, capsys):
    code, figures, error = run(kind, folder, *options, capsys=capsys)
    assert code == 1
    assert figures == {}
    assert error.strip()


# Synthetic benches

def function_table(folder, gain=-50.0, shift_deg=10.0, periods=5.3, amplitude=0.01):
    frequency = 1000.0
    # uneven steps, as the transient solver takes them
    steps = 1e-6 * (1.0 + 0.5 * np.sin(np.arange(6000) * 0.37) ** 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / frequency]
    phase = 2 * np.pi * frequency * time
    vin = amplitude * np.sin(phase)
    vout = (0.02 + gain * amplitude * np.sin(phase + math.radians(shift_deg))
            + 0.003 * np.sin(3 * phase))
    write_table(folder / "function.dat", ["time", "vout", "vin"], [time, vout, vin])


def gain_table(folder, name, slope):
    vin = np.linspace(-0.02, 0.02, 41)
    vout = slope * vin + 1e-3 * np.sin(50 * vin) ** 2
    write_table(folder / f"gain_{name}.dat", ["v-sweep", "vin", "vout"], [vin, vin, vout])


def cmrr_table(folder, response=8e-3):
    vcm = np.linspace(-0.1, 1.5, 33)
    vout = 1.0 + response * ((vcm + 0.1) / 1.6) ** 2
    write_table(folder / "cmrr.dat", ["v-sweep", "vcm", "vout"], [vcm, vcm, vout])
    cmrr_ac_table(folder)


def cmrr_ends_table(folder, low_slope, high_slope, vcm=None):
    # one slope over each end's 50 mV window and a gentle one between them
    if vcm is None:
        vcm = np.linspace(-0.1, 1.5, 33)
    middle = (vcm[1:] + vcm[:-1]) / 2
    slope = np.where(middle < -0.05, low_slope, np.where(middle > 1.45, high_slope, 2e-6))
    vout = 0.3e-3 + np.concatenate(([0.0], np.cumsum(slope * np.diff(vcm))))
    write_table(folder / "cmrr.dat", ["v-sweep", "vcm", "vout"], [vcm, vcm, vout])
    cmrr_ac_table(folder)


CMRR_FREQUENCY = [1e3, 1e4]


def cmrr_ac_table(folder, common=(5e-4, 5e-3), differential=(49.9, 49.7), frequency=CMRR_FREQUENCY):
    # magnitudes at each frequency, with phases as an AC analysis gives them
    steps = np.arange(len(frequency))
    common = np.asarray(common) * np.exp(1j * np.radians(170.0 - 50.0 * steps))
    differential = np.asarray(differential) * np.exp(-1j * np.radians(3.0 * steps))
    write_table(folder / "cmrr_ac.dat", ["frequency", "vout_cm", "vout_dm"],
                [np.asarray(frequency, dtype=float), common, differential])


def two_pole(frequency, dc_gain, pole1_hz, pole2_hz):
    s = 2j * np.pi * frequency
    return dc_gain / (s / (2 * np.pi * pole1_hz) + 1) / (s / (2 * np.pi * pole2_hz) + 1)


def two_pole_margin(dc_gain, pole1_hz, pole2_hz):
    # |T| = 1 solved as a quadratic in the square of the crossover frequency
    a = 1 / (pole1_hz * pole2_hz) ** 2
    b = 1 / pole1_hz ** 2 + 1 / pole2_hz ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1_hz) + math.atan(crossover / pole2_hz))
    return margin, crossover


LOOP_FREQUENCY = np.logspace(0, 9, 9 * 100 + 1)


def level_columns(count, out_dc, out_set):
    return [np.full(count, out_dc), np.full(count, out_set)]


def loop_table(folder, name, dc_gain=1000.0, pole1_hz=100.0, pole2_hz=1e6, out_dc=1.0, out_set=1.0):
    loop_gain = two_pole(LOOP_FREQUENCY, dc_gain, pole1_hz, pole2_hz)
    write_table(folder / f"loop_{name}.dat", ["frequency", "T", "out_dc", "out_set"],
                [LOOP_FREQUENCY, loop_gain, *level_columns(LOOP_FREQUENCY.size, out_dc, out_set)])


AC_FREQUENCY = np.logspace(2, 8, 6 * 40 + 1)


def ac_table(folder, name="ref", pole_hz=150e3, gain=50.0, out_dc=1.0, out_set=1.0):
    vout = gain / (1 + 1j * AC_FREQUENCY / pole_hz)
    write_table(folder / f"ac_{name}.dat", ["frequency", "vout", "out_dc", "out_set"],
                [AC_FREQUENCY, vout, *level_columns(AC_FREQUENCY.size, out_dc, out_set)])


def startup_table(folder, name="g50", tau=10e-6, final=1.5, ref=1.0, start=0.2):
    time = np.arange(0, 500e-6 + 1e-12, 0.1e-6)
    ramp_end = 50e-6
    vref = np.clip(time / ramp_end, 0, 1) * ref
    vout = np.where(time < ramp_end, start * time / ramp_end,
                    final - (final - start) * np.exp(-(time - ramp_end) / tau))
    write_table(folder / f"startup_{name}.dat", ["time", "vout", "vref"], [time, vout, vref])


SWING_CENTRE = 0.5
SWING_WIDTH = 0.4


def swing_table(folder, gain=50.0):
    # tanh compression below SWING_CENTRE and a straight line above it
    centre = 0.01
    vin = np.linspace(centre - 3 * SWING_WIDTH / gain, centre + 0.7 / gain, 4001)
    x = gain * (vin - centre)
    vout = SWING_CENTRE + np.where(x < 0, SWING_WIDTH * np.tanh(x / SWING_WIDTH), x)
    write_table(folder / "swing.dat", ["v-sweep", "vin", "vout"], [vin, vin, vout])


def cmdepth_table(folder, levels, gains, vcm=None):
    # piecewise-linear gain over the common mode, with an offset that moves
    # with it and an 8 mV step that is not centred on zero
    if vcm is None:
        vcm = -np.arange(141) * 5e-3
    gain = np.interp(-vcm, -np.asarray(levels), gains)
    offset = 0.02 + 0.3 * vcm ** 2
    vin_pos = np.full_like(vcm, 5e-3)
    vin_neg = np.full_like(vcm, -3e-3)
    write_table(folder / "cmdepth.dat", ["v-sweep", "vcm", "vin_pos", "vout_pos", "vin_neg", "vout_neg"],
                [vcm, vcm, vin_pos, offset + gain * vin_pos, vin_neg, offset + gain * vin_neg])



# One bank's node and YP at rest, then at their lowest at 1 us and their
# highest at 2 us; the other two banks' nodes stay at the bank's rest level
PARK_YC = (1.40, 1.30, 1.55)
PARK_YP = (1.45, 1.35, 1.50)
PARK_NAMES = ["yc1", "yc2", "yc3", "yp"]


def park_columns(time, yc=PARK_YC, yp=PARK_YP, bank=1):
    knots = [0.0, 0.5e-6, 1e-6, 1.5e-6, 2e-6, 2.5e-6]
    moving, park = (np.interp(time, knots, [rest, rest, low, rest, high, rest]) for rest, low, high in (yc, yp))
    banks = [moving if index == bank else np.full_like(time, yc[0]) for index in (1, 2, 3)]
    return [*banks, park]


SWITCH_EDGES = (0.25e-3, 0.75e-3)
SWITCH_RAMP = 20e-9


def switch_table(folder, taus=(0.4e-6, 0.8e-6), kicks=(1.0, 1.0), start_high=False,
                 gains=(50.0, 20.0), supply=3.3, edges=SWITCH_EDGES, name="sine", dc=None,
                 vos=(0.0, 0.0), vdd=3.3, yc=PARK_YC, yp=PARK_YP, g1=0.0, bank=1):
    # 1 us steps, 10 ns steps for 20 us after each edge, and each edge's middle
    time = [np.arange(0, 1.25e-3, 1e-6)]
    for edge in edges:
        time += [np.arange(edge, edge + 20e-6, 10e-9), [edge + SWITCH_RAMP / 2]]
    time = np.unique(np.concatenate(time))

    # G0 toggles through linear edges with G1 held; the gain follows it with an exponential
    # tail that starts at the edge's middle. The tail starts kick times the jump
    # away from the new level, so a kick above 1 goes past the old level and a
    # negative one past the new level. OUT sits at gain (vin + vos), with the
    # first input offset before the first edge and the second after it.
    if dc is None:
        vin = 0.01 * np.sin(2 * np.pi * 1000 * time)
    else:
        vin = np.full_like(time, dc)
    gain_low, gain_high = gains
    high = start_high
    g0 = np.full_like(time, supply if high else 0.0)
    offset = vos[0]
    vout = (gain_high if high else gain_low) * (vin + offset)
    for edge, tau, kick in zip(edges, taus, kicks):
        ramp = np.clip((time - edge) / SWITCH_RAMP, 0, 1)
        g0 = np.where(time >= edge, supply * (1 - ramp if high else ramp), g0)
        middle = edge + SWITCH_RAMP / 2
        old, new = (gain_high, gain_low) if high else (gain_low, gain_high)
        level = np.interp(middle, time, vin)
        jump = kick * (old * (level + offset) - new * (level + vos[1]))
        after = time >= middle
        tail = np.exp(-np.clip(time - middle, 0, None) / tau)
        vout = np.where(after, new * (vin + vos[1]) + jump * tail, vout)
        high = not high
        offset = vos[1]
    columns = [time, vout, vin, np.full_like(time, g1), g0, np.full_like(time, vdd),
               *park_columns(time, yc, yp, bank)]
    write_table(folder / f"switch_{name}.dat", ["time", "vout", "vin", "g1", "g0", "vsupply", *PARK_NAMES],
                columns)


# input step at 0.2 us, G0 raised 1.5 us later
AFTER_STEP_INPUT = 0.2e-6
AFTER_STEP_EDGE = 1.7e-6
AFTER_STEP_RAMP = 5e-9


def switch_after_step_table(folder, name="step_down", before=2.95 / 50, after=0.1 / 50, follow=50e-9,
                            tau=0.4e-6, kick=1.0, vos=0.0):
    # OUT follows the input step at gain 50 with the time constant follow,
    # starting at the end of its 5 ns ramp, and that tail goes on after G0
    # rises. The gain then changes as in switch_table.
    end = 7.2e-6
    middle = AFTER_STEP_EDGE + SWITCH_RAMP / 2
    time = np.unique(np.concatenate((np.arange(0, end, 10e-9),
                                     [AFTER_STEP_INPUT, AFTER_STEP_INPUT + AFTER_STEP_RAMP, middle, end])))
    vin = before + (after - before) * np.clip((time - AFTER_STEP_INPUT) / AFTER_STEP_RAMP, 0, 1)
    moving = np.clip(time - AFTER_STEP_INPUT - AFTER_STEP_RAMP, 0, None)
    follower = 50.0 * (before - after) * np.where(time > AFTER_STEP_INPUT + AFTER_STEP_RAMP,
                                                  np.exp(-moving / follow), 1.0)
    ramp = np.clip((time - AFTER_STEP_EDGE) / SWITCH_RAMP, 0, 1)
    g0 = 3.3 * ramp
    jump = kick * (50.0 - 20.0) * (after + vos)
    tail = np.exp(-np.clip(time - middle, 0, None) / tau)
    vout = np.where(time >= middle, 20.0 * (after + vos) + jump * tail, 50.0 * (after + vos)) + follower
    columns = [time, vout, vin, np.zeros_like(time), g0, np.full_like(time, 3.3), *park_columns(time)]
    write_table(folder / f"switch_{name}.dat", ["time", "vout", "vin", "g1", "g0", "vsupply", *PARK_NAMES],
                columns)


STEP_EDGE = 0.1e-6
STEP_RAMP = 5e-9
STEP_BUMP = 0.4e-6


def step_table(folder, name="floor_g50", ref=0.0, before=-1e-3, after=0.02, gain=50.0, pin=0.0,
               start=2e-4, dead=0.8e-6, rise=0.5e-6, overshoot=0.0, kick=0.0, settle_at=None,
               end=4.1e-6, drift=0.0, vdd=3.3, yc=PARK_YC, yp=PARK_YP, g1=0.0, bank=1):
    # pin is G0's level, g1 G1's
    # 10 ns steps with both ends of the input edge on the grid
    time = np.unique(np.concatenate((np.arange(0, end, 10e-9), [STEP_EDGE, STEP_EDGE + STEP_RAMP, end])))
    vin = before + (after - before) * np.clip((time - STEP_EDGE) / STEP_RAMP, 0, 1)
    target = ref + gain * after if settle_at is None else settle_at
    sign = 1.0 if target > start else -1.0

    # OUT holds for the dead time, with an optional kick the wrong way in it,
    # ramps linearly to the target, then goes past it in one half-sine bump
    since = time - (STEP_EDGE + dead)
    vout = start + (target - start) * np.clip(since / rise, 0, 1)
    moved = time - (STEP_EDGE + STEP_RAMP)
    waiting = (moved > 0) & (since < 0)
    vout -= np.where(waiting, sign * kick * np.sin(np.pi * moved / (dead - STEP_RAMP)), 0.0)
    bump = (since >= rise) & (since <= rise + STEP_BUMP)
    vout += np.where(bump, sign * overshoot * np.sin(np.pi * (since - rise) / STEP_BUMP), 0.0)
    vout += drift * (np.clip(time / STEP_EDGE, 0, 1) - 1)
    columns = [time, vout, vin, np.full_like(time, ref), np.full_like(time, g1), np.full_like(time, pin),
               np.full_like(time, vdd), *park_columns(time, yc, yp, bank)]
    write_table(folder / f"step_{name}.dat", ["time", "vout", "vin", "vref", "g1", "g0", "vsupply", *PARK_NAMES],
                columns)


def step_delay_us(dead=0.8e-6, rise=0.5e-6):
    # 10 % of the ramp after the dead time, from the middle of the input edge
    return 1e6 * (dead + 0.1 * rise - STEP_RAMP / 2)


# Simulator output

def test_read_table_ac_from_ngspice():
    names, columns = measure.read_table(CASES / "rc_ac.dat")
    assert names == ["frequency", "v(out)"]
    assert np.iscomplexobj(columns[1])
    expected = 1 / (1 + 2j * np.pi * columns[0] * 1e-3)
    assert np.allclose(columns[1], expected, rtol=1e-6)


def test_read_table_dc_and_tran_from_ngspice():
    names, columns = measure.read_table(CASES / "rc_dc.dat")
    assert names == ["v-sweep", "v(out)", "v(in)"]
    assert np.allclose(columns[1], columns[0])

    names, columns = measure.read_table(CASES / "rc_tran.dat")
    assert names == ["time", "v(out)", "v(in)"]
    assert not np.iscomplexobj(columns[1])
    assert np.allclose(columns[2], np.sin(2 * np.pi * 1000 * columns[0]), atol=1e-6)


# function

@pytest.mark.parametrize("gain, shift_deg, expected", [
    (-50.0, 10.0, -50.0),
    (50.0, 30.0, 50.0),
    (50.0, 170.0, -50.0),
    (49.2, 0.0, 49.2),
])
def test_function_gain(tmp_path, capsys, gain, shift_deg, expected):
    function_table(tmp_path, gain=gain, shift_deg=shift_deg)
    code, figures, _ = run("function", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["gain"] == pytest.approx(expected, rel=2e-3)


def test_function_needs_enough_periods(tmp_path, capsys):
    function_table(tmp_path, periods=3.5)
    expect_failure("function", tmp_path, capsys=capsys)
    code, figures, _ = run("function", tmp_path, "--periods", "3", capsys=capsys)
    assert code == 0
    assert figures["gain"] == pytest.approx(-50.0, rel=2e-3)


def test_function_without_input_fails(tmp_path, capsys):
    function_table(tmp_path, amplitude=0.0)
    expect_failure("function", tmp_path, capsys=capsys)


# gain

@pytest.mark.parametrize("first, second", [(48.5, 50.5), (50.5, 48.5)])
def test_gain_worst_file(tmp_path, capsys, first, second):
    gain_table(tmp_path, "a", first)
    gain_table(tmp_path, "b", second)
    code, figures, _ = run("gain", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["error_a_pct"] == pytest.approx(100 * abs(first / 50 - 1), rel=1e-6)
    assert figures["error_b_pct"] == pytest.approx(100 * abs(second / 50 - 1), rel=1e-6)
    assert figures["error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_gain_inverted_and_nominal(tmp_path, capsys):
    gain_table(tmp_path, "tt", -50.0)
    code, figures, _ = run("gain", tmp_path, capsys=capsys)
    assert figures["error_pct"] == pytest.approx(200.0, rel=1e-6)
    gain_table(tmp_path, "tt", 100.0)
    code, figures, _ = run("gain", tmp_path, "--nominal", "100", capsys=capsys)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)


# cmrr

def test_cmrr(tmp_path, capsys):
    cmrr_table(tmp_path, response=8e-3)
    code, figures, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cmrr_db"] == pytest.approx(80.0, abs=1e-4)
    assert figures["vout_ptp_uv"] == pytest.approx(8000.0, rel=1e-6)
    cmrr_ac_table(tmp_path, differential=(25.0, 25.0))
    code, figures, _ = run("cmrr", tmp_path, "--nominal", "25", capsys=capsys)
    assert figures["cmrr_db"] == pytest.approx(80.0 - 20 * math.log10(2), abs=1e-4)


def test_cmrr_flat_output_fails(tmp_path, capsys):
    cmrr_table(tmp_path, response=0.0)
    expect_failure("cmrr", tmp_path, capsys=capsys)


def test_cmrr_ends_of_a_curved_sweep(tmp_path, capsys):
    # 8 mV (u^2) over the range, u = (vcm + 0.1) / 1.6, at each end's 50 mV window
    cmrr_table(tmp_path, response=8e-3)
    code, figures, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    low = 8e-3 * (0.05 / 1.6) ** 2
    high = 8e-3 * (1 - (1.55 / 1.6) ** 2)
    assert figures["cmrr_low_db"] == pytest.approx(20 * math.log10(50 * 0.05 / low), abs=1e-3)
    assert figures["cmrr_high_db"] == pytest.approx(20 * math.log10(50 * 0.05 / high), abs=1e-3)


@pytest.mark.parametrize("slopes", [(5e-3, -5e-4), (-5e-4, 5e-3)])
def test_cmrr_each_end(tmp_path, capsys, slopes):
    # 80 dB at one end and 100 dB at the other, in both places
    cmrr_ends_table(tmp_path, *slopes)
    code, figures, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    low, high = (20 * math.log10(50 / abs(slope)) for slope in slopes)
    assert figures["cmrr_low_db"] == pytest.approx(low, abs=1e-4)
    assert figures["cmrr_high_db"] == pytest.approx(high, abs=1e-4)
    assert figures["cmrr_db"] > max(low, high)


def test_cmrr_ends_on_a_finer_sweep(tmp_path, capsys):
    cmrr_ends_table(tmp_path, 5e-3, 5e-4, vcm=np.linspace(-0.1, 1.5, 161))
    code, figures, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cmrr_low_db"] == pytest.approx(80.0, abs=1e-4)
    assert figures["cmrr_high_db"] == pytest.approx(100.0, abs=1e-4)

    # a 100 mV window takes in 50 mV of the gentle middle slope too
    code, figures, _ = run("cmrr", tmp_path, "--window", "0.1", capsys=capsys)
    assert code == 0
    assert figures["cmrr_low_db"] == pytest.approx(20 * math.log10(50 * 0.1 / (0.05 * (5e-3 + 2e-6))), abs=1e-3)


@pytest.mark.parametrize("vcm", [
    np.linspace(-0.09, 1.5, 33),
    np.linspace(-0.1, 1.45, 32),
    np.linspace(-0.1, 1.5, 21),
    np.linspace(1.5, -0.1, 33),
    np.insert(np.linspace(-0.1, 1.5, 33), 12, 0.5),
], ids=["starts_high", "stops_low", "coarse", "downwards", "repeated"])
def test_cmrr_sweep_without_the_windows_fails(tmp_path, capsys, vcm):
    cmrr_ends_table(tmp_path, 5e-3, 5e-4, vcm=vcm)
    expect_failure("cmrr", tmp_path, capsys=capsys)


def test_cmrr_flat_end_fails(tmp_path, capsys):
    cmrr_ends_table(tmp_path, 0.0, 5e-4)
    expect_failure("cmrr", tmp_path, capsys=capsys)


@pytest.mark.parametrize("common", [(5e-4, 5e-3), (5e-3, 5e-4)])
def test_cmrr_ac(tmp_path, capsys, common):
    # 100 dB and 80 dB against the measured gain, at either frequency
    cmrr_table(tmp_path)
    cmrr_ac_table(tmp_path, common=common, differential=(50.0, 50.0))
    code, figures, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cmrr_1k_db"] == pytest.approx(20 * math.log10(50 / common[0]), abs=1e-3)
    assert figures["cmrr_10k_db"] == pytest.approx(20 * math.log10(50 / common[1]), abs=1e-3)
    assert figures["gain_1k"] == pytest.approx(50.0, rel=1e-9)


def test_cmrr_ac_divides_by_the_measured_gain(tmp_path, capsys):
    # 46 against a nominal 50 is 0.72 dB
    cmrr_table(tmp_path)
    cmrr_ac_table(tmp_path, common=(4.6e-4, 4.6e-3), differential=(46.0, 46.0))
    code, figures, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cmrr_1k_db"] == pytest.approx(100.0, abs=1e-3)
    assert figures["cmrr_10k_db"] == pytest.approx(80.0, abs=1e-3)
    assert figures["gain_10k"] == pytest.approx(46.0, rel=1e-9)


def test_cmrr_ac_other_frequency(tmp_path, capsys):
    cmrr_table(tmp_path)
    cmrr_ac_table(tmp_path, common=(5e-4, 5e-3, 5e-2), differential=(50.0, 50.0, 48.0),
                  frequency=[1e3, 1e4, 1e5])
    code, figures, _ = run("cmrr", tmp_path, "--freq", "1e5", capsys=capsys)
    assert code == 0
    assert figures["cmrr_100k_db"] == pytest.approx(20 * math.log10(48 / 5e-2), abs=1e-3)
    assert "cmrr_1k_db" not in figures


@pytest.mark.parametrize("change", ["swapped", "half_gain", "no_10k", "flat_common", "real"])
def test_cmrr_ac_bad_table_fails(tmp_path, capsys, change):
    cmrr_table(tmp_path)
    if change == "swapped":
        cmrr_ac_table(tmp_path, common=(49.9, 49.7), differential=(5e-4, 5e-3))
    elif change == "half_gain":
        cmrr_ac_table(tmp_path, differential=(25.0, 25.0))
    elif change == "no_10k":
        cmrr_ac_table(tmp_path, frequency=[1e3, 2e4])
    elif change == "flat_common":
        cmrr_ac_table(tmp_path, common=(5e-4, 0.0))
    else:
        write_table(tmp_path / "cmrr_ac.dat", ["frequency", "vout_cm", "vout_dm"],
                    [np.array(CMRR_FREQUENCY), np.array([5e-4, 5e-3]), np.array([50.0, 50.0])])
    expect_failure("cmrr", tmp_path, capsys=capsys)


@pytest.mark.parametrize("table", ["cmrr.dat", "cmrr_ac.dat"])
def test_cmrr_needs_both_tables(tmp_path, capsys, table):
    cmrr_table(tmp_path)
    (tmp_path / table).unlink()
    expect_failure("cmrr", tmp_path, capsys=capsys)


# loop

def test_two_pole_margin_is_right():
    margin, crossover = two_pole_margin(1000.0, 100.0, 1e6)
    assert abs(two_pole(np.array([crossover]), 1000.0, 100.0, 1e6)[0]) == pytest.approx(1.0)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(0.1)), abs=0.1)


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_loop_worst_file(tmp_path, capsys, names):
    fast, slow = names
    loop_table(tmp_path, fast, pole2_hz=1e6)
    loop_table(tmp_path, slow, pole2_hz=1.5e5)
    code, figures, _ = run("loop", tmp_path, capsys=capsys)
    assert code == 0
    for name, pole2_hz in ((fast, 1e6), (slow, 1.5e5)):
        margin, crossover = two_pole_margin(1000.0, 100.0, pole2_hz)
        assert figures[f"pm_{name}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"fc_{name}_khz"] == pytest.approx(crossover / 1e3, rel=1e-3)
        assert figures[f"t0_{name}_db"] == pytest.approx(60.0, abs=1e-3)
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(1000.0, 100.0, 1.5e5)[0], abs=0.05)
    assert figures["pm_deg"] < figures[f"pm_{fast}_deg"] - 20


def test_loop_positive_feedback_has_no_margin(tmp_path, capsys):
    loop_table(tmp_path, "good")
    loop_table(tmp_path, "flipped", dc_gain=-1000.0)
    code, figures, _ = run("loop", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["pm_flipped_deg"] == 0.0
    assert figures["pm_deg"] == 0.0


@pytest.mark.parametrize("dc_gain, pole1_hz", [(0.5, 100.0), (1e6, 1e6)])
def test_loop_without_crossover_fails(tmp_path, capsys, dc_gain, pole1_hz):
    loop_table(tmp_path, "tt", dc_gain=dc_gain, pole1_hz=pole1_hz, pole2_hz=1e9)
    expect_failure("loop", tmp_path, capsys=capsys)


def test_loop_needs_complex_gain(tmp_path, capsys):
    write_table(tmp_path / "loop_tt.dat", ["frequency", "T", "out_dc", "out_set"],
                [LOOP_FREQUENCY, np.abs(two_pole(LOOP_FREQUENCY, 1000.0, 100.0, 1e6)),
                 *level_columns(LOOP_FREQUENCY.size, 1.0, 1.0)])
    expect_failure("loop", tmp_path, capsys=capsys)


# ac

def test_ac_bandwidth(tmp_path, capsys):
    ac_table(tmp_path, pole_hz=150e3)
    code, figures, _ = run("ac", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["gain_ref"] == pytest.approx(50.0, rel=1e-5)
    assert figures["bw_ref_khz"] == pytest.approx(150.0, rel=2e-3)
    assert figures["out_ref_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["bw_khz"] == figures["bw_ref_khz"]


@pytest.mark.parametrize("names", [("out50m", "ref"), ("ref", "out50m")])
def test_ac_worst_file(tmp_path, capsys, names):
    wide, narrow = names
    ac_table(tmp_path, wide, pole_hz=400e3, out_dc=0.0502, out_set=0.05)
    ac_table(tmp_path, narrow, pole_hz=120e3, gain=47.0, out_dc=0.9996, out_set=1.0)
    code, figures, _ = run("ac", tmp_path, capsys=capsys)
    assert code == 0
    assert figures[f"bw_{wide}_khz"] == pytest.approx(400.0, rel=2e-3)
    assert figures[f"bw_{narrow}_khz"] == pytest.approx(120.0, rel=2e-3)
    assert figures[f"gain_{narrow}"] == pytest.approx(47.0, rel=1e-4)
    assert figures[f"out_{wide}_v"] == pytest.approx(0.0502, abs=1e-9)
    assert figures["bw_khz"] == pytest.approx(120.0, rel=2e-3)


def test_ac_flat_response_fails(tmp_path, capsys):
    ac_table(tmp_path, pole_hz=1e12)
    expect_failure("ac", tmp_path, capsys=capsys)


def test_ac_one_bad_level_fails(tmp_path, capsys):
    ac_table(tmp_path, "ref")
    ac_table(tmp_path, "out50m", out_dc=0.05, out_set=0.05)
    path = tmp_path / "ac_out50m.dat"
    path.write_text("\n".join(text_in_number(path.read_text().splitlines())) + "\n")
    expect_failure("ac", tmp_path, capsys=capsys)
    path.unlink()
    code, figures, _ = run("ac", tmp_path, capsys=capsys)
    assert code == 0
    assert "bw_out50m_khz" not in figures


@pytest.mark.parametrize("kind", ["ac", "loop"])
@pytest.mark.parametrize("out_dc, passes", [(0.0529, True), (0.0531, False), (0.025, False), (0.0471, True)])
def test_output_level(tmp_path, capsys, kind, out_dc, passes):
    if kind == "ac":
        ac_table(tmp_path, "out50m", out_dc=out_dc, out_set=0.05)
    else:
        loop_table(tmp_path, "out50m", out_dc=out_dc, out_set=0.05)
    if passes:
        code, figures, _ = run(kind, tmp_path, capsys=capsys)
        assert code == 0
        assert figures["out_out50m_v"] == pytest.approx(out_dc, abs=1e-9)
    else:
        expect_failure(kind, tmp_path, capsys=capsys)
    code, _, _ = run(kind, tmp_path, "--tolerance", "0.03", capsys=capsys)
    assert code == 0


@pytest.mark.parametrize("kind", ["ac", "loop"])
def test_output_level_needs_its_columns(tmp_path, capsys, kind):
    write_good(kind, tmp_path)
    path = next(tmp_path.glob("*.dat"))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line.rsplit(None, 2)[0] for line in lines) + "\n")
    expect_failure(kind, tmp_path, capsys=capsys)


def test_output_level_must_be_constant(tmp_path, capsys):
    ac_table(tmp_path)
    path = tmp_path / "ac_ref.dat"
    lines = path.read_text().splitlines()
    fields = lines[7].split()
    fields[-2] = "1.001"
    lines[7] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    expect_failure("ac", tmp_path, capsys=capsys)


# startup

STARTUP = ["--ramp-end", "50e-6", "--expect", "g50=0.5"]
BOTH_CASES = [*STARTUP, "--expect", "g20=0.2"]


def startup_settle_us(tau, step):
    # exponential approach over the step into a 10 mV band
    return 1e6 * tau * math.log(step / 0.01)


def test_startup_settles(tmp_path, capsys):
    startup_table(tmp_path, tau=10e-6)
    code, figures, _ = run("startup", tmp_path, *STARTUP, capsys=capsys)
    assert code == 0
    assert figures["settle_g50_us"] == pytest.approx(startup_settle_us(10e-6, 1.3), abs=0.05)
    assert figures["vout_final_g50"] == pytest.approx(1.5, abs=1e-6)
    assert figures["final_error_g50_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settle_us"] == figures["settle_g50_us"]
    assert figures["final_error_mv"] == figures["final_error_g50_mv"]


def test_startup_final_error(tmp_path, capsys):
    # 30 mV short of REF + 0.5 V is still inside the 50 mV tolerance
    startup_table(tmp_path, final=1.47)
    code, figures, _ = run("startup", tmp_path, *STARTUP, capsys=capsys)
    assert code == 0
    assert figures["final_error_mv"] == pytest.approx(30.0, abs=1e-3)


@pytest.mark.parametrize("taus, shorts", [((10e-6, 20e-6), (0.03, 0.01)), ((20e-6, 10e-6), (0.01, 0.03))])
def test_startup_worse_case(tmp_path, capsys, taus, shorts):
    # gain 50 up to REF 1.0 V + 0.5 V, gain 20 down from 1.67 V to REF 0 V + 0.2 V,
    # each some mV short
    startup_table(tmp_path, "g50", tau=taus[0], final=1.5 - shorts[0])
    startup_table(tmp_path, "g20", tau=taus[1], final=0.2 - shorts[1], ref=0.0, start=1.67)
    code, figures, _ = run("startup", tmp_path, *BOTH_CASES, capsys=capsys)
    assert code == 0
    g50 = startup_settle_us(taus[0], 1.3 - shorts[0])
    g20 = startup_settle_us(taus[1], 1.47 + shorts[1])
    assert abs(g50 - g20) > 40
    assert figures["settle_g50_us"] == pytest.approx(g50, abs=0.05)
    assert figures["settle_g20_us"] == pytest.approx(g20, abs=0.05)
    assert figures["settle_us"] == pytest.approx(max(g50, g20), abs=0.05)
    assert figures["final_error_g50_mv"] == pytest.approx(1e3 * shorts[0], abs=1e-3)
    assert figures["final_error_g20_mv"] == pytest.approx(1e3 * shorts[1], abs=1e-3)
    assert figures["final_error_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["vout_final_g20"] == pytest.approx(0.2 - shorts[1], abs=1e-6)


def test_startup_already_settled(tmp_path, capsys):
    startup_table(tmp_path, tau=10e-6)
    code, figures, _ = run("startup", tmp_path, "--ramp-end", "200e-6", "--expect", "g50=0.5", capsys=capsys)
    assert code == 0
    assert figures["settle_us"] == 0.0


def test_startup_stuck_at_rail_fails(tmp_path, capsys):
    startup_table(tmp_path, final=3.3)
    expect_failure("startup", tmp_path, *STARTUP, capsys=capsys)


def test_startup_not_settled_fails(tmp_path, capsys):
    startup_table(tmp_path, tau=100e-6)
    expect_failure("startup", tmp_path, *STARTUP, capsys=capsys)


@pytest.mark.parametrize("bad", ["stuck", "slow"])
def test_startup_one_bad_case_fails(tmp_path, capsys, bad):
    startup_table(tmp_path, "g50")
    if bad == "stuck":
        startup_table(tmp_path, "g20", final=1.67, ref=0.0)
    else:
        startup_table(tmp_path, "g20", tau=100e-6, final=0.2, ref=0.0, start=1.67)
    expect_failure("startup", tmp_path, *BOTH_CASES, capsys=capsys)


def test_startup_swapped_expectations_fail(tmp_path, capsys):
    startup_table(tmp_path, "g50")
    startup_table(tmp_path, "g20", final=0.2, ref=0.0)
    expect_failure("startup", tmp_path, "--ramp-end", "50e-6", "--expect", "g50=0.2",
                   "--expect", "g20=0.5", capsys=capsys)


@pytest.mark.parametrize("files, expect", [
    (["g50"], ["g50=0.5", "g20=0.2"]),
    (["g50", "g20"], ["g50=0.5"]),
    (["g50", "g20"], ["g50=0.5", "g2=0.2"]),
], ids=["missing_file", "missing_expectation", "misnamed"])
def test_startup_cases_must_match(tmp_path, capsys, files, expect):
    for name in files:
        startup_table(tmp_path, name, final=1.5 if name == "g50" else 0.2, ref=1.0 if name == "g50" else 0.0)
    options = ["--ramp-end", "50e-6"]
    for pair in expect:
        options += ["--expect", pair]
    expect_failure("startup", tmp_path, *options, capsys=capsys)


@pytest.mark.parametrize("pair", ["g50", "g50=", "=0.5", "g50=half", "g50=nan"])
def test_startup_bad_expectation_fails(tmp_path, capsys, pair):
    startup_table(tmp_path)
    expect_failure("startup", tmp_path, "--ramp-end", "50e-6", "--expect", pair, capsys=capsys)


def test_startup_expectation_named_twice_fails(tmp_path, capsys):
    startup_table(tmp_path)
    expect_failure("startup", tmp_path, *STARTUP, "--expect", "g50=0.5", capsys=capsys)


# swing

def test_swing_linear_floor(tmp_path, capsys):
    swing_table(tmp_path)
    code, figures, _ = run("swing", tmp_path, capsys=capsys)
    assert code == 0
    # 50 (1 - u^2) is within 2 % of 50 for u down to -sqrt(0.02)
    expected = 1e3 * (SWING_CENTRE - SWING_WIDTH * math.sqrt(0.02))
    assert figures["vlin_mv"] == pytest.approx(expected, abs=1.0)
    code, figures, _ = run("swing", tmp_path, "--within", "8", capsys=capsys)
    assert figures["vlin_mv"] == pytest.approx(1e3 * (SWING_CENTRE - SWING_WIDTH * math.sqrt(0.08)), abs=1.0)


def test_swing_wrong_gain_fails(tmp_path, capsys):
    swing_table(tmp_path, gain=25.0)
    expect_failure("swing", tmp_path, capsys=capsys)


def test_swing_short_sweep_fails(tmp_path, capsys):
    swing_table(tmp_path)
    expect_failure("swing", tmp_path, "--upto", "1.5", capsys=capsys)


# cmdepth

DROOP = ([0.0, -0.1, -0.2, -0.3, -0.7], [50.2, 49.8, 49.5, 46.9, 30.0])


def test_cmdepth_falling_gain(tmp_path, capsys):
    cmdepth_table(tmp_path, *DROOP)
    code, figures, _ = run("cmdepth", tmp_path, capsys=capsys)
    assert code == 0
    # 49.5 at -0.2 V to 46.9 at -0.3 V crosses 49 at -0.2 - 0.1 * 0.5 / 2.6
    assert figures["cm_depth_mv"] == pytest.approx(200 + 100 * 0.5 / 2.6, abs=1e-3)
    assert figures["gain_cm_low"] == pytest.approx(49.8, abs=1e-6)
    code, figures, _ = run("cmdepth", tmp_path, "--within", "5", capsys=capsys)
    assert figures["cm_depth_mv"] == pytest.approx(200 + 100 * 2.0 / 2.6, abs=1e-3)


def test_cmdepth_rising_gain(tmp_path, capsys):
    cmdepth_table(tmp_path, [0.0, -0.2, -0.3, -0.7], [50.0, 50.5, 52.0, 60.0])
    code, figures, _ = run("cmdepth", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cm_depth_mv"] == pytest.approx(200 + 100 / 3, abs=1e-3)
    assert figures["gain_cm_low"] == pytest.approx(50.25, abs=1e-6)


def test_cmdepth_stops_at_first_exit(tmp_path, capsys):
    cmdepth_table(tmp_path, [0.0, -0.1, -0.12, -0.14, -0.3, -0.4, -0.7],
                  [50.0, 50.0, 48.5, 50.0, 50.0, 45.0, 40.0])
    code, figures, _ = run("cmdepth", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cm_depth_mv"] == pytest.approx(100 + 20 / 1.5, abs=1e-3)


def test_cmdepth_inside_to_the_end(tmp_path, capsys):
    cmdepth_table(tmp_path, [0.0, -0.7], [50.0, 49.5])
    code, figures, _ = run("cmdepth", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["cm_depth_mv"] == pytest.approx(700.0, abs=1e-6)


def test_cmdepth_gain_between_steps(tmp_path, capsys):
    cmdepth_table(tmp_path, *DROOP, vcm=-np.arange(81) * 3e-3)
    code, figures, _ = run("cmdepth", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["gain_cm_low"] == pytest.approx(49.8, abs=2e-3)
    assert figures["cm_depth_mv"] == pytest.approx(200 + 100 * 0.5 / 2.6, abs=1e-3)


@pytest.mark.parametrize("gains", [[48.5, 48.5], [-50.0, -50.0], [100.0, 100.0], [25.0, 25.0]])
def test_cmdepth_wrong_gain_at_zero_fails(tmp_path, capsys, gains):
    cmdepth_table(tmp_path, [0.0, -0.7], gains)
    expect_failure("cmdepth", tmp_path, capsys=capsys)


@pytest.mark.parametrize("vcm", [
    -np.arange(141) * 5e-3 + 0.01,
    np.arange(141) * 5e-3 - 0.7,
    -np.arange(15) * 5e-3,
    np.concatenate((-np.arange(30) * 5e-3, [-0.14], -np.arange(31, 141) * 5e-3)),
    np.concatenate((-np.arange(30) * 5e-3, -np.arange(30, 141) * 5e-3 + 0.06)),
], ids=["above_zero", "upwards", "short", "repeated", "turns_back"])
def test_cmdepth_bad_sweep_fails(tmp_path, capsys, vcm):
    cmdepth_table(tmp_path, *DROOP, vcm=vcm)
    expect_failure("cmdepth", tmp_path, capsys=capsys)


def test_cmdepth_swapped_inputs_fail(tmp_path, capsys):
    cmdepth_table(tmp_path, *DROOP)
    path = tmp_path / "cmdepth.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("vin_pos", "vin_tmp").replace("vin_neg", "vin_pos").replace("vin_tmp", "vin_neg")
    path.write_text("\n".join(lines) + "\n")
    expect_failure("cmdepth", tmp_path, capsys=capsys)



# switch

def switch_settle_us(tau, kick=1.0, band=0.02):
    # exponential tail of a 0.3 V jump times the kick, into the band
    return 1e6 * tau * math.log(0.3 * kick / band)


@pytest.mark.parametrize("taus", [(0.4e-6, 0.8e-6), (0.8e-6, 0.4e-6)])
def test_switch_settles(tmp_path, capsys, taus):
    switch_table(tmp_path, taus=taus)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    rise, fall = (switch_settle_us(tau) for tau in taus)
    assert figures["settle_down_us"] == pytest.approx(rise, rel=1e-3)
    assert figures["settle_up_us"] == pytest.approx(fall, rel=1e-3)
    assert figures["settle_us"] == pytest.approx(max(rise, fall), rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(300.0, rel=1e-6)
    assert figures["step_up_mv"] == pytest.approx(300.0, rel=1e-6)


@pytest.mark.parametrize("kicks", [(1.3, 1.0), (1.0, 1.3)])
def test_switch_worst_step(tmp_path, capsys, kicks):
    switch_table(tmp_path, kicks=kicks)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["step_down_mv"] == pytest.approx(300.0 * kicks[0], rel=1e-6)
    assert figures["step_up_mv"] == pytest.approx(300.0 * kicks[1], rel=1e-6)
    assert figures["step_mv"] == pytest.approx(390.0, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(switch_settle_us(0.8e-6, kicks[1]), rel=1e-3)


def test_switch_band(tmp_path, capsys):
    switch_table(tmp_path)
    code, figures, _ = run("switch", tmp_path, "--band", "0.005", capsys=capsys)
    assert code == 0
    assert figures["settle_down_us"] == pytest.approx(switch_settle_us(0.4e-6, band=0.005), rel=1e-3)


def test_switch_falling_edge_first(tmp_path, capsys):
    # G20 starts high, so the first edge goes to gain 50
    switch_table(tmp_path, taus=(0.8e-6, 0.4e-6), start_high=True)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["settle_up_us"] == pytest.approx(switch_settle_us(0.8e-6), rel=1e-3)
    assert figures["settle_down_us"] == pytest.approx(switch_settle_us(0.4e-6), rel=1e-3)


@pytest.mark.parametrize("gains, g1", [
    ((20.0, 50.0), 0.0),
    ((50.0, 20.0), 3.3),
    ((50.0, 25.0), 0.0),
], ids=["swapped_gains", "pins_of_other_gains", "half_gain"])
def test_switch_wrong_gain_fails(tmp_path, capsys, gains, g1):
    # with G1 high the pins select gains 100 and 200
    switch_table(tmp_path, gains=gains, g1=g1)
    expect_failure("switch", tmp_path, capsys=capsys)


def test_switch_at_the_high_gains(tmp_path, capsys):
    # G1 high, G0 toggled: 100 to 200 and back, a 1 V jump at the sine's peak
    switch_table(tmp_path, gains=(100.0, 200.0), g1=3.3)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["step_up_mv"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["settle_g100_g200_us"] == pytest.approx(1e6 * 0.4e-6 * math.log(1.0 / 0.02), rel=1e-3)
    assert figures["settle_g200_g100_us"] == pytest.approx(1e6 * 0.8e-6 * math.log(1.0 / 0.02), rel=1e-3)


@pytest.mark.parametrize("tau", [200e-6, 166e-6], ids=["outside_at_end", "settles_in_last_fifth"])
def test_switch_not_settled_fails(tmp_path, capsys, tau):
    # 166 us takes the fall into the band 450 us after its edge, 50 us before the record ends
    switch_table(tmp_path, taus=(0.4e-6, tau))
    expect_failure("switch", tmp_path, "--band", "0.02", capsys=capsys)


@pytest.mark.parametrize("change", ["flat", "one_edge", "small"])
def test_switch_without_both_edges_fails(tmp_path, capsys, change):
    # the one-edge record settles at gain 20 and fails only for its missing fall
    switch_table(tmp_path, supply=0.5 if change == "small" else 3.3,
                 edges=SWITCH_EDGES[:1] if change == "one_edge" else SWITCH_EDGES)
    if change == "flat":
        path = tmp_path / "switch_sine.dat"
        names, columns = measure.read_table(path)
        columns[4] = np.zeros_like(columns[0])
        write_table(path, names, columns)
    expect_failure("switch", tmp_path, capsys=capsys)


# kick 1.3 leaves 30 % of the 0.3 V jump past the old level, -0.2 goes 20 %
# past the new one
@pytest.mark.parametrize("kicks, expected", [((1.3, 1.0), 90.0), ((1.0, -0.2), 60.0), ((1.0, 1.0), 0.0)])
def test_switch_excursion(tmp_path, capsys, kicks, expected):
    switch_table(tmp_path, kicks=kicks)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["excursion_sine_mv"] == pytest.approx(expected, abs=0.05)
    assert figures["excursion_mv"] == figures["excursion_sine_mv"]


def switch_cases(folder, kicks):
    # the four edges at REF 0 V, each alone in its file from DC inputs
    low_rise, low_fall, top_rise, top_fall = kicks
    one = SWITCH_EDGES[:1]
    switch_table(folder, name="low_rise", dc=0.1 / 50, edges=one, kicks=(low_rise,))
    switch_table(folder, name="low_fall", dc=0.1 / 20, edges=one, kicks=(low_fall,), start_high=True)
    switch_table(folder, name="top_rise", dc=3.0 / 50, edges=one, kicks=(top_rise,))
    switch_table(folder, name="top_fall", dc=3.0 / 50, edges=one, kicks=(top_fall,), start_high=True)


@pytest.mark.parametrize("kicks", [(16.0, 1.0, 1.0, -0.1), (1.0, 1.0, 1.0, 1.0), (1.0, -0.5, 1.2, 1.0)])
def test_switch_cases_at_ref_zero(tmp_path, capsys, kicks):
    switch_cases(tmp_path, kicks)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0

    # jumps of 60 mV, 150 mV, 1.8 V and 1.8 V
    jumps = {"low_rise": 0.06, "low_fall": 0.15, "top_rise": 1.8, "top_fall": 1.8}
    expected = {}
    for (name, jump), kick in zip(jumps.items(), kicks):
        expected[name] = 1e3 * jump * max(kick - 1.0, -kick, 0.0)
        assert figures[f"excursion_{name}_mv"] == pytest.approx(expected[name], abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(max(expected.values()), abs=0.05)
    assert figures["settle_us"] == pytest.approx(
        max(figures[f"settle_{name}_us"] for name in jumps), rel=1e-9)
    assert figures["settle_top_fall_us"] == pytest.approx(switch_settle_us(0.4e-6, kick=6.0 * abs(kicks[3])),
                                                          rel=1e-3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_switch_worst_of_files(tmp_path, capsys, order):
    # the slower file has the smaller excursion
    slow, fast = order
    switch_table(tmp_path, name=slow, taus=(0.4e-6, 1.6e-6), kicks=(1.0, 1.1))
    switch_table(tmp_path, name=fast, taus=(0.4e-6, 0.4e-6), kicks=(1.0, 1.4))
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures[f"excursion_{slow}_mv"] == pytest.approx(30.0, abs=0.05)
    assert figures[f"excursion_{fast}_mv"] == pytest.approx(120.0, abs=0.05)
    assert figures["excursion_mv"] == pytest.approx(120.0, abs=0.05)
    assert figures["settle_us"] == pytest.approx(switch_settle_us(1.6e-6, kick=1.1), rel=1e-3)
    assert figures["settle_up_us"] == figures["settle_us"]


def test_switch_needs_both_directions_over_the_files(tmp_path, capsys):
    one = SWITCH_EDGES[:1]
    switch_table(tmp_path, name="low_rise", dc=0.002, edges=one)
    switch_table(tmp_path, name="top_rise", dc=0.06, edges=one)
    expect_failure("switch", tmp_path, capsys=capsys)
    switch_table(tmp_path, name="low_fall", dc=0.005, edges=one, start_high=True)
    code, _, _ = run("switch", tmp_path, capsys=capsys)
    assert code == 0


def test_switch_file_without_an_edge_fails(tmp_path, capsys):
    switch_table(tmp_path)
    switch_table(tmp_path, name="held", dc=0.002, edges=())
    expect_failure("switch", tmp_path, capsys=capsys)


@pytest.mark.parametrize("start_high", [False, True])
def test_switch_start_off_its_level_fails(tmp_path, capsys, start_high):
    # OUT 50 mV off before the first edge, a start that did not settle
    switch_table(tmp_path, name="low_fall", dc=0.005, edges=SWITCH_EDGES[:1], start_high=start_high)
    switch_table(tmp_path, name="low_rise", dc=0.002, edges=SWITCH_EDGES[:1], start_high=not start_high)
    path = tmp_path / "switch_low_fall.dat"
    names, columns = measure.read_table(path)
    time = columns[0]
    columns[1] = columns[1] + np.where(time < SWITCH_EDGES[0], 0.05, 0.0)
    write_table(path, names, columns)
    expect_failure("switch", tmp_path, capsys=capsys)


# switch against OUT's own offsets

def test_switch_with_its_own_offset(tmp_path, capsys):
    # 0.7 mV at the input puts OUT 35 mV off its ideal level at gain 50,
    # outside the band. The jump grows to 0.321 V at the peak and shrinks to
    # 0.279 V at the trough.
    switch_table(tmp_path, kicks=(1.3, -0.2), vos=(0.7e-3, 0.7e-3))
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["settle_down_us"] == pytest.approx(switch_settle_us(0.4e-6, kick=1.3 * 1.07), rel=1e-3)
    assert figures["settle_up_us"] == pytest.approx(switch_settle_us(0.8e-6, kick=0.2 * 0.93), rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(321.0 * 1.3, rel=1e-6)
    assert figures["excursion_mv"] == pytest.approx(0.3 * 321.0, abs=0.05)


@pytest.mark.parametrize("vos, spread, passes", [
    ((0.7e-3, 0.1e-3), None, False),
    ((0.1e-3, 0.7e-3), None, False),
    ((0.7e-3, 0.1e-3), "1e-3", True),
    ((0.7e-3, 0.3e-3), None, True),
], ids=["drops", "grows", "wider_spread", "within"])
def test_switch_offsets_must_agree(tmp_path, capsys, vos, spread, passes):
    # 0.6 mV apart at the input fails the default 0.5 mV, 0.4 mV does not
    switch_table(tmp_path, vos=vos)
    options = ["--band", "0.02"] + (["--spread", spread] if spread else [])
    if passes:
        code, figures, _ = run("switch", tmp_path, *options, capsys=capsys)
        assert code == 0
        assert figures["settle_down_us"] == pytest.approx(
            switch_settle_us(0.4e-6, kick=(50 * (0.01 + vos[0]) - 20 * (0.01 + vos[1])) / 0.3), rel=1e-3)
    else:
        expect_failure("switch", tmp_path, *options, capsys=capsys)


def test_switch_offset_is_taken_next_to_the_edge(tmp_path, capsys):
    # OUT creeps up by 15 mV before G20 rises, within the band, and its kick
    # then takes it 18 mV past the ideal old level, 3 mV past its own
    switch_table(tmp_path, name="low_rise", dc=0.002, edges=SWITCH_EDGES[:1], kicks=(1.3,))
    switch_table(tmp_path, name="low_fall", dc=0.005, edges=SWITCH_EDGES[:1], start_high=True)
    path = tmp_path / "switch_low_rise.dat"
    names, columns = measure.read_table(path)
    time = columns[0]
    middle = SWITCH_EDGES[0] + SWITCH_RAMP / 2
    columns[1] = columns[1] + np.where(time < middle, 0.015 * np.clip(time / SWITCH_EDGES[0], 0, 1), 0.0)
    write_table(path, names, columns)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["excursion_low_rise_mv"] == pytest.approx(3.0, abs=0.05)


def test_switch_start_that_drifts_fails(tmp_path, capsys):
    # 30 mV of ramp before the edge, against a 20 mV band
    switch_table(tmp_path, name="low_rise", dc=0.002, edges=SWITCH_EDGES[:1])
    switch_table(tmp_path, name="low_fall", dc=0.005, edges=SWITCH_EDGES[:1], start_high=True)
    code, _, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    path = tmp_path / "switch_low_rise.dat"
    names, columns = measure.read_table(path)
    time = columns[0]
    columns[1] = columns[1] + 0.03 * np.clip(time / SWITCH_EDGES[0], 0, 1)
    write_table(path, names, columns)
    expect_failure("switch", tmp_path, "--band", "0.02", capsys=capsys)


def after_step_cases(folder, **changes):
    # a falling step that raises G20 beside a rising one at the end of the range
    switch_after_step_table(folder, **changes)
    switch_table(folder, name="top_fall", dc=3.0 / 50, edges=SWITCH_EDGES[:1], start_high=True)


@pytest.mark.parametrize("kick, vos", [(1.2, 0.0), (-0.5, 0.0), (1.2, 0.7e-3)])
def test_switch_after_a_step(tmp_path, capsys, kick, vos):
    # OUT has followed the step from 2.95 V to 0.1 V by the edge, which then
    # asks for 40 mV; the offset comes from the DC start before the step
    after_step_cases(tmp_path, kick=kick, vos=vos)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    jump = 30.0 * (0.002 + vos)
    assert figures["settle_step_down_us"] == pytest.approx(switch_settle_us(0.4e-6, kick=abs(kick) * jump / 0.3),
                                                           rel=1e-3)
    assert figures["excursion_step_down_mv"] == pytest.approx(1e3 * jump * max(kick - 1.0, -kick), abs=0.05)


def test_switch_after_a_step_still_moving(tmp_path, capsys):
    # with 0.5 us to follow the 2.85 V step, OUT is still 140 mV above its old
    # level at the edge, and all of it counts
    after_step_cases(tmp_path, follow=0.5e-6)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    moving = AFTER_STEP_EDGE + SWITCH_RAMP / 2 - AFTER_STEP_INPUT - AFTER_STEP_RAMP
    assert figures["excursion_step_down_mv"] == pytest.approx(2850.0 * math.exp(-moving / 0.5e-6), rel=1e-3)
    assert figures["excursion_mv"] == figures["excursion_step_down_mv"]


def test_switch_after_a_step_that_never_settles_fails(tmp_path, capsys):
    after_step_cases(tmp_path, follow=2e-6)
    expect_failure("switch", tmp_path, "--band", "0.02", capsys=capsys)


# park nodes

@pytest.mark.parametrize("yc, yp, low, top", [
    (PARK_YC, PARK_YP, 1300.0, 1750.0),
    ((1.40, -0.45, 1.55), (1.45, 1.35, 3.40), -450.0, -100.0),
    ((1.40, 1.35, 3.40), (1.45, -0.45, 1.55), -450.0, -100.0),
], ids=["inside", "yc_low_yp_high", "yp_low_yc_high"])
def test_switch_park_levels(tmp_path, capsys, yc, yp, low, top):
    switch_table(tmp_path, yc=yc, yp=yp)
    switch_table(tmp_path, name="other")
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["park_low_sine_mv"] == pytest.approx(low, abs=1e-6)
    assert figures["park_top_sine_mv"] == pytest.approx(top, abs=1e-6)
    assert figures["park_low_other_mv"] == pytest.approx(1300.0, abs=1e-6)
    assert figures["park_low_mv"] == pytest.approx(min(low, 1300.0), abs=1e-6)
    assert figures["park_top_mv"] == pytest.approx(min(top, 1750.0), abs=1e-6)


def test_switch_park_against_the_supply(tmp_path, capsys):
    switch_table(tmp_path, vdd=3.6)
    code, figures, _ = run("switch", tmp_path, "--band", "0.02", capsys=capsys)
    assert code == 0
    assert figures["park_top_mv"] == pytest.approx(2050.0, abs=1e-6)


# step

def test_step_from_the_floor(tmp_path, capsys):
    step_table(tmp_path, overshoot=0.2)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["delay_floor_g50_us"] == pytest.approx(step_delay_us(), rel=1e-3)
    assert figures["overshoot_floor_g50_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["start_floor_g50_v"] == pytest.approx(2e-4, abs=1e-9)
    assert figures["target_floor_g50_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["delay_us"] == figures["delay_floor_g50_us"]
    assert figures["overshoot_mv"] == figures["overshoot_floor_g50_mv"]


def test_step_from_the_top(tmp_path, capsys):
    # down from 3.25 V to 2.0 V, past it by 70 mV, with a 60 mV kick upwards first
    step_table(tmp_path, name="top_g50", ref=1.5, before=0.038, after=0.01, start=3.25,
               dead=0.3e-6, overshoot=0.07, kick=0.06)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["delay_us"] == pytest.approx(step_delay_us(dead=0.3e-6), rel=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(70.0, rel=1e-3)
    assert figures["target_top_g50_v"] == pytest.approx(2.0, abs=1e-9)


def test_step_without_overshoot(tmp_path, capsys):
    step_table(tmp_path, kick=0.1)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["overshoot_mv"] == 0.0
    assert figures["delay_us"] == pytest.approx(step_delay_us(), rel=1e-3)


def test_step_gain_from_the_pin(tmp_path, capsys):
    # 50 mV at gain 20 asks for 1.0 V; read at gain 50 it would ask for 2.5 V
    step_table(tmp_path, name="floor_g20", after=0.05, gain=20.0, pin=3.3, overshoot=0.1)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["end_mv"] == pytest.approx(0.0, abs=1e-6)

    # read at gain 50, OUT ends 1.5 V short of the level asked
    step_table(tmp_path, name="floor_g20", after=0.05, gain=20.0, pin=0.0)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["end_mv"] == pytest.approx(1500.0, rel=1e-3)


@pytest.mark.parametrize("pins, end_mv", [((0.0, 0.0), 500.0), ((3.3, 0.0), 0.0), ((3.3, 3.3), 1000.0)],
                         ids=["g50", "g100", "g200"])
def test_step_gain_from_both_pins(tmp_path, capsys, pins, end_mv):
    # OUT steps to 1.0 V, the level that 10 mV asks for at gain 100 from REF
    # 0 V; read at gain 50 it asks for 0.5 V and at gain 200 for 2.0 V
    g1, g0 = pins
    step_table(tmp_path, name="floor_g100", after=0.01, gain=100.0, g1=g1, pin=g0)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["end_mv"] == pytest.approx(end_mv, rel=1e-3, abs=1e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_step_worst_of_cases(tmp_path, capsys, order):
    # the later case has the smaller overshoot
    late, early = order
    step_table(tmp_path, name=late, dead=1.2e-6, overshoot=0.03)
    step_table(tmp_path, name=early, dead=0.2e-6, overshoot=0.3)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures[f"delay_{late}_us"] == pytest.approx(step_delay_us(dead=1.2e-6), rel=1e-3)
    assert figures[f"delay_{early}_us"] == pytest.approx(step_delay_us(dead=0.2e-6), rel=1e-3)
    assert figures["delay_us"] == figures[f"delay_{late}_us"]
    assert figures["overshoot_mv"] == pytest.approx(300.0, rel=1e-3)


def test_step_band(tmp_path, capsys):
    # settles 10 mV above the asked level
    step_table(tmp_path, settle_at=1.01)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["overshoot_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["end_mv"] == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("change", [
    dict(settle_at=1.5, start=1.6),
    dict(after=-1e-3),
    dict(start=0.6),
    dict(drift=0.03),
    dict(pin=1.6),
    dict(after=-0.5e-3, settle_at=0.0002),
], ids=["starts_past_target", "no_edge", "starts_near_target", "drifts_before_edge",
        "pin_between", "small_step"])
def test_step_bad_record_fails(tmp_path, capsys, change):
    step_table(tmp_path, **change)
    expect_failure("step", tmp_path, capsys=capsys)


def test_step_end_of_a_settled_record(tmp_path, capsys):
    step_table(tmp_path, overshoot=0.2)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["end_floor_g50_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["end_mv"] == figures["end_floor_g50_mv"]


@pytest.mark.parametrize("change", [
    dict(dead=2.9e-6),
    dict(dead=3.8e-6),
    dict(overshoot=0.1, dead=2.9e-6, rise=0.1e-6),
], ids=["ends_in_last_fifth", "not_there_at_end", "rings_in_last_fifth"])
def test_step_unsettled_end_is_printed(tmp_path, capsys, change):
    # the step still has a delay, and the end figure fails its 20 mV row
    step_table(tmp_path, **change)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["end_mv"] > 20.0
    assert figures["delay_us"] == pytest.approx(step_delay_us(dead=change.get("dead", 0.8e-6),
                                                              rise=change.get("rise", 0.5e-6)), rel=1e-3)


def test_step_end_short_of_target(tmp_path, capsys):
    # settles 100 mV short of the 1.0 V asked
    step_table(tmp_path, settle_at=0.9)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["end_mv"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("keep", ["before_edge", "after_edge", "one_sample_before"])
def test_step_record_must_hold_the_edge(tmp_path, capsys, keep):
    step_table(tmp_path)
    path = tmp_path / "step_floor_g50.dat"
    names, columns = measure.read_table(path)
    time = columns[0]
    kept = {"before_edge": time < STEP_EDGE,
            "after_edge": time > STEP_EDGE + STEP_RAMP,
            "one_sample_before": time > STEP_EDGE - 5e-9}[keep]
    write_table(path, names, [column[kept] for column in columns])
    expect_failure("step", tmp_path, capsys=capsys)


def test_step_input_that_returns_fails(tmp_path, capsys):
    step_table(tmp_path)
    path = tmp_path / "step_floor_g50.dat"
    names, columns = measure.read_table(path)
    time = columns[0]
    columns[2] = np.where((time > 2e-6) & (time < 2.5e-6), -1e-3, columns[2])
    write_table(path, names, columns)
    expect_failure("step", tmp_path, capsys=capsys)


# step: starts at a rail, wrong-way kicks, deep cases

@pytest.mark.parametrize("name, before, start, vdd", [
    ("deep_floor_g50", -1.61, 2e-4, 3.3),
    ("floor_g50", -20e-3, 0.05, 3.3),
    ("deep_top_g50", 1.61, 3.0, 3.3),
    ("top_g50", 5.3 / 50, 2.75, 3.0),
])
def test_step_from_a_rail_asked_far_beyond_it(tmp_path, capsys, name, before, start, vdd):
    # asked for -80 V, -1 V, 82 V and 5.3 V before the edge
    top = "top" in name
    step_table(tmp_path, name=name, ref=1.5 if top else 0.0, before=before, after=0.01 if top else 0.02,
               start=start, vdd=vdd)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures[f"start_{name}_v"] == pytest.approx(start, abs=1e-9)
    assert figures[f"delay_{name}_us"] == pytest.approx(step_delay_us(), rel=1e-3)


@pytest.mark.parametrize("change", [
    dict(start=0.06),
    dict(name="top_g50", ref=1.5, before=5.3 / 50, after=0.01, start=2.95),
    dict(name="top_g50", ref=1.5, before=5.3 / 50, after=0.01, start=3.25, vdd=3.6),
], ids=["floor_above_50mv", "top_under_vdd_less_0v3", "top_at_3v6"])
def test_step_start_off_the_rail_fails(tmp_path, capsys, change):
    step_table(tmp_path, **change)
    expect_failure("step", tmp_path, capsys=capsys)


def test_step_supply_must_be_steady(tmp_path, capsys):
    step_table(tmp_path)
    path = tmp_path / "step_floor_g50.dat"
    names, columns = measure.read_table(path)
    columns[6] = np.linspace(3.0, 3.6, columns[0].size)
    write_table(path, names, columns)
    expect_failure("step", tmp_path, capsys=capsys)


@pytest.mark.parametrize("change", [
    dict(kick=0.01),
    dict(name="top_g20", ref=1.5, before=5.3 / 20, after=0.025, gain=20.0, pin=3.3, start=3.25,
         dead=0.3e-6, kick=0.025),
], ids=["floor", "top"])
def test_step_kick(tmp_path, capsys, change):
    # the kick is the half-sine's peak, under OUT's start at the floor and above it at the top
    step_table(tmp_path, **change)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["kick_mv"] == pytest.approx(1e3 * change["kick"], rel=1e-3)
    assert figures["overshoot_mv"] == 0.0


def test_step_kick_ends_where_out_is_10_percent_of_the_way(tmp_path, capsys):
    # a dip 30 mV under the start, 0.2 us after the delay point, is no kick
    step_table(tmp_path)
    path = tmp_path / "step_floor_g50.dat"
    names, columns = measure.read_table(path)
    time = columns[0]
    reached = STEP_EDGE + STEP_RAMP / 2 + 1e-6 * step_delay_us()
    columns[1] = columns[1] - np.where((time > reached + 0.2e-6) & (time < reached + 0.3e-6), 0.53, 0.0)
    write_table(path, names, columns)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["kick_mv"] == 0.0


@pytest.mark.parametrize("order", [("floor_g50", "deep_floor_g50"), ("deep_floor_g50", "floor_g50")])
def test_step_deep_cases_have_their_own_worst(tmp_path, capsys, order):
    # the first name gets the late, large case
    slow, fast = order
    step_table(tmp_path, name=slow, dead=1.2e-6, overshoot=0.03, kick=0.004)
    step_table(tmp_path, name=fast, dead=0.2e-6, overshoot=0.3, kick=0.002)
    step_table(tmp_path, name="top_g50", ref=1.5, before=5.3 / 50, after=0.01, start=3.25, dead=0.3e-6)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    family = {"": [], "deep_": []}
    for name in (slow, fast, "top_g50"):
        family["deep_" if name.startswith("deep_") else ""].append(name)
    for prefix, names in family.items():
        assert figures[f"{prefix}delay_us"] == max(figures[f"delay_{name}_us"] for name in names)
        assert figures[f"{prefix}overshoot_mv"] == max(figures[f"overshoot_{name}_mv"] for name in names)
        assert figures[f"{prefix}kick_mv"] == max(figures[f"kick_{name}_mv"] for name in names)
    assert figures[f"{'deep_' if slow.startswith('deep_') else ''}delay_us"] == pytest.approx(
        step_delay_us(dead=1.2e-6), rel=1e-3)
    assert figures[f"{'deep_' if fast.startswith('deep_') else ''}overshoot_mv"] == pytest.approx(300.0, rel=1e-3)
    assert figures[f"{'deep_' if slow.startswith('deep_') else ''}kick_mv"] == pytest.approx(4.0, rel=1e-3)


def test_step_without_deep_cases_prints_no_deep_figure(tmp_path, capsys):
    step_table(tmp_path)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert not any(name.startswith("deep_") for name in figures)


@pytest.mark.parametrize("yc, yp, low, top", [
    ((1.40, -0.25, 1.55), (1.45, 1.35, 3.45), -250.0, -150.0),
    ((1.40, 1.35, 3.45), (1.45, -0.25, 1.55), -250.0, -150.0),
], ids=["yc_low_yp_high", "yp_low_yc_high"])
def test_step_park_levels(tmp_path, capsys, yc, yp, low, top):
    step_table(tmp_path, yc=yc, yp=yp)
    step_table(tmp_path, name="top_g50", ref=1.5, before=5.3 / 50, after=0.01, start=3.45, dead=0.3e-6,
               vdd=3.6)
    code, figures, _ = run("step", tmp_path, capsys=capsys)
    assert code == 0
    assert figures["park_low_floor_g50_mv"] == pytest.approx(low, abs=1e-6)
    assert figures["park_top_floor_g50_mv"] == pytest.approx(top, abs=1e-6)
    assert figures["park_low_top_g50_mv"] == pytest.approx(1300.0, abs=1e-6)
    assert figures["park_top_top_g50_mv"] == pytest.approx(2050.0, abs=1e-6)
    assert figures["park_low_mv"] == pytest.approx(low, abs=1e-6)
    assert figures["park_top_mv"] == pytest.approx(top, abs=1e-6)


@pytest.mark.parametrize("kind", ["step", "switch"])
@pytest.mark.parametrize("column", ["vsupply", "yc1", "yc2", "yc3", "yp"])
def test_supply_and_park_columns_are_needed(tmp_path, capsys, kind, column):
    path = write_good(kind, tmp_path)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    header[header.index(column)] = "other"
    path.write_text("\n".join([" ".join(header)] + lines[1:]) + "\n")
    expect_failure(kind, tmp_path, *KIND_OPTIONS.get(kind, []), capsys=capsys)


# Bad input for every kind

def write_good(kind, folder):
    if kind == "function":
        function_table(folder)
    elif kind == "gain":
        gain_table(folder, "tt", 50.0)
    elif kind == "cmrr":
        cmrr_table(folder)
        return folder / "cmrr.dat"
    elif kind == "loop":
        loop_table(folder, "tt")
    elif kind == "ac":
        ac_table(folder)
    elif kind == "startup":
        startup_table(folder)
    elif kind == "swing":
        swing_table(folder)
    elif kind == "cmdepth":
        cmdepth_table(folder, *DROOP)
    elif kind == "switch":
        switch_table(folder)
    elif kind == "step":
        step_table(folder)
    return next(folder.glob("*.dat"))


KIND_OPTIONS = {"startup": STARTUP}
KINDS = ["function", "gain", "cmrr", "loop", "ac", "startup", "swing", "cmdepth", "switch", "step"]


def drop_last_column(lines):
    return [" ".join(line.split()[:-1]) for line in lines]


def text_in_number(lines):
    fields = lines[5].split()
    fields[-1] = "abc"
    return lines[:5] + [" ".join(fields)] + lines[6:]


def short_row(lines):
    return lines[:5] + [" ".join(lines[5].split()[:-1])] + lines[6:]


def nan_value(lines):
    fields = lines[5].split()
    fields[1] = "nan"
    return lines[:5] + [" ".join(fields)] + lines[6:]


def rename_column(lines):
    return [lines[0].replace("vout", "vxx").replace("T ", "X ")] + lines[1:]


def header_only(lines):
    return lines[:1]


def no_header(lines):
    return lines[1:]


def one_row(lines):
    return lines[:2]


GARBLES = [drop_last_column, text_in_number, short_row, nan_value, rename_column,
           header_only, no_header, one_row]


@pytest.mark.parametrize("kind", KINDS)
def test_good_input_passes(tmp_path, capsys, kind):
    write_good(kind, tmp_path)
    code, figures, _ = run(kind, tmp_path, *KIND_OPTIONS.get(kind, []), capsys=capsys)
    assert code == 0
    assert figures


@pytest.mark.parametrize("kind", KINDS)
def test_missing_file_fails(tmp_path, capsys, kind):
    expect_failure(kind, tmp_path, *KIND_OPTIONS.get(kind, []), capsys=capsys)
    expect_failure(kind, tmp_path / "absent", *KIND_OPTIONS.get(kind, []), capsys=capsys)


@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__)
@pytest.mark.parametrize("kind", KINDS)
def test_garbled_file_fails(tmp_path, capsys, kind, garble):
    path = write_good(kind, tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(garble(lines)) + "\n")
    expect_failure(kind, tmp_path, *KIND_OPTIONS.get(kind, []), capsys=capsys)


@pytest.mark.parametrize("garble", GARBLES, ids=lambda garble: garble.__name__)
def test_cmrr_garbled_ac_table_fails(tmp_path, capsys, garble):
    # enough rows for every garble
    cmrr_table(tmp_path)
    frequency = [1e3, 2e3, 5e3, 1e4, 2e4, 5e4, 1e5]
    cmrr_ac_table(tmp_path, common=np.full(7, 5e-4), differential=np.full(7, 50.0), frequency=frequency)
    code, _, _ = run("cmrr", tmp_path, capsys=capsys)
    assert code == 0
    path = tmp_path / "cmrr_ac.dat"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    expect_failure("cmrr", tmp_path, capsys=capsys)


# ngspice's log

LOG_KINDS = ["log", *KINDS]


def test_recorded_logs():
    # the recorded run failed gmin and source stepping before it fell back
    text = FALLBACK_LOG.read_text()
    assert "source stepping failed" in text
    with pytest.raises(measure.MeasureError, match="Transient op started"):
        measure.check_log(FALLBACK_LOG)
    assert "gmin stepping completed" in CLEAN_LOG.read_text()
    measure.check_log(CLEAN_LOG)


@pytest.mark.parametrize("kind", LOG_KINDS)
def test_fallback_in_the_log_fails(tmp_path, capsys, kind):
    if kind != "log":
        write_good(kind, tmp_path)
    shutil.copy(FALLBACK_LOG, tmp_path / "run.log")
    code, figures, error = run(kind, tmp_path, *KIND_OPTIONS.get(kind, []), capsys=capsys)
    assert code == 1
    assert figures == {}
    assert "run.log" in error and "Transient op started" in error


@pytest.mark.parametrize("kind", LOG_KINDS)
def test_missing_log_fails(tmp_path, capsys, kind):
    if kind != "log":
        write_good(kind, tmp_path)
    code = measure.main([kind, "--dir", str(tmp_path), *KIND_OPTIONS.get(kind, [])])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "run.log" in captured.err


def test_log_kind_prints_nothing_for_a_clean_log(tmp_path, capsys):
    code, figures, error = run("log", tmp_path, capsys=capsys)
    assert code == 0
    assert figures == {}
    assert error == ""


def test_garbled_table_raises(tmp_path):
    path = write_good("ac", tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(text_in_number(lines)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_one_bad_file_spoils_the_kind(tmp_path, capsys):
    gain_table(tmp_path, "a", 50.0)
    gain_table(tmp_path, "b", 50.0)
    path = tmp_path / "gain_b.dat"
    path.write_text("\n".join(text_in_number(path.read_text().splitlines())) + "\n")
    expect_failure("gain", tmp_path, capsys=capsys)


def test_directory_from_environment(tmp_path, capsys, monkeypatch):
    ac_table(tmp_path)
    shutil.copy(CLEAN_LOG, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ac"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["out_ref_v = 1", "gain_ref = 50"]
    assert lines[3].startswith("bw_khz = ")
    assert float(lines[3].split(" = ")[1]) == pytest.approx(150.0, rel=2e-3)


def test_script_exit_codes(tmp_path):
    script = ROOT / "benches" / "measure.py"
    shutil.copy(CLEAN_LOG, tmp_path / "run.log")
    result = subprocess.run([sys.executable, str(script), "cmrr", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cmrr.dat" in result.stderr

    cmrr_table(tmp_path)
    result = subprocess.run([sys.executable, str(script), "cmrr", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("cmrr_db = 80\nvout_ptp_uv = 8000\n")


# Pure functions

def test_pure_functions_reject_bad_vectors():
    time = np.linspace(0, 1e-2, 2001)
    with pytest.raises(measure.MeasureError):
        measure.function_gain(time, np.full_like(time, np.nan), np.sin(time), 1000.0, 4)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(np.array([0.1]), np.array([5.0]), 50.0)
    with pytest.raises(measure.MeasureError):
        measure.cmrr_db(np.zeros(5), np.arange(5.0), 50.0)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop(np.array([]), np.array([]))
    with pytest.raises(measure.MeasureError):
        measure.swing_floor(np.arange(5.0), np.arange(4.0), 50.0, 2.0, 1.0)
    with pytest.raises(measure.MeasureError):
        vcm = -np.arange(10) * 0.05
        measure.cm_depth(vcm, vcm + 5e-3, vcm, vcm - 5e-3, vcm[:-1], 50.0, 2.0, -0.1)
