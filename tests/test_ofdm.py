import cmath
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.ofdm import (
    ACTIVE_SUBCARRIERS,
    CYCLIC_PREFIX,
    FFT_SIZE,
    OCCUPIED_BANDWIDTH,
    SAMPLE_RATE,
    SUBCARRIER_SPACING,
    best_fit_gain,
    clipping_evm_pct,
    demodulate,
    evm_pct,
    gray_levels,
    make_record,
    modulate,
    papr_db,
    spectrum_db,
)


@pytest.fixture(scope="module")
def record():
    return make_record()


@pytest.fixture(scope="module")
def unclipped():
    return make_record(papr_db=None)


def subcarrier_power(record):
    return float(np.mean(np.abs(demodulate(record, record.samples)) ** 2))


# Numerology

def test_numerology(record):
    assert SAMPLE_RATE == pytest.approx(491.52e6)
    assert SAMPLE_RATE / FFT_SIZE == pytest.approx(120e3)
    assert OCCUPIED_BANDWIDTH == pytest.approx(95.04e6)
    assert record.samples.size == 4 * (FFT_SIZE + CYCLIC_PREFIX)
    assert record.symbols.shape == (4, ACTIVE_SUBCARRIERS)
    assert record.active[0] == -396 and record.active[-1] == 395
    assert np.mean(np.abs(record.samples) ** 2) == pytest.approx(1.0)


@pytest.mark.parametrize("subcarrier", [-396, -1, 0, 7, 395])
def test_tone_lands_on_its_subcarrier(record, subcarrier):
    time = np.arange(record.samples.size) / SAMPLE_RATE
    tone = np.exp(2j * math.pi * subcarrier * SUBCARRIER_SPACING * time)
    values = demodulate(record, tone)
    column = subcarrier + ACTIVE_SUBCARRIERS // 2
    assert np.abs(values[:, column]) == pytest.approx(np.full(4, math.sqrt(ACTIVE_SUBCARRIERS)), rel=1e-9)
    values[:, column] = 0.0
    assert np.abs(values).max() < 1e-9


@pytest.mark.parametrize("subcarrier", [-397, 396])
def test_tone_outside_the_band_is_not_seen(record, subcarrier):
    time = np.arange(record.samples.size) / SAMPLE_RATE
    tone = np.exp(2j * math.pi * subcarrier * SUBCARRIER_SPACING * time)
    assert np.abs(demodulate(record, tone)).max() < 1e-9


# 64-QAM

def test_gray_neighbours_differ_in_one_bit():
    codes = np.argsort(gray_levels(np.arange(8)))
    assert sorted(gray_levels(np.arange(8))) == list(range(-7, 8, 2))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(codes, codes[1:]))


def test_qam_points(record):
    points = record.symbols * math.sqrt(42.0)
    assert np.allclose(points.real, np.round(points.real)) and np.allclose(points.imag, np.round(points.imag))
    assert set(np.round(points.real).astype(int).ravel()) == set(range(-7, 8, 2))
    assert set(np.round(points.imag).astype(int).ravel()) == set(range(-7, 8, 2))
    assert len(set(np.round(points).ravel())) == 64
    assert np.mean(np.abs(record.symbols) ** 2) == pytest.approx(1.0, rel=0.05)


def test_unclipped_record_demodulates_to_its_points(unclipped):
    # The samples are scaled to unit mean power, so the points come back scaled by a real
    # factor close to one.
    values = demodulate(unclipped, unclipped.samples)
    scale = best_fit_gain(unclipped.symbols, values)
    assert scale.real == pytest.approx(1.0, abs=0.01) and abs(scale.imag) < 1e-12
    assert np.abs(values - scale * unclipped.symbols).max() < 1e-9
    assert clipping_evm_pct(unclipped) < 1e-6


def test_clipping_evm(record):
    # Measured 1.16 % for seed 1, and 1.2 to 2.3 % over seeds 2 to 8.
    assert 1.0 < clipping_evm_pct(record) < 1.4


# Clipping

def test_papr_after_clipping(record, unclipped):
    assert papr_db(record.samples) == pytest.approx(8.0, abs=0.01)
    assert record.papr_db == pytest.approx(papr_db(record.samples))
    assert unclipped.papr_db > 9.0


def test_longer_record_is_clipped_to_target():
    assert make_record(seed=3, symbols=12, papr_db=7.0).papr_db == pytest.approx(7.0, abs=0.01)


def test_seed_fixes_the_record(record):
    again = make_record(seed=1)
    other = make_record(seed=2)
    assert np.array_equal(again.samples, record.samples)
    assert np.array_equal(again.symbols, record.symbols)
    assert not np.allclose(other.samples, record.samples)
    assert other.seed == 2


# EVM

def test_clean_output_has_no_evm(record):
    assert evm_pct(record, 0.3 * cmath.exp(1.1j) * record.samples) < 1e-6
    assert evm_pct(record, record.samples) < 1e-6


@pytest.mark.parametrize("snr_db", [30.0, 20.0])
def test_noise_of_known_snr(record, snr_db):
    rng = np.random.default_rng(7)
    snr = 10.0 ** (snr_db / 10.0)
    sigma = math.sqrt(subcarrier_power(record) / snr / 2.0)
    noise = sigma * (rng.standard_normal(record.symbols.shape) + 1j * rng.standard_normal(record.symbols.shape))
    output = 0.8 * record.samples + 0.8 * modulate(noise)
    assert evm_pct(record, output) == pytest.approx(100.0 / math.sqrt(snr), rel=0.05)


@pytest.mark.parametrize("alpha", [0.02, 0.05])
def test_am_pm_rotation(alpha):
    # After the best-fit gain the third-order residual of a Gaussian signal has power
    # 2 alpha^2, and two thirds of it falls inside a flat band, so EVM = sqrt(4/3) alpha.
    # We use 16 symbols because the sixth moment of a 4-symbol envelope still scatters by
    # several percent around its Gaussian value.
    source = make_record(symbols=16, papr_db=None)
    power = np.abs(source.samples) ** 2
    output = source.samples * np.exp(1j * alpha * power / power.mean())
    assert evm_pct(source, output) == pytest.approx(100.0 * math.sqrt(4.0 / 3.0) * alpha, rel=0.1)


def test_constant_phase_rotation(unclipped):
    assert evm_pct(unclipped, unclipped.samples * cmath.exp(0.7j)) < 1e-6


def test_best_fit_gain():
    reference = np.array([1.0, 1j, -2.0])
    assert best_fit_gain(reference, (0.5 - 0.2j) * reference) == pytest.approx(0.5 - 0.2j)


# Spectrum

def test_spectrum(record):
    freq, power = spectrum_db(record.samples, record.sample_rate)
    assert freq[1] - freq[0] == pytest.approx(SAMPLE_RATE / 1024)

    # Flat band, sharp edges
    inside = np.abs(freq) < 46e6
    assert np.abs(power[inside]).max() < 2.0
    edges = freq[power > -10.0]
    assert edges.min() == pytest.approx(-OCCUPIED_BANDWIDTH / 2, abs=1e6)
    assert edges.max() == pytest.approx(OCCUPIED_BANDWIDTH / 2, abs=1e6)

    # Measured 33.8 dB down for seed 1, set by the OFDM symbol edges rather than the clipping.
    assert power[np.abs(freq) > 60e6].max() < -30.0


# Faults

def test_garbled_output_fails(record):
    output = record.samples.copy()
    output[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        evm_pct(record, output)


def test_truncated_output_fails(record):
    with pytest.raises(MeasureError, match="17535 samples given, the record has 17536"):
        evm_pct(record, record.samples[:-1])


def test_empty_output_fails(record):
    with pytest.raises(MeasureError, match="empty"):
        evm_pct(record, np.array([], dtype=complex))


def test_zero_output_fails(record):
    with pytest.raises(MeasureError, match="EVM has no meaning"):
        evm_pct(record, np.zeros_like(record.samples))


def test_zero_reference_fails():
    with pytest.raises(MeasureError, match="reference has no power"):
        best_fit_gain(np.zeros(8), np.ones(8))


@pytest.mark.parametrize("target", [0.0, -3.0])
def test_papr_target_not_positive_fails(target):
    with pytest.raises(MeasureError, match="not positive"):
        make_record(papr_db=target)


def test_unreachable_papr_target_fails():
    with pytest.raises(MeasureError, match="not above the 20.0 dB target"):
        make_record(papr_db=20.0)


@pytest.mark.parametrize("symbols", [0, -1, 2.5])
def test_symbol_count_fails(symbols):
    with pytest.raises(MeasureError, match="symbol count"):
        make_record(symbols=symbols)


def test_short_spectrum_record_fails():
    with pytest.raises(MeasureError, match="shorter than one 1024-sample segment"):
        spectrum_db(np.ones(100, dtype=complex), SAMPLE_RATE)
