# Device sizes read from the project's SPICE files, for the tests
import re


def size_of(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            size = dict(re.findall(r"\b(w|l|ng)=(\S+)", line))
            size.setdefault("ng", "1")
            return size
    raise AssertionError(f"{name} is not in {path}")


def microns(value):
    if not value.endswith("u"):
        raise AssertionError(f"{value} is not in um")
    return float(value[:-1])
