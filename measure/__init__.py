"""Product measurements on Anistak simulation waveforms."""


class MeasureError(Exception):
    """A figure that cannot be measured from its inputs."""


def print_figures(figures, notes=()):
    """Figures as the 'name = number' lines that the testbenches report, notes as '*' lines."""
    for note in notes:
        print(f"* {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
