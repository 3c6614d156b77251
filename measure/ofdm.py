"""A clipped 100 MHz 64-QAM OFDM test record and the EVM of a PA's output against it."""

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

# 5G NR FR2 numerology
SUBCARRIER_SPACING = 120e3
FFT_SIZE = 4096
SAMPLE_RATE = FFT_SIZE * SUBCARRIER_SPACING
CYCLIC_PREFIX = 288
ACTIVE_SUBCARRIERS = 792
OCCUPIED_BANDWIDTH = ACTIVE_SUBCARRIERS * SUBCARRIER_SPACING
ACTIVE = np.arange(-ACTIVE_SUBCARRIERS // 2, ACTIVE_SUBCARRIERS // 2)

CLIP_PASSES = 4
PAPR_TOLERANCE_DB = 1e-4

# Gray-coded 64-QAM, three bits per axis
QAM_LEVELS = 8
QAM_SCALE = 1.0 / math.sqrt(42.0)


@dataclass(frozen=True, eq=False)
class OfdmRecord:
    samples: np.ndarray
    symbols: np.ndarray
    sample_rate: float
    fft_size: int
    cyclic_prefix: int
    active: np.ndarray
    seed: int
    papr_db: float

    @property
    def symbol_length(self):
        return self.fft_size + self.cyclic_prefix


def gray_levels(bits):
    """Amplitude levels -7 to 7 of one axis from its three Gray-coded bits."""
    bits = np.asarray(bits)
    binary = bits ^ (bits >> 1) ^ (bits >> 2)
    return 2 * binary - (QAM_LEVELS - 1)


def qam64(rng, shape):
    """Unit-power 64-QAM points from random six-bit words, in-phase bits high."""
    words = rng.integers(0, 64, size=shape)
    return QAM_SCALE * (gray_levels(words >> 3) + 1j * gray_levels(words & 7))


def modulate(bins):
    """Samples with cyclic prefix from a symbols x 792 array of subcarrier values.

    Unit-power subcarriers give unit mean power in the samples.
    """
    bins = np.asarray(bins, dtype=complex)
    if bins.ndim != 2 or bins.shape[1] != ACTIVE_SUBCARRIERS:
        raise MeasureError(f"subcarrier array has shape {bins.shape}, expected (symbols, {ACTIVE_SUBCARRIERS})")
    grid = np.zeros((bins.shape[0], FFT_SIZE), dtype=complex)
    grid[:, ACTIVE % FFT_SIZE] = bins
    bodies = np.fft.ifft(grid, axis=1) * (FFT_SIZE / math.sqrt(ACTIVE_SUBCARRIERS))
    return _with_prefix(bodies)


def papr_db(samples):
    """Peak power over mean power, in dB."""
    return _papr_of_power(np.abs(_checked_samples(samples)) ** 2)


def make_record(seed=1, symbols=4, papr_db=8.0):
    """A fixed-seed OFDM record, clipped to papr_db and normalised to unit mean power.

    Clip and filter passes bring the peaks down with the spectrum kept inside the active
    subcarriers, and a final hard clip sets the PAPR. With papr_db None the record is left
    unclipped.
    """
    if isinstance(symbols, bool) or int(symbols) != symbols or symbols < 1:
        raise MeasureError(f"symbol count {symbols} is not a whole number of at least 1")
    if papr_db is not None and not papr_db > 0:
        raise MeasureError(f"PAPR target {papr_db} dB is not positive")

    rng = np.random.default_rng(seed)
    points = qam64(rng, (int(symbols), ACTIVE_SUBCARRIERS))
    samples = modulate(points)

    if papr_db is not None:
        unclipped_db = _papr_of_power(np.abs(samples) ** 2)
        if unclipped_db <= papr_db:
            raise MeasureError(
                f"unclipped record peaks at {unclipped_db:.3f} dB PAPR, not above the {papr_db} dB target"
            )
        samples = _clip_and_filter(samples, papr_db)
        samples = _final_clip(samples, papr_db)

    samples = samples / math.sqrt(np.mean(np.abs(samples) ** 2))
    for array in (samples, points):
        array.setflags(write=False)
    return OfdmRecord(
        samples=samples,
        symbols=points,
        sample_rate=SAMPLE_RATE,
        fft_size=FFT_SIZE,
        cyclic_prefix=CYCLIC_PREFIX,
        active=ACTIVE.copy(),
        seed=seed,
        papr_db=_papr_of_power(np.abs(samples) ** 2),
    )


def demodulate(record, samples):
    """Symbols x 792 array of the active subcarriers of samples, timed as record."""
    samples = _checked_samples(samples)
    if samples.size != record.samples.size:
        raise MeasureError(f"{samples.size} samples given, the record has {record.samples.size}")
    bodies = samples.reshape(-1, record.symbol_length)[:, record.cyclic_prefix :]
    spectrum = np.fft.fft(bodies, axis=1) * (math.sqrt(record.active.size) / record.fft_size)
    return spectrum[:, record.active % record.fft_size]


def best_fit_gain(reference, measured):
    """Complex g that minimises the sum of |measured - g reference|^2."""
    reference = np.asarray(reference, dtype=complex)
    measured = np.asarray(measured, dtype=complex)
    if reference.shape != measured.shape:
        raise MeasureError(f"reference has shape {reference.shape}, measured {measured.shape}")
    if not (np.isfinite(reference).all() and np.isfinite(measured).all()):
        raise MeasureError("reference or measured values are not finite")
    power = np.vdot(reference, reference).real
    if not power > 0:
        raise MeasureError("reference has no power, so no gain fits it")
    return complex(np.vdot(reference, measured) / power)


def evm_pct(record, output):
    """EVM of output in percent, against the clipped record that drove the PA.

    The reference is the clipped input, not the ideal QAM points, so the figure is the PA's
    own EVM and leaves out what clipping costs (see clipping_evm_pct).
    """
    return _evm_pct(demodulate(record, record.samples), demodulate(record, output))


def clipping_evm_pct(record):
    """EVM in percent of the clipped record against the ideal QAM points it carries."""
    return _evm_pct(record.symbols, demodulate(record, record.samples))


def spectrum_db(samples, sample_rate, segment=1024, bandwidth=OCCUPIED_BANDWIDTH):
    """Averaged Hann-window periodogram, half-overlapped segments.

    Returns the frequency offsets in Hz and the power in dB relative to the mean over the
    band |f| < bandwidth / 2.
    """
    samples = _checked_samples(samples)
    if not sample_rate > 0:
        raise MeasureError(f"sample rate {sample_rate} Hz is not positive")
    if isinstance(segment, bool) or int(segment) != segment or segment < 16:
        raise MeasureError(f"segment of {segment} samples, a whole number of at least 16 needed")
    segment = int(segment)
    if samples.size < segment:
        raise MeasureError(f"record of {samples.size} samples is shorter than one {segment}-sample segment")

    # Periodogram
    step = segment // 2
    starts = np.arange(0, samples.size - segment + 1, step)
    window = np.hanning(segment)
    pieces = samples[starts[:, None] + np.arange(segment)] * window
    power = np.mean(np.abs(np.fft.fft(pieces, axis=1)) ** 2, axis=0)
    freq = np.fft.fftfreq(segment, 1.0 / sample_rate)
    order = np.argsort(freq)
    freq, power = freq[order], power[order]

    # Relative to the band
    inside = np.abs(freq) < bandwidth / 2
    if not inside.any():
        raise MeasureError(f"no frequency bin lies inside the {bandwidth:.6g} Hz band")
    band_mean = power[inside].mean()
    if not band_mean > 0:
        raise MeasureError("record has no power in the band")
    return freq, 10.0 * np.log10(np.maximum(power, band_mean * 1e-30) / band_mean)


def _evm_pct(reference, measured):
    gain = best_fit_gain(reference, measured)
    ideal = gain * reference
    ideal_power = np.vdot(ideal, ideal).real
    if not ideal_power > 0:
        raise MeasureError("output holds nothing of the reference, so EVM has no meaning")
    error = measured - ideal
    return 100.0 * math.sqrt(np.vdot(error, error).real / ideal_power)


def _checked_samples(samples):
    samples = np.asarray(samples)
    if samples.ndim != 1:
        raise MeasureError(f"samples have shape {samples.shape}, a one-dimensional record is needed")
    if samples.size == 0:
        raise MeasureError("record of samples is empty")
    if not np.isfinite(samples).all():
        raise MeasureError("samples hold values that are not finite")
    return samples.astype(complex)


def _papr_of_power(power):
    mean = power.mean()
    if not mean > 0:
        raise MeasureError("record has no power, so its PAPR has no value")
    return 10.0 * math.log10(power.max() / mean)


def _with_prefix(bodies):
    return np.concatenate((bodies[:, -CYCLIC_PREFIX:], bodies), axis=1).ravel()


def _bodies(samples):
    return samples.reshape(-1, FFT_SIZE + CYCLIC_PREFIX)[:, CYCLIC_PREFIX:]


def _hard_clip(samples, limit):
    magnitude = np.abs(samples)
    return samples * np.minimum(1.0, limit / np.maximum(magnitude, 1e-300))


def _clip_and_filter(samples, target_db):
    outside = np.ones(FFT_SIZE, dtype=bool)
    outside[ACTIVE % FFT_SIZE] = False
    for _ in range(CLIP_PASSES):
        rms = math.sqrt(np.mean(np.abs(samples) ** 2))
        clipped = _hard_clip(_bodies(samples), rms * 10.0 ** (target_db / 20.0))
        spectrum = np.fft.fft(clipped, axis=1)
        spectrum[:, outside] = 0.0
        samples = _with_prefix(np.fft.ifft(spectrum, axis=1))
    return samples


def _final_clip(samples, target_db):
    # Clipping lowers the rms as well as the peak, so we solve for the limit by bisection.
    # The PAPR after a hard clip rises monotonically with the limit.
    power = np.abs(samples) ** 2
    filtered_db = _papr_of_power(power)
    if filtered_db < target_db:
        raise MeasureError(
            f"clip and filter left the record at {filtered_db:.3f} dB PAPR, under the {target_db} dB target"
        )

    low, high = 0.0, power.max()
    for _ in range(200):
        middle = 0.5 * (low + high)
        papr = 10.0 * math.log10(middle / np.minimum(power, middle).mean())
        if abs(papr - target_db) < PAPR_TOLERANCE_DB:
            break
        if papr > target_db:
            high = middle
        else:
            low = middle
    else:
        raise MeasureError(f"no clipping level gives {target_db} dB PAPR")
    return _hard_clip(samples, math.sqrt(middle))
