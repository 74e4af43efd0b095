from pathlib import Path

import pytest

from netlist import size_of

ROOT = Path(__file__).resolve().parent.parent

# headroom replica against the device it stands for
REPLICAS = {
    "XR1P": ("gm_core", "XM1P"),
    "XR1N": ("gm_core", "XM1N"),
    "XRSA": ("summing_stage", "XMSA"),
    "XRSB": ("summing_stage", "XMSB"),
    "XRN2": ("bias", "XMN2"),
    "XRN3": ("bias", "XMN3"),
}


@pytest.mark.parametrize("replica", sorted(REPLICAS))
def test_headroom_replica_matches_cell(replica):
    cell, device = REPLICAS[replica]
    bench = size_of(ROOT / "benches" / "headroom.sp", replica)
    in_cell = size_of(ROOT / "cells" / f"{cell}.spice", device)
    assert bench == in_cell


def test_size_of_finds_a_missing_device():
    with pytest.raises(AssertionError):
        size_of(ROOT / "cells" / "gm_core.spice", "XNOSUCH")


# decks at the other gains
# ngspice keeps the last definition of a parameter, so a deck's pins must come
# after the fixture's default of 00 (gain 50) and after the body it includes.

PINS = {"g20": ("0", "1"), "g100": ("1", "0"), "g200": ("1", "1")}
KINDS = ["function", "gain", "noise", "ac", "loop", "swing"]
GAIN_DECKS = [(f"{kind}_{gain}", gain) for gain in PINS for kind in KINDS]


def statements(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("deck, gain", GAIN_DECKS)
def test_gain_deck_sets_its_pins_last(deck, gain):
    lines = statements(ROOT / "benches" / f"{deck}.sp")
    includes = [index for index, words in enumerate(lines) if words[0].lower() == ".include"]
    g1, g0 = PINS[gain]
    selects = [index for index, words in enumerate(lines)
               if words[0] == ".param" and f"g1={g1}" in words and f"g0={g0}" in words]
    pins = [index for index, words in enumerate(lines)
            if words[0] == ".param" and any(word.startswith(("g1=", "g0=")) for word in words)]
    assert includes and selects
    assert selects[-1] > includes[-1]
    assert pins[-1] == selects[-1]


def test_fixture_defaults_to_gain50():
    lines = statements(ROOT / "benches" / "fixture.inc")
    assert [".param", "g1=0", "g0=0"] in lines


# decks that hold OUT away from REF
# The operating-point guess follows vout, which the fixture sets to REF, so a
# deck's own value must come after the fixture's.

VOUT_DECKS = ["gain.sp", "step.inc", "switch.sp", "gain_change.sp"]


@pytest.mark.parametrize("deck", VOUT_DECKS)
def test_deck_sets_vout_after_the_fixture(deck):
    lines = statements(ROOT / "benches" / deck)
    includes = [index for index, words in enumerate(lines) if words[0].lower() == ".include"]
    levels = [index for index, words in enumerate(lines)
              if words[0] == ".param" and words[1].startswith("vout=")]
    assert includes and levels
    assert levels[-1] > includes[-1]


# decks that sweep REF and the common mode along one path
# The fixture's zero shifts are left out once a deck sets path=1, so such a
# deck must drive both shift nodes itself, from the ends of its sweep.

PATH_DECKS = ["gain"]


def test_fixture_defaults_to_no_path():
    lines = statements(ROOT / "benches" / "fixture.inc")
    assert [".param", "path=0"] in lines


@pytest.mark.parametrize("deck", PATH_DECKS)
def test_path_deck_drives_both_shifts(deck):
    lines = statements(ROOT / "benches" / f"{deck}.sp")
    includes = [index for index, words in enumerate(lines) if words[0].lower() == ".include"]
    selects = [index for index, words in enumerate(lines) if words == [".param", "path=1"]]
    assert includes and selects and selects[-1] > includes[-1]
    driven = {words[1].upper() for words in lines if words[0].upper().startswith("B")}
    assert {"CMSHIFT", "REFSHIFT", "D"} <= driven
    for words in lines:
        if words[0].upper().startswith("B"):
            points = " ".join(words[3:]).split("v(P),")[1].rstrip(")").split()
            assert points[0].startswith("0,") and points[-1].startswith("100,")


# the step testbenches share one body and differ in deep and the level of G1
# alone, set after it

@pytest.mark.parametrize("deck, settings", [
    ("step", ["deep=0"]),
    ("step_deep", ["deep=1"]),
    ("step_high_gain", ["deep=0", "pins_g1=1"]),
    ("step_deep_high_gain", ["deep=1", "pins_g1=1"]),
])
def test_step_deck_sets_deep_after_its_body(deck, settings):
    lines = statements(ROOT / "benches" / f"{deck}.sp")
    assert lines[0] == [".include", "step.inc"]
    assert lines[1] == [".param", *settings]
