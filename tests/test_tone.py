import math

import numpy as np
import pytest

from measure import MeasureError
from measure.tone import Window, fundamental, phase_difference_deg, wrap_phase_deg
from synthetic import FREQ, nonuniform_time

# A record of a fraction of periods, so only a window of whole periods rejects DC and harmonics
RECORD_PERIODS = 13.37


@pytest.fixture(scope="module")
def time():
    return nonuniform_time(FREQ, RECORD_PERIODS)


def tone(time, amplitude, phase_deg, dc=0.0, harmonic=0.0):
    wt = 2.0 * math.pi * FREQ * time
    harmonics = harmonic * (np.cos(2.0 * wt + 0.7) + 0.5 * np.cos(3.0 * wt))
    return dc + amplitude * np.cos(wt + math.radians(phase_deg)) + harmonics


def test_amplitude_and_phase_on_nonuniform_grid(time):
    a = fundamental(time, tone(time, 0.7, 12.0, dc=0.013, harmonic=0.1), FREQ)
    b = fundamental(time, tone(time, 1.3, 49.5, dc=-0.2, harmonic=0.08), FREQ)

    assert a.amplitude == pytest.approx(0.7, rel=1e-3)
    assert b.amplitude == pytest.approx(1.3, rel=1e-3)
    assert a.phase_deg == pytest.approx(12.0, abs=0.05)
    assert b.phase_deg == pytest.approx(49.5, abs=0.05)
    assert phase_difference_deg(a, b) == pytest.approx(37.5, abs=0.05)
    assert phase_difference_deg(b, a) == pytest.approx(-37.5, abs=0.05)


def test_phase_difference_wraps(time):
    a = fundamental(time, tone(time, 1.0, 170.0), FREQ)
    b = fundamental(time, tone(time, 1.0, -170.0), FREQ)
    assert phase_difference_deg(a, b) == pytest.approx(20.0, abs=0.05)
    assert phase_difference_deg(b, a) == pytest.approx(-20.0, abs=0.05)


@pytest.mark.parametrize(
    "phase, wrapped", [(180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (-190.0, 170.0), (359.0, -1.0)]
)
def test_wrap_phase(phase, wrapped):
    assert wrap_phase_deg(phase) == pytest.approx(wrapped)


def test_mean_and_extremes(time):
    result = fundamental(time, tone(time, 0.3, -75.0, dc=0.4), FREQ)
    assert result.mean == pytest.approx(0.4, abs=1e-4)
    assert result.maximum == pytest.approx(0.7, abs=1e-3)
    assert result.minimum == pytest.approx(0.1, abs=1e-3)


@pytest.mark.parametrize("level, share", [(1.6, 1.0 / 3.0), (1.2, 0.5), (0.4, 1.0), (2.0, 0.0)])
def test_time_above_a_level(time, level, share):
    # 1.2 V plus 0.8 V of swing is above 1.6 V for a third of each period
    window = Window(time, FREQ)
    assert window.time_above(tone(time, 0.8, 33.0, dc=1.2), level) == pytest.approx(share / FREQ, abs=0.02 / FREQ)


def test_window_is_the_last_periods(time):
    # Five times the amplitude for the first two periods, none of which is in the last ten.
    envelope = 1.0 + 4.0 * np.clip(1.0 - time * FREQ / 2.0, 0.0, None)
    values = envelope * tone(time, 0.5, 0.0)
    result = fundamental(time, values, FREQ, periods=10)
    assert result.amplitude == pytest.approx(0.5, rel=1e-3)
    assert result.maximum == pytest.approx(0.5, abs=1e-3)
    assert fundamental(time, values, FREQ, periods=13).amplitude > 0.6


def test_record_shorter_than_periods_fails(time):
    with pytest.raises(MeasureError, match="record covers 13.4 periods"):
        Window(time, FREQ, periods=14)


def test_coarse_grid_refused(time):
    with pytest.raises(MeasureError, match="points per period"):
        Window(time, FREQ, points_per_period=32)
