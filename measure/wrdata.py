"""Reader for the text files that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError

MIN_ROWS = 4


def read(path, vectors=None):
    """Return the vectors of a wrdata file, keyed by lower-case name.

    The file must be written with wr_vecnames and wr_singlescale set. A name
    that appears in two adjacent columns is a complex vector (real part, then
    imaginary part). The first column is the scale (time or frequency).
    """
    path = Path(path)
    text = read_text(path)

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [name.lower() for name in lines[0][1].split()]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")

    # columns to vectors
    groups = []
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            groups.append((name, column, True))
            column += 2
        else:
            groups.append((name, column, False))
            column += 1
    seen = [name for name, _, _ in groups]
    for name in seen:
        if seen.count(name) > 1:
            hint = " (set wr_singlescale before wrdata)" if name == seen[0] else ""
            raise MeasureError(f"{path}: vector {name} appears more than once{hint}")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} are needed")

    table = np.array(rows)
    data = {}
    for name, column, is_complex in groups:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]

    scale = groups[0][0]
    if np.iscomplexobj(data[scale]):
        raise MeasureError(f"{path}: the scale {scale} is complex")
    if np.any(np.diff(data[scale]) <= 0):
        raise MeasureError(f"{path}: the scale {scale} is not strictly increasing")

    for name in vectors or ():
        vector(data, name, path)
    return data


def read_text(path):
    """The text of an input file, or a MeasureError that names it."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


def vector(data, name, path="data"):
    """Look up one vector by name, case-insensitively."""
    key = name.strip().lower()
    if key not in data:
        known = " ".join(data)
        raise MeasureError(f"{path}: no vector {name} (the file has: {known})")
    return data[key]


def scale(data):
    """The first column of the file (time or frequency)."""
    return next(iter(data.values()))


def write(path, columns):
    """Write vectors in the wrdata format, complex ones as two columns.

    columns is an ordered mapping of name to array, the scale first. We use
    this for test inputs and derived data.
    """
    names = []
    fields = []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values.astype(float))
    table = np.column_stack(fields)
    header = "".join(f" {name:<15}" for name in names)
    body = "\n".join(" ".join(f"{value: .8e}" for value in row) + " " for row in table)
    Path(path).write_text(header + "\n" + body + "\n")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
