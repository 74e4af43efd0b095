#!/usr/bin/env python3
# Bench names of a sign-off configuration and of the files it includes
import sys
import tomllib
from pathlib import Path


def configurations(path):
    """A configuration and every file it includes, included files first."""
    with open(path, "rb") as file:
        config = tomllib.load(file)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]

    # Include paths are relative to the project's root, as every path in a configuration is.
    found = []
    for other in included:
        found += configurations(Path(other))
    return found + [config]


def bench_names(path):
    return [bench["name"] for config in configurations(path) for bench in config.get("bench", [])]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: crossings.py CONFIG", file=sys.stderr)
        return 2
    try:
        names = bench_names(Path(argv[0]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    if not names:
        print(f"crossings.py: {argv[0]} names no bench", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
