"""Product measurements on Anistak simulation waveforms."""

import sys
from pathlib import Path


class MeasureError(Exception):
    """A figure that cannot be measured from its inputs."""


def read_text(path, what):
    """The text of a file, or a MeasureError that names the file and what it should have been."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: {what} file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read {what} file: {error}") from None


def print_figures(figures, notes=()):
    """Figures as the 'name = number' lines that the testbenches report, notes as '*' lines."""
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")


def report(measurement, *arguments):
    """Print the figures and notes of measurement(*arguments), or its error; the command's exit status."""
    try:
        figures, notes = measurement(*arguments)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures, notes)
    return 0
