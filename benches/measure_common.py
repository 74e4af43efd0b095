# Table reading, input checks and the ngspice log check shared by the kinds of measure.py

import contextlib
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Table reading

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = text.splitlines()
    while rows and not rows[-1].strip():
        rows.pop()
    if not rows:
        raise MeasureError(f"{path}: empty file")
    header = rows[0].split()
    if all(_is_number(word) for word in header):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {row.strip()!r}") from None
        if not all(math.isfinite(value) for value in values[-1]):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
    if not values:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(values)

    # Merge complex pairs
    # wrdata writes a complex vector as two columns under the same name, real
    # part first. The scale is always a single column.
    names = [header[0]]
    columns = [data[:, 0]]
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append(data[:, index] + 1j * data[:, index + 1])
            index += 2
        else:
            columns.append(data[:, index])
            index += 1
        names.append(name)

    lowered = [name.lower() for name in names]
    repeated = sorted({name for name in lowered if lowered.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: vector names repeated in the header: {' '.join(repeated)}")
    return names, columns


def load(path, *wanted):
    names, columns = read_table(path)
    lowered = [name.lower() for name in names]
    found = [columns[0]]
    for name in wanted:
        if name.lower() not in lowered:
            raise MeasureError(f"{path}: no column {name!r} (header names {' '.join(names)})")
        found.append(columns[lowered.index(name.lower())])
    return found


# Input checks

def _vector(name, values, minimum=2):
    values = np.asarray(values)
    if values.ndim != 1 or values.size < minimum:
        raise MeasureError(f"{name} has {values.size} samples, {minimum} or more are needed")
    if not np.issubdtype(values.dtype, np.number):
        raise MeasureError(f"{name} is not numeric")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return values


def _real(name, values, minimum=2):
    values = _vector(name, values, minimum)
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex, a real vector is expected")
    return values.astype(float)


def _same_length(**vectors):
    lengths = {name: len(values) for name, values in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"vectors differ in length: {lengths}")


def _increasing(name, values, strict):
    step = np.diff(values)
    if np.any(step < 0) or (strict and np.any(step == 0)) or values[-1] <= values[0]:
        raise MeasureError(f"{name} is not increasing")


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive, got {value}")


def _nominal(nominal):
    if nominal == 0 or not math.isfinite(nominal):
        raise MeasureError(f"nominal gain must be finite and nonzero, got {nominal}")


def _tolerance(tolerance):
    if not (math.isfinite(tolerance) and tolerance >= 0):
        raise MeasureError(f"tolerance must be zero or positive, got {tolerance}")


# log: a run's operating points

# ngspice's last resort once gmin and source stepping have failed. It then
# goes on from wherever the transient stopped, and says no more than this.
FALLBACK = "Transient op started"


def check_log(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    count = text.count(FALLBACK)
    if count:
        raise MeasureError(f"{path}: {count} operating point(s) fell back to ngspice's transient one "
                           f"({FALLBACK!r}), so the run's figures may be false")


# Shared by the kinds

@contextlib.contextmanager
def blame(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _named_files(directory, prefix):
    paths = sorted(directory.glob(f"{prefix}_*.dat"))
    if not paths:
        raise MeasureError(f"no {prefix}_*.dat in {directory}")
    named = []
    for path in paths:
        name = path.name[len(prefix) + 1:-len(".dat")]
        if not name:
            raise MeasureError(f"{path}: no name after {prefix}_")
        named.append((name, path))
    return named
