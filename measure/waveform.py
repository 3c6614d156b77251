"""Waveform files written by ngspice wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from measure import MeasureError, read_text


def read_waveform(path, columns=(), min_rows=2):
    """Return the time array and a dict of every other column, by vector name."""
    return read_table(path, "time", "waveform", columns, min_rows)


def read_table(path, scale, what, columns=(), min_rows=2, complex_pairs=False):
    """Return the scale column and a dict of the others, by vector name.

    With complex_pairs, each vector is two columns under one name, real then imaginary, as
    ngspice writes a complex vector, and it comes back complex.
    """
    path = Path(path)

    # Read
    text = read_text(path, what)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: {what} file is empty")

    # Header
    header_number, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names on line {header_number} (ngspice needs 'set wr_vecnames')")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', expected '{scale}' (ngspice needs 'set wr_singlescale')")
    if complex_pairs:
        parts = names[1:]
        if len(parts) % 2 or any(real != imaginary for real, imaginary in zip(parts[::2], parts[1::2])):
            raise MeasureError(f"{path}: header does not hold a real and an imaginary column for each vector")
        vectors = parts[::2]
    else:
        vectors = names[1:]
    repeated = sorted({name for name in vectors if vectors.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column names repeated in the header: {', '.join(repeated)}")
    missing = [name for name in columns if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; the header has {' '.join(names)}")

    # Rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least {min_rows} needed")
    data = parse_rows(path, rows, names)

    # Scale
    values = data[:, 0]
    steps = np.diff(values)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: line {rows[row][0]}: {scale} {values[row]:.9g} does not increase on the previous row")

    if complex_pairs:
        return values, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(vectors)}
    return values, {name: data[:, column] for column, name in enumerate(names) if column > 0}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def parse_rows(path, rows, names):
    """Array of the (line number, fields) rows, one finite number for each of names in every row."""
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, the header names {len(names)} columns")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        data = None
    if data is None or not np.isfinite(data).all():
        for number, fields in rows:
            for name, field in zip(names, fields):
                if not _is_finite(field):
                    raise MeasureError(f"{path}: line {number}: {name} is '{field}', not a finite number")
    return data


def _is_finite(field):
    try:
        return np.isfinite(float(field))
    except ValueError:
        return False

