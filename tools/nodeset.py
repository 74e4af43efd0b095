#!/usr/bin/env python3
"""Write benches/nodeset.inc: a guess for every net of the amplifier at every corner."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy

from crossings import configurations

CONFIG = Path("tools/nodeset.toml")
RUN = Path("build/nodeset")

# Guesses are kept to the millivolt, so that a rerun on another machine writes
# the same file.
DIGITS = 3


class NodesetError(Exception):
    pass


def corners(path):
    """(name, corner_index) of every corner of a configuration and its includes."""
    found = []
    for config in configurations(path):
        for corner in config.get("corner", []):
            index = corner.get("params", {}).get("corner_index")
            if not isinstance(index, int):
                raise NodesetError(f"{path}: corner {corner.get('name')} has no integer corner_index")
            found.append((corner["name"], index))
    return found


def read_raw(path):
    """Node voltages of an ASCII raw file written by ngspice after op."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NodesetError(f"{path}: not an ngspice ASCII raw file") from None

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise NodesetError(f"{path}: unreadable variable line '{line}'")
        names.append((words[1], words[2]))

    # the first value shares its line with the point's index
    values = " ".join(lines[values_at:]).split()[1:]
    if len(values) != count:
        raise NodesetError(f"{path}: {count} variables but {len(values)} values")
    return {name[2:-1]: float(value) for (name, kind), value in zip(names, values)
            if kind == "voltage" and name.startswith("v(")}


def amplifier_nets(voltages):
    """OUT, IBIAS, and the nets of the amplifier and its blocks.

    IBIAS is fed from a current source, so without a guess it starts at 0 V
    and the whole bias chain with it. Inner nodes of the kit's devices
    (xdut.xdiv.xr1.dt, xdut.xout.xc1.1, the PSP model's own) are left out: a
    drawn block is extracted under other device names, so a guess there would
    name a node that doesn't exist.
    """
    return sorted(name for name in voltages
                  if name in ("out", "ibias") or (name.startswith("xdut.") and name.count(".") <= 2))


# Operating points of tools/oppoint.sp: the fixture's levels, then a step
# along each of the input common mode, REF, OUT and the gain pins, then OUT
# held at its floor and at its top by the Y clamps. The guess is a plane
# through the points in the deck's parameters cm, ref, vout, g1 and g0, with
# a term for the code that sets both pins and one for the tap's share of OUT,
# which follows the feedback factor (2 units of 100 at gain 50, 5 at gain 20).
# A deck whose OUT rests at a rail sets rail to -1 or 1, which adds the step
# that the clamps' comparators and the loop take there.
POINTS = ["base", "cm", "ref_low", "ref_high", "out_high", "out_low", "g20", "g20_out",
          "g100", "g200", "g200_out", "floor", "top"]
GAINS = {(0, 0): 50, (0, 1): 20, (1, 0): 100, (1, 1): 200}
RAILS = {"floor": -1, "top": 1}


def axes(point, raw):
    """The terms of the plane, as written in the include and as read off a point."""
    g1 = round(raw["g1s"] / raw["vdd"])
    g0 = round(raw["g0s"] / raw["vdd"])
    rail = RAILS.get(point, 0)
    return {
        "(cm + 0.1)": raw["cm"] + 0.1,
        "(ref - 1)": raw["ref"] - 1.0,
        "(vout - 1)": raw["out"] - 1.0,
        "g1": g1,
        "g0": g0,
        "g1 * g0": g1 * g0,
        "(50 / gain - 1) * (vout - 1)": (50 / GAINS[g1, g0] - 1) * (raw["out"] - 1.0),
        "(rail < 0)": float(rail < 0),
        "(rail > 0)": float(rail > 0),
    }


def fit(raws):
    """raws: {point: {node: volts}} of one corner; {node: (value, {term: slope})}"""
    names = list(axes("base", raws["base"]))
    rows = numpy.array([[1.0] + list(axes(point, raw).values()) for point, raw in raws.items()])
    if numpy.linalg.matrix_rank(rows) < len(names) + 1:
        raise NodesetError("the operating points do not span every term of the guess")

    fitted = {}
    for node in amplifier_nets(raws["base"]):
        volts = numpy.array([raw[node] for raw in raws.values()])
        terms = numpy.linalg.lstsq(rows, volts, rcond=None)[0]
        fitted[node] = (terms[0], dict(zip(names, terms[1:])))
    return fitted


def select(values):
    """values: [(corner_index, text)], the lowest index first, which is also the default."""
    if len({value for _, value in values}) == 1:
        return values[0][1]
    text = values[0][1]
    for index, value in reversed(values[1:]):
        text = f"(corner_index == {index} ? {value} : {text})"
    return text


def number(value):
    return f"{value:.{DIGITS}f}"


def expression(per_corner):
    """per_corner: [(corner_index, (value, slopes))] for one node."""
    parts = [select([(index, number(value)) for index, (value, _) in per_corner])]
    for term in per_corner[0][1][1]:
        slopes = [(index, slopes[term]) for index, (_, slopes) in per_corner]
        # a term that moves the guess by under a millivolt over 1.6 V is left out
        if max(abs(k) for _, k in slopes) * 1.6 < 10 ** -DIGITS:
            continue
        parts.append(f"{select([(index, number(k)) for index, k in slopes])} * {term}")
    return "{" + " + ".join(parts) + "}"


def write(fits, path):
    """fits: {corner_index: {node: (value, slopes)}}"""
    indices = sorted(fits)
    nodes = sorted(fits[indices[0]])
    for index in indices[1:]:
        if sorted(fits[index]) != nodes:
            raise NodesetError(f"corner_index {index} has other nets than corner_index {indices[0]}")

    lines = [
        "* operating-point guess for every net of the amplifier, by corner_index,",
        "* following the deck's cm, ref, vout, g1, g0 and rail",
        "* Generated by tools/nodeset.py from schematic operating points, do not edit.",
    ]
    for node in nodes:
        per_corner = [(index, fits[index][node]) for index in indices]
        lines.append(f".nodeset v({node})={expression(per_corner)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(nodes)


def simulate(names, jobs):
    command = ["signoff", "sim", str(CONFIG), "oppoint", "--corner", ",".join(names),
               "--schematic", "--samples", "0", "-j", str(jobs), "--out", str(RUN)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise NodesetError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="the include to write, benches/nodeset.inc")
    parser.add_argument("-j", type=int, default=min(7, os.cpu_count() or 1), help="cores")
    args = parser.parse_args(argv)

    try:
        found = corners(CONFIG)
        indices = [index for _, index in found]
        if len(set(indices)) != len(indices):
            raise NodesetError(f"{CONFIG}: two corners share a corner_index: {found}")
        simulate([name for name, _ in found], args.j)
        fits = {}
        for name, index in found:
            folder = RUN / "spec" / "oppoint" / name
            fits[index] = fit({point: read_raw(folder / f"{point}.raw") for point in POINTS})
        count = write(fits, args.output)
    except (OSError, tomllib.TOMLDecodeError, NodesetError) as error:
        print(f"nodeset.py: {error}", file=sys.stderr)
        return 1
    print(f"nodeset.py: {count} nets at {len(found)} corners in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
