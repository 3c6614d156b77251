"""Product measurements on Anistak simulation waveforms."""


class MeasureError(Exception):
    """A figure that cannot be measured from its inputs."""
