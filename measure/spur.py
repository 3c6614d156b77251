"""Largest output tone that is not a harmonic of the drive, from a stretch of a driven record."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

SEARCH_HZ = (1e9, 60e9)

# Tones within this distance of a harmonic are left out. The carrier's slow drift over the
# stretch (self-heating and bias sag) is fitted away with it, and spreads no further.
GUARD_HZ = 0.5e9

# Harmonics fitted and removed, each with an envelope of this polynomial order
HARMONICS = 4
ENVELOPE_ORDER = 2

# Resampling of the residual, and zero padding so a tone between bins loses under 0.1 dB
RESAMPLE_STEP = 0.5e-12
PADDING = 4

# The stretch must hold enough of the lowest searched tone, and enough points per carrier period
MIN_SEARCH_PERIODS = 4
MIN_POINTS_PER_PERIOD = 16


@dataclass(frozen=True)
class Spur:
    dbc: float
    freq_hz: float
    carrier: float


def _harmonic_basis(time, freq, harmonics, order):
    """Columns of DC and each harmonic's cosine and sine, times each power of normalised time."""
    middle = 0.5 * (time[0] + time[-1])
    scaled = (time - middle) / (0.5 * (time[-1] - time[0]))
    columns = []
    for power in range(order + 1):
        envelope = scaled**power
        columns.append(envelope)
        for harmonic in range(1, harmonics + 1):
            angle = 2.0 * np.pi * harmonic * freq * (time - middle)
            columns += [envelope * np.cos(angle), envelope * np.sin(angle)]
    return np.column_stack(columns)


def largest_spur(time, values, freq, start, end, search_hz=SEARCH_HZ, guard_hz=GUARD_HZ):
    """Largest tone in search_hz, away from the harmonics of freq, over start to end, in dBc."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError(f"{time.size} time points against {values.size} values")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("record holds values that are not finite")
    if not (np.diff(time) > 0).all():
        raise MeasureError("time axis is not strictly increasing")
    if not freq > 0:
        raise MeasureError(f"drive frequency {freq} Hz is not positive")
    low, high = search_hz
    if not 0 < low < high:
        raise MeasureError(f"search span {low:g} to {high:g} Hz is empty")
    span = end - start
    if not (time[0] <= start < end <= time[-1] + 1e-6 * span):
        raise MeasureError(f"stretch {start:.6g} to {end:.6g} s lies outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    end = min(end, time[-1])
    if span * low < MIN_SEARCH_PERIODS:
        raise MeasureError(f"stretch of {span:.3g} s holds {span * low:.3g} periods of {low:g} Hz, {MIN_SEARCH_PERIODS} needed")

    inside = (time >= start) & (time <= end)
    t, v = time[inside], values[inside]
    if t.size < MIN_POINTS_PER_PERIOD * span * freq:
        raise MeasureError(f"{t.size} points over {span * freq:.1f} periods, {MIN_POINTS_PER_PERIOD} per period needed")

    # Harmonic fit, each sample weighted by the time it stands for
    step = np.gradient(t)
    weight = np.sqrt(step / step.mean())
    basis = _harmonic_basis(t, freq, HARMONICS, ENVELOPE_ORDER)
    coefficients = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)[0]
    carrier = math.hypot(coefficients[1], coefficients[2])
    if not carrier > 0:
        raise MeasureError("the record carries no tone at the drive frequency")
    residual = v - basis @ coefficients

    # Spectrum of the residual, Hann window, scaled to peak tone amplitude
    grid = np.arange(t[0], t[-1], RESAMPLE_STEP)
    samples = np.interp(grid, t, residual)
    window = np.hanning(grid.size)
    size = PADDING * grid.size
    spectrum = 2.0 * np.abs(np.fft.rfft(samples * window, size)) / window.sum()
    frequencies = np.fft.rfftfreq(size, RESAMPLE_STEP)

    # Search band without the harmonics
    allowed = (frequencies >= low) & (frequencies <= high)
    for harmonic in range(1, int(high / freq) + 2):
        allowed &= np.abs(frequencies - harmonic * freq) > guard_hz
    if not allowed.any():
        raise MeasureError("the guards around the harmonics leave nothing of the search span")
    index = np.flatnonzero(allowed)[int(np.argmax(spectrum[allowed]))]
    amplitude = max(spectrum[index], 1e-30 * carrier)
    return Spur(20.0 * math.log10(amplitude / carrier), float(frequencies[index]), carrier)
