"""Fundamental, mean and extremes of a periodic signal over its last whole periods."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.waveform import read_waveform

MIN_POINTS_PER_PERIOD = 64


@dataclass(frozen=True)
class Tone:
    amplitude: float
    phase_deg: float
    mean: float
    minimum: float
    maximum: float


class Window:
    """Whole periods of a record ending at its last sample, or at end, on a uniform grid."""

    def __init__(self, time, freq, periods=10, points_per_period=MIN_POINTS_PER_PERIOD, end=None):
        if not freq > 0:
            raise MeasureError(f"frequency {freq} Hz is not positive")
        if int(periods) != periods or periods < 1:
            raise MeasureError(f"periods {periods} is not a positive whole number")
        if points_per_period < MIN_POINTS_PER_PERIOD:
            raise MeasureError(f"{points_per_period} points per period, at least {MIN_POINTS_PER_PERIOD} needed")
        self.time = np.asarray(time, dtype=float)
        self.freq = float(freq)
        self.periods = int(periods)
        if self.time.ndim != 1 or self.time.size < 2 or not (np.diff(self.time) > 0).all():
            raise MeasureError("time axis is not a strictly increasing series of two or more samples")

        # Window
        span = self.periods / self.freq
        last = self.time[-1]
        if end is None:
            end = last
        elif not self.time[0] < end <= last + 1e-6 * span:
            raise MeasureError(f"window end {end:.6g} s lies outside the record, {self.time[0]:.6g} to {last:.6g} s")
        self.start = end - span
        self.end = min(end, last)
        if self.start < self.time[0] - 1e-9 * span:
            record = (end - self.time[0]) * self.freq
            raise MeasureError(
                f"record covers {record:.3g} periods of {self.freq:.6g} Hz before {end:.6g} s, "
                f"{self.periods} are needed"
            )

        # Grid and DFT kernel
        # The grid leaves out the end point so that it holds whole periods exactly.
        count = self.periods * int(points_per_period)
        self.grid = self.start + np.arange(count) * (span / count)
        cycles = self.periods * np.arange(count) / count
        self._kernel = (2.0 / count) * np.exp(-2j * np.pi * (cycles + self.freq * self.start))
        self._inside = (self.time > self.start) & (self.time < self.end)

    def resample(self, values):
        return np.interp(self.grid, self.time, self._checked(values))

    def phasor(self, values):
        """Peak amplitude and phase of the fundamental, cosine reference at time zero."""
        return complex(np.dot(self.resample(values), self._kernel))

    def mean(self, values):
        return float(self.resample(values).mean())

    def samples(self, values):
        """Raw samples in the window, with the values at its ends interpolated."""
        values = self._checked(values)
        first, last = np.interp([self.start, self.end], self.time, values)
        return np.concatenate(([first], values[self._inside], [last]))

    def minimum(self, values):
        return float(self.samples(values).min())

    def maximum(self, values):
        return float(self.samples(values).max())

    def time_above(self, values, level):
        """Time per period spent above level, on the window's uniform grid."""
        return float((self.resample(values) > level).mean()) / self.freq

    def _checked(self, values):
        values = np.asarray(values, dtype=float)
        if values.shape != self.time.shape:
            raise MeasureError(f"signal has {values.size} samples, the time axis {self.time.size}")
        if not np.isfinite(values).all():
            raise MeasureError("signal holds values that are not finite")
        return values

    def tone(self, values):
        phasor = self.phasor(values)
        window_samples = self.samples(values)
        return Tone(
            amplitude=abs(phasor),
            phase_deg=wrap_phase_deg(np.degrees(np.angle(phasor))),
            mean=self.mean(values),
            minimum=float(window_samples.min()),
            maximum=float(window_samples.max()),
        )


def fundamental(time, values, freq, periods=10, points_per_period=MIN_POINTS_PER_PERIOD):
    return Window(time, freq, periods, points_per_period).tone(values)


def wrap_phase_deg(phase_deg):
    """Wrap to (-180, 180]."""
    wrapped = np.mod(phase_deg, 360.0)
    return float(wrapped - 360.0 if wrapped > 180.0 else wrapped)


def phase_difference_deg(a, b):
    """Phase of tone b relative to tone a."""
    return wrap_phase_deg(b.phase_deg - a.phase_deg)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone", description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--periods", type=int, default=10, help="whole periods at the end of the record")
    parser.add_argument("file", help="ngspice wrdata file")
    parser.add_argument("column", help="signal column")
    parser.add_argument("reference", nargs="?", help="column that the phase is taken against")
    args = parser.parse_args(argv)

    try:
        signal, phase = _measure_file(args.file, args.freq, args.periods, args.column, args.reference)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"amplitude = {signal.amplitude:.7g}")
    print(f"phase_deg = {phase:.7g}")
    print(f"mean = {signal.mean:.7g}")
    return 0


def _measure_file(path, freq, periods, column, reference):
    time, signals = read_waveform(path, [column] + ([reference] if reference else []))
    try:
        window = Window(time, freq, periods)
        signal = window.tone(signals[column])
        if reference:
            return signal, phase_difference_deg(window.tone(signals[reference]), signal)
        return signal, signal.phase_deg
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


if __name__ == "__main__":
    sys.exit(main())
