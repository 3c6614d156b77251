"""Envelope files of the model testbench: a '#' header of column names, the sample count, then the rows."""

import re
from pathlib import Path

import numpy as np

from measure import MeasureError, read_text
from measure.waveform import parse_rows


def write_envelope(path, columns):
    """Write columns, a dict of column name to samples, all of the same length."""
    names = list(columns)
    if not names:
        raise MeasureError(f"{path}: no columns to write")
    bad = [name for name in names if not name or any(character.isspace() or character == "#" for character in name)]
    if bad:
        raise MeasureError(f"{path}: column name(s) {bad} cannot stand in a header")

    arrays = [np.asarray(columns[name]) for name in names]
    if any(np.iscomplexobj(values) or values.ndim != 1 for values in arrays):
        raise MeasureError(f"{path}: every column must be a one-dimensional real array")
    lengths = {name: values.size for name, values in zip(names, arrays)}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"{path}: columns of different lengths {lengths}")
    try:
        data = np.column_stack(arrays).astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: a column holds values that are not numbers") from None
    if data.shape[0] == 0:
        raise MeasureError(f"{path}: no samples to write")
    if not np.isfinite(data).all():
        raise MeasureError(f"{path}: a sample is not a finite number")

    with open(path, "w") as file:
        file.write("# " + " ".join(names) + "\n")
        file.write(f"{data.shape[0]}\n")
        np.savetxt(file, data, fmt="% .16e")


def read_envelope(path, names):
    """Return a dict of column name to samples, for a file whose header names exactly these columns."""
    path = Path(path)
    names = list(names)

    # Read
    text = read_text(path, "envelope")
    lines = text.splitlines()
    if not text.strip():
        raise MeasureError(f"{path}: envelope file is empty")

    # Header
    if not lines[0].startswith("#"):
        raise MeasureError(f"{path}: line 1 is not a '#' header of column names")
    found = lines[0][1:].split()
    if found != names:
        raise MeasureError(f"{path}: header names {' '.join(found) or 'no columns'}, expected {' '.join(names)}")

    # Count
    fields = lines[1].split() if len(lines) > 1 else []
    if len(fields) != 1 or not re.fullmatch("[0-9]+", fields[0]) or int(fields[0]) < 1:
        raise MeasureError(f"{path}: line 2 is '{' '.join(fields)}', not a whole sample count")
    count = int(fields[0])

    # Rows
    rows = [(number, line.split()) for number, line in enumerate(lines[2:], 3) if line.strip()]
    if len(rows) < count:
        raise MeasureError(f"{path}: truncated, {len(rows)} of {count} rows")
    if len(rows) > count:
        raise MeasureError(f"{path}: {len(rows)} rows, the count says {count}")
    data = parse_rows(path, rows, names)

    return {name: data[:, column] for column, name in enumerate(names)}
