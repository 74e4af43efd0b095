"""Device sizes read from the project's cells."""
import re
from dataclasses import dataclass
from pathlib import Path

from .amplifier import ModelError

CELLS = Path(__file__).resolve().parent.parent / "cells"

SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3}


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    w: float
    l: float
    ng: int = 1

    @property
    def area(self):
        return self.w * self.l


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([mun]?)", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a length in m, um or nm")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_cell(name, folder=CELLS):
    """Every sized device of a subcircuit, by instance name."""
    path = Path(folder) / f"{name}.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None

    devices = {}
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].upper().startswith("X"):
            continue
        sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
        if "w" not in sizes or "l" not in sizes:
            continue
        positional = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = Device(words[0], tuple(positional[:-1]), positional[-1],
                                   microns(sizes["w"]), microns(sizes["l"]), int(sizes.get("ng", "1")))
    if not devices:
        raise ModelError(f"{path}: no sized device in subcircuit {name}")
    return devices


def device(cell, name, folder=CELLS):
    devices = read_cell(cell, folder)
    if name not in devices:
        raise ModelError(f"{name} is not a sized device of {cell}")
    return devices[name]


def divider_units(folder=CELLS, tap_gate="G20B"):
    """Units of R3 and R4 with the tap that the G20-low switch joins to FBP.

    The string is walked from REF to SENSE. The tap is the string node that an
    NMOS switch gated by `tap_gate` connects to FBP.
    """
    devices = read_cell("divider", folder)
    resistors = [d for d in devices.values() if d.model == "rppd"]
    switches = [d for d in devices.values()
                if d.model == "sg13_hv_nmos" and d.nodes[1] == tap_gate and "FBP" in (d.nodes[0], d.nodes[2])]
    if len(switches) != 1:
        raise ModelError(f"divider: {len(switches)} NMOS switches gated by {tap_gate} on FBP, one expected")
    switch = switches[0]
    tap = switch.nodes[0] if switch.nodes[2] == "FBP" else switch.nodes[2]

    neighbours = {}
    for resistor in resistors:
        a, b = resistor.nodes[:2]
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    chain = ["REF"]
    while chain[-1] != "SENSE":
        ahead = [node for node in neighbours.get(chain[-1], []) if node not in chain]
        if len(ahead) != 1:
            raise ModelError(f"divider: the string branches or ends at {chain[-1]}")
        chain.append(ahead[0])
    if tap not in chain:
        raise ModelError(f"divider: tap {tap} is not on the string")
    units_r4 = chain.index(tap)
    return len(chain) - 1 - units_r4, units_r4, resistors[0]


def drawn_instances(netlist, cell, device, folder=CELLS):
    """How many instances a device of `cell` is in a simulated netlist.

    The project's netlist of a drawn block names each drawn transistor after
    its schematic device (XM1P_1, XM1P_2 and so on). Magic's own extraction
    holds one unnamed device a finger, so a cell whose subcircuit there has
    more devices than its schematic is taken as drawn, and each of its
    devices as ng instances.
    """
    schematic = read_cell(cell, folder)
    if device not in schematic:
        raise ModelError(f"{device} is not a sized device of {cell}")
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{netlist}: cannot read ({error.strerror})") from None
    names = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            names = []
        elif words[0].lower() == ".ends" and names is not None:
            break
        elif names is not None and words[0][:1].upper() == "X":
            names.append(words[0])
    if not names:
        raise ModelError(f"{netlist}: no devices of {cell}")
    named = [name for name in names if re.fullmatch(rf"{re.escape(device)}(_\d+)?", name, re.IGNORECASE)]
    if named:
        return len(named)
    return schematic[device].ng if len(names) > len(schematic) else 1
