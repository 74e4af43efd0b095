# Capacitance of each net in the extracted core, and the metal over each matched gate
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "gm_core.spice"
GDS = ROOT / "build" / "gds" / "gm_core.gds"

NETS = ("INP", "INN", "FBP", "REF", "S1P", "S1N", "S2F", "S2R", "XA", "XB", "TAIL1", "TAIL2")
NET_PAIRS = (("INP", "INN"), ("FBP", "REF"), ("S1P", "S1N"), ("S2F", "S2R"))
DEVICE_PAIRS = (("XM1P", "XM1N"), ("XM2F", "XM2R"), ("XMT1", "XMT2"))

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"unreadable capacitance {text}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def net_capacitance(path=EXTRACTED):
    """Total capacitance (F) on each net, a coupling counted on both of its nets. Names in upper case."""
    totals = {}
    count = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ValueError(f"unreadable line: {line}")
        farads = value(words[3])
        for net in {words[1].upper(), words[2].upper()}:
            totals[net] = totals.get(net, 0.0) + farads
        count += 1
    if count == 0:
        raise ValueError(f"no capacitors in {path}")
    return totals


def imbalances(totals):
    """Difference of each matched pair of nets, as a fraction of the larger total."""
    result = {}
    for first, second in NET_PAIRS:
        for net in (first, second):
            if totals.get(net, 0.0) <= 0:
                raise ValueError(f"no capacitance on {net}")
        a, b = totals[first], totals[second]
        result[(first, second)] = abs(a - b) / max(a, b)
    return result


def print_capacitance(path=EXTRACTED):
    totals = net_capacitance(path)
    for net in NETS:
        print(f"  {net:<6} {totals.get(net, 0.0) * 1e15:9.1f} fF")
    for first, second in NET_PAIRS:
        a, b = totals.get(first, 0.0), totals.get(second, 0.0)
        print(f"  {first}-{second}: {(a - b) * 1e15:+.1f} fF, {abs(a - b) / max(a, b) * 100:.2f} %")


def print_coverage(path=GDS):
    import klayout.db as db
    import matching

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("gm_core")
    names = [name for pair in DEVICE_PAIRS for name in pair]
    covered = matching.metal_over_gates(layout, cell, names)
    print("  device   gate um2  " + "  ".join(f"{metal:>7}" for metal in matching.METALS))
    for name in names:
        row = covered[name]
        print(f"  {name:<7} {row['gate']:9.0f}  " + "  ".join(f"{row[metal]:7.0f}" for metal in matching.METALS))
    for (first, second), (difference, metal) in matching.coverage_differences(layout, cell, DEVICE_PAIRS).items():
        print(f"  {first}/{second}: worst {metal}, {difference * 100:.2f} % of the gate")


if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    print("extracted capacitance")
    print_capacitance(sys.argv[1] if len(sys.argv) > 1 else EXTRACTED)
    print("metal over the gates (um2)")
    print_coverage(sys.argv[2] if len(sys.argv) > 2 else GDS)
