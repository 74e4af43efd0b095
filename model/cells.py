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


def cell_lines(name, folder=CELLS):
    path = Path(folder) / f"{name}.spice"
    try:
        return path, path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None


def read_cell(name, folder=CELLS):
    """Every sized device of a subcircuit, by instance name."""
    path, lines = cell_lines(name, folder)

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


@dataclass(frozen=True)
class Divider:
    """The string at one tap, in units of one resistor.

    Each side's variance is in units squared for a unit whose own variance
    is 1, so its relative sigma is the unit's times sqrt(variance) / units.
    """
    units_r3: float
    units_r4: float
    variance_r3: float
    variance_r4: float
    unit: Device


@dataclass(frozen=True)
class Bank:
    """Miller capacitors from one node to OUT, and the gate of that node's switch to Y (None on Y)."""
    node: str
    gate: str | None
    capacitors: tuple


def pins(name, folder=CELLS):
    path, lines = cell_lines(name, folder)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise ModelError(f"{path}: no subcircuit {name}")


def divider_units(gain, folder=CELLS):
    """R3 and R4 at the tap that the switch of `gain` joins to FBP.

    The switch is the NMOS on FBP gated by the decoder line S<gain>. The
    string is walked from REF to SENSE. Resistors between the same two nodes
    are in parallel, so k of them make 1/k of a unit, with a variance of
    1/k**3 (each carries 1/k**2 of its own change into the section).
    """
    devices = read_cell("divider", folder)
    resistors = [d for d in devices.values() if d.model == "rppd"]
    if len({(d.w, d.l) for d in resistors}) != 1:
        raise ModelError("divider: the string's resistors are not all one size")
    line = f"S{gain:g}"
    switches = [d for d in devices.values()
                if d.model == "sg13_hv_nmos" and d.nodes[1] == line and "FBP" in (d.nodes[0], d.nodes[2])]
    if len(switches) != 1:
        raise ModelError(f"divider: {len(switches)} NMOS switches gated by {line} on FBP, one expected")
    switch = switches[0]
    tap = switch.nodes[0] if switch.nodes[2] == "FBP" else switch.nodes[2]

    # sections: resistors in parallel between two nodes
    sections = {}
    for resistor in resistors:
        ends = frozenset(resistor.nodes[:2])
        if len(ends) != 2:
            raise ModelError(f"divider: {resistor.name} has both ends on one node")
        sections[ends] = sections.get(ends, 0) + 1
    neighbours = {}
    for ends in sections:
        a, b = ends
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
    counts = [sections[frozenset(ends)] for ends in zip(chain, chain[1:])]
    below, above = counts[:chain.index(tap)], counts[chain.index(tap):]
    return Divider(units_r3=sum(1 / k for k in above), units_r4=sum(1 / k for k in below),
                   variance_r3=sum(k ** -3 for k in above), variance_r4=sum(k ** -3 for k in below),
                   unit=resistors[0])


def miller_banks(folder=CELLS):
    """Miller capacitors of the output stage, grouped by the node they hang on from OUT.

    Y's own group has no gate. Every other node is a bank that an NMOS
    switch joins to Y, and its gate is that switch's gate net.
    """
    devices = read_cell("output_stage", folder)
    groups = {}
    for d in devices.values():
        if d.model == "cap_cmim" and "OUT" in d.nodes[:2]:
            node = d.nodes[0] if d.nodes[1] == "OUT" else d.nodes[1]
            groups.setdefault(node, []).append(d)
    if "Y" not in groups:
        raise ModelError("output_stage has no cap_cmim from Y to OUT")

    banks = []
    for node, capacitors in groups.items():
        gate = None
        if node != "Y":
            switches = [d for d in devices.values()
                        if d.model == "sg13_hv_nmos" and {d.nodes[0], d.nodes[2]} == {"Y", node}]
            if len(switches) != 1:
                raise ModelError(f"output_stage: {len(switches)} NMOS switches from Y to {node}, one expected")
            gate = switches[0].nodes[1]
        banks.append(Bank(node, gate, tuple(capacitors)))
    return banks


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
