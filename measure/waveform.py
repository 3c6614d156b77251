"""Waveform files written by ngspice wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from measure import MeasureError


def read_waveform(path, columns=(), min_rows=2):
    """Return the time array and a dict of every other column, by vector name."""
    path = Path(path)

    # Read
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: waveform file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read waveform file: {error}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: waveform file is empty")

    # Header
    header_number, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names on line {header_number} (ngspice needs 'set wr_vecnames')")
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is '{names[0]}', expected 'time' (ngspice needs 'set wr_singlescale')")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column names repeated in the header: {', '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}; the header has {' '.join(names)}")

    # Rows
    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data row(s), at least {min_rows} needed")
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values, the header names {len(names)} columns")

    # Values
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number, field = next((number, field) for number, fields in rows for field in fields if not _is_number(field))
        raise MeasureError(f"{path}: line {number}: '{field}' is not a number") from None
    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        number, fields = rows[row]
        raise MeasureError(f"{path}: line {number}: {names[column]} is {fields[column]}, not a finite number")

    # Time
    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: line {rows[row][0]}: time {time[row]:.9g} does not increase on the previous row")

    return time, {name: data[:, column] for column, name in enumerate(names) if column > 0}


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True

