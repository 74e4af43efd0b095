#!/usr/bin/env python3
# Bench list and figure lines for make crossings
import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def bench_names(path):
    with open(path, "rb") as file:
        config = tomllib.load(file)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]

    # Include paths are relative to the project's root, as every path in a configuration is.
    names = []
    for other in included:
        names += bench_names(Path(other))
    return names + [bench["name"] for bench in config.get("bench", [])]


def figures(corner, log, benches):
    # signoff sim prints "BENCH CORNER: name=value, ..." for a run that printed
    # figures, and an error in the same place for one that failed.
    text = log.read_text().splitlines()
    lines = {}
    for line in text:
        bench, _, rest = line.partition(f" {corner}: ")
        if rest:
            lines[bench] = rest

    failed = []
    for bench in benches:
        items = lines.get(bench, "").split(", ")
        found = [FIGURE.fullmatch(item) for item in items]
        if not all(found):
            failed.append(bench)
            print(f"{corner} {bench}: {lines.get(bench, 'no result')}", file=sys.stderr)
            continue
        for match in found:
            print(f"{corner} {bench} {match.group(1)} = {match.group(2)}")

    # Missed rows are shown, but only a failed run fails the crossing.
    for line in text:
        if line.startswith("row ") and ", missed " in line:
            print(f"{corner} {line}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bench list and figure lines for make crossings.")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("benches", help="print the bench names of a configuration")
    listing.add_argument("config", type=Path)
    printing = commands.add_parser("figures", help="print the figures of a signoff sim log")
    printing.add_argument("corner")
    printing.add_argument("log", type=Path)
    printing.add_argument("benches", nargs="+")
    options = parser.parse_args(argv)

    try:
        if options.command == "benches":
            names = bench_names(options.config)
            if not names:
                print(f"crossings.py: {options.config} names no bench", file=sys.stderr)
                return 1
            print(" ".join(names))
            return 0
        failed = figures(options.corner, options.log, options.benches)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"crossings.py: {options.corner}: no figures from {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
