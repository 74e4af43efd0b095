"""Write the netlist that the testbenches simulate for a drawn block, from Magic's extraction.

    python3 tools/extracted.py CELL

Magic's extraction with the kit's setup has no n-well junction, and it counts
the gate over each channel again as poly-over-well wiring. This netlist takes
that gate area back out of each gate's capacitance to its bulk, and adds one
capacitor for each well's junction to the substrate, from the kit's junction
data for the well's area and perimeter on the GDS. Magic writes one device a
finger; the fingers of each drawn transistor (one PCell) are joined again
into one device of ng fingers, with their summed junctions, and shorted
dummy fingers are dropped.
"""
import argparse
import functools
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from matching import ACTIV, DEVICE_PROPERTY, POLY, POLY_RESISTOR, device_areas  # noqa: E402

NWELL, PSD = (31, 0), (14, 0)
CONDUCTORS = ((6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0))
TEXTS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0)}

# Reverse bias at which each well's junction is taken: the lowest level the
# well reaches over the four corners in the operating-point guess, where the
# junction is largest (TAIL1 with the inputs at -0.1 V and TAIL2 with REF at
# 0, both at ff_3v6_125; the catch and floor tails TA, TB and TF at ff too).
BIAS = {"tail1": 0.56, "tail2": 0.66, "ta": 0.97, "tb": 0.97, "tf": 0.91, "vdd": 3.0}

SUBSTRATE = "VSS"


def kit(*parts):
    """A file of the kit's libs.tech under $PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", *parts)


def magic_gate_caps():
    """Magic's gate poly over well, area (F/um2) and edge (F/um), from its nominal capacitance table."""
    path = kit("magic", "ihp-sg13g2-extract.tech")
    text = path.read_text()
    nominal = text[text.index("\nvariants ()\n# Nominal capacitances"):]
    area = re.search(r"defaultoverlap\s+allpoly\s+active\s+nwell\s+well\s+([0-9.]+)", nominal)
    edge = re.search(r"defaultsideoverlap\s+allpoly\s+active\s+nwell\s+well\s+([0-9.]+)", nominal)
    if not area or not edge:
        raise SystemExit(f"no gate poly over nwell in {path}")
    return float(area.group(1)) * 1e-18, float(edge.group(1)) * 1e-18


@functools.lru_cache(maxsize=None)
def kit_model(name):
    """Parameters of one .model of the kit's diode library, expressions evaluated at xds = 0."""
    path = kit("ngspice", "models", "diodes.lib")
    text = path.read_text()
    match = re.search(rf"^\.model\s+{name}\s+d\b(.*?)(?=^\s*$|^\.)", text, re.M | re.S)
    if not match:
        raise SystemExit(f"no model {name} in {path}")
    values = {}
    for key, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", match.group(1), re.M):
        expression = value.strip("'").replace("^", "**")
        expression = re.sub(r"\bxds\b", "0.0", expression)
        expression = re.sub(r"\bsqrt\b", "math.sqrt", expression)
        values[key.lower()] = eval(expression, {"math": math, "__builtins__": {}})
    return values


def junction(area_um2, perimeter_um, bias):
    """Well to substrate capacitance (F) at a reverse bias, from the kit's ddnwpsub models."""
    bottom = kit_model("doutcaparea_mod")
    corner = kit_model("doutcapcorner_mod")
    capacitance = bottom["cj"] * area_um2 / (1 + bias / bottom["vj"]) ** bottom["mj"]
    capacitance += bottom["cjsw"] * perimeter_um / (1 + bias / bottom["php"]) ** bottom["mjsw"]
    # ddnwpsub adds a fixed 14.4 um of corner edge to every well
    capacitance += corner["cjsw"] * 14.4 / (1 + bias / corner["php"]) ** corner["mjsw"]
    return capacitance


def wells(layout, top_name, bulks):
    """Area (um2) and perimeter (um) of the n-well on each net.

    A well takes the net of a label that its taps reach through metal, or
    else the bulk net (from `bulks`, by schematic name) of the transistors
    drawn in it.
    """
    top = layout.cell(top_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = lambda layer: l2n.make_layer(layout.layer(*layer), "%d_%d" % layer)
    nwell, activ, psd = region(NWELL), region(ACTIV), region(PSD)
    tap = (activ & nwell) - psd
    l2n.register(tap, "tap")
    conductors = [region(layer) for layer in CONDUCTORS]
    for layer in (nwell, tap, *conductors):
        l2n.connect(layer)
    l2n.connect(nwell, tap)
    l2n.connect(tap, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    for text, metal in TEXTS.items():
        label = l2n.make_text_layer(layout.layer(*text), "%d_%d" % text)
        l2n.connect(conductors[CONDUCTORS.index(metal)], label)
    l2n.extract_netlist()

    gates = {}
    for name, region in device_areas(layout, top).items():
        if name in bulks:
            gates.setdefault(bulks[name], db.Region()).insert(region)

    result = {}
    circuit = l2n.netlist().circuit_by_name(top_name)
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, nwell, True).merged()
        if shapes.is_empty():
            continue
        name = net.expanded_name()
        if name.startswith("$"):
            inside = sorted(bulk for bulk, region in gates.items() if not (region & shapes).is_empty())
            if len(inside) != 1:
                raise SystemExit(f"an n-well of {top_name} reaches no labelled net and holds transistors "
                                 f"on {len(inside)} bulk nets")
            name = inside[0]
        area, perimeter = result.get(name.lower(), (0.0, 0.0))
        area += shapes.area() * layout.dbu ** 2
        perimeter += shapes.perimeter() * layout.dbu
        result[name.lower()] = (area, perimeter)
    return result


def schematic_devices(path, top_name):
    """Terminal nets (d, g, s, b), model and length of every MOS in the cell's schematic."""
    devices, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == top_name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and words[5:6] and words[5].startswith("sg13_hv_"):
            length = re.search(r"\bl=([0-9.]+)u", line)
            devices[words[0]] = ([word.lower() for word in words[1:5]], words[5], float(length.group(1)))
    return devices


def drawn_groups(layout, top_name):
    """Finger count of every placed transistor, by its schematic name (GDS property 1)."""
    groups = {}
    for instance in layout.cell(top_name).each_inst():
        name = instance.property(DEVICE_PROPERTY)
        if not name:
            continue
        shapes = lambda layer: db.Region(instance.cell.begin_shapes_rec(layout.layer(*layer)))
        if not shapes(POLY_RESISTOR).is_empty():
            continue
        fingers = (shapes(POLY) & shapes(ACTIV)).merged().count()
        groups.setdefault(name, []).append(fingers * instance.size())
    return groups


def joined(name, fingers, nets, model, length):
    """One device for a drawn transistor's fingers, junctions summed on each net."""
    drain, gate, source, bulk = nets
    area, perimeter = {drain: 0.0, source: 0.0}, {drain: 0.0, source: 0.0}
    width = 0.0
    for finger in fingers:
        width += finger["w"]
        for terminal, net in (("d", finger["nets"][0]), ("s", finger["nets"][2])):
            area[net] += finger["a" + terminal]
            perimeter[net] += finger["p" + terminal]
    spelled = fingers[0]["spelled"]
    return (f"{name} {spelled[drain]} {spelled[gate]} {spelled[source]} {spelled[bulk]} {model} "
            f"w={width:.6g}u l={length:g}u ng={len(fingers)} ad={area[drain]:.6g}p as={area[source]:.6g}p "
            f"pd={perimeter[drain]:.6g}u ps={perimeter[source]:.6g}u pre_layout=0")


def value(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([0-9.e+-]+)([a-z]?)", text.lower())
    if not match:
        raise SystemExit(f"can't read {text}")
    return float(match.group(1)) * scale[match.group(2)]


def write(cell, extracted, gds, schematic, out):
    area_coefficient, edge_coefficient = magic_gate_caps()
    lines = Path(extracted).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))

    # Magic's fingers and everything else
    fingers, others, gate_caps = [], [], {}
    for line in lines[start + 1:ends]:
        words = line.split()
        if not (words and words[0][0] in "Xx" and words[5:6] and words[5].startswith("sg13_hv_")):
            others.append(line)
            continue
        nets = [word.lower() for word in words[1:5]]
        if len(set(nets)) == 1:
            continue
        size = dict(re.findall(r"\b(w|l|as|ad|ps|pd)=(\S+)", line))
        finger = {"nets": nets, "model": words[5], "spelled": dict(zip(nets, words[1:5])),
                  "w": value(size["w"]) * 1e6, "l": value(size["l"]) * 1e6,
                  "as": value(size["as"]) * 1e12, "ad": value(size["ad"]) * 1e12,
                  "ps": value(size["ps"]) * 1e6, "pd": value(size["pd"]) * 1e6}
        fingers.append(finger)
        key = frozenset((nets[1], nets[3]))
        gate_caps[key] = gate_caps.get(key, 0.0) + (finger["w"] * finger["l"] * area_coefficient
                                                     + 2 * finger["w"] * edge_coefficient)

    layout = db.Layout()
    layout.read(str(gds))
    if layout.cell(cell) is None:
        raise SystemExit(f"no cell {cell} in {gds}")
    transistors = schematic_devices(schematic, cell)

    # each drawn transistor as one device
    devices, left = [], list(fingers)
    groups = drawn_groups(layout, cell)
    for name, (nets, model, length) in transistors.items():
        drain, gate, source, bulk = nets
        mine = [finger for finger in left if finger["model"] == model and abs(finger["l"] - length) < 1e-3
                and finger["nets"][1] == gate and finger["nets"][3] == bulk
                and {finger["nets"][0], finger["nets"][2]} == {drain, source}]
        counts = groups.pop(name, [])
        if len(mine) != sum(counts):
            raise SystemExit(f"{cell}: {name} has {len(mine)} fingers in Magic's extraction, "
                             f"{sum(counts)} drawn in {len(counts)} transistors")
        used = {id(finger) for finger in mine}
        left = [finger for finger in left if id(finger) not in used]
        for index, count in enumerate(counts):
            part, mine = mine[:count], mine[count:]
            suffix = f"_{index + 1}" if len(counts) > 1 else ""
            devices.append(joined(name + suffix, part, nets, model, length))
    if left or groups:
        raise SystemExit(f"{cell}: {len(left)} extracted fingers and the drawn {sorted(groups)} match no "
                         "transistor of the schematic")

    # gate over channel, counted by Magic as wiring to the bulk
    removed = 0.0
    for index, line in enumerate(others):
        words = line.split()
        if not (words and words[0][0] in "Cc"):
            continue
        key = frozenset(word.lower() for word in words[1:3])
        if key in gate_caps:
            taken = min(float(words[3]), gate_caps.pop(key))
            removed += taken
            words[3] = f"{float(words[3]) - taken:.6g}"
            others[index] = " ".join(words)

    # well junctions
    spelled = {word.lower(): word for line in lines[start:ends] for word in line.split()[1:5]}
    added = []
    bulks = {name: nets[3] for name, (nets, model, length) in transistors.items()}
    for net, (area, perimeter) in sorted(wells(layout, cell, bulks).items()):
        if net not in BIAS:
            raise SystemExit(f"no bias for the well on {net}: add it to BIAS")
        capacitance = junction(area, perimeter, BIAS[net])
        added.append(f"Cwell_{net} {spelled.get(net, net)} {SUBSTRATE} {capacitance:.6g}")
        print(f"{cell}: well {net} {area:.0f} um2, {perimeter:.0f} um, {capacitance * 1e12:.3f} pF at {BIAS[net]} V")

    header = [f"* {cell}, from Magic's extraction: written by tools/extracted.py",
              f"* {len(devices)} transistors, {removed * 1e12:.3f} pF of gate over channel taken out, "
              f"{len(added)} well junctions"]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(header + [lines[start]] + devices + others + added + lines[ends:]) + "\n")
    print(f"{cell}: {len(devices)} transistors, {removed * 1e12:.3f} pF of gate over channel taken out, wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--extracted", help="Magic's netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="default cells/CELL.spice")
    parser.add_argument("--out", help="default build/extracted/CELL.wells.spice")
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    write(cell, arguments.extracted or f"build/extracted/{cell}.spice", arguments.gds or f"build/gds/{cell}.gds",
          arguments.schematic or f"cells/{cell}.spice", arguments.out or f"build/extracted/{cell}.wells.spice")


if __name__ == "__main__":
    sys.exit(main())
