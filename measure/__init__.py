"""Product measurements on Anistak simulation waveforms."""

import sys


class MeasureError(Exception):
    """A figure that cannot be measured from its inputs."""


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
