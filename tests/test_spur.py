import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spur import largest_spur
from synthetic import FREQ, nonuniform_time

# 7 ns of record at about 1 ps per step, the last 6 ns searched
PERIODS = 7e-9 * FREQ
STRETCH = 6e-9


@pytest.fixture(scope="module")
def time():
    return nonuniform_time(FREQ, PERIODS, points_per_period=36)


def driven(time, tones=(), drift=0.0):
    """A carrier with harmonics and a slow drift in amplitude, plus (frequency, dBc) tones."""
    wt = 2.0 * math.pi * FREQ * time
    envelope = 1.0 + drift * time / time[-1]
    values = 0.4 + 2.0 * envelope * np.cos(wt + 0.3) + 0.3 * np.cos(2.0 * wt + 1.1) + 0.1 * np.cos(3.0 * wt)
    for freq, dbc in tones:
        values += 2.0 * 10.0 ** (dbc / 20.0) * np.cos(2.0 * math.pi * freq * time + 0.5)
    return values


def search(time, values):
    return largest_spur(time, values, FREQ, time[-1] - STRETCH, time[-1])


def test_tone_level_and_frequency(time):
    spur = search(time, driven(time, [(17.3e9, -40.0)]))
    assert spur.dbc == pytest.approx(-40.0, abs=0.3)
    assert spur.freq_hz == pytest.approx(17.3e9, abs=0.1e9)
    assert spur.carrier == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("tones", [[(13.1e9, -55.0), (41.7e9, -45.0)], [(13.1e9, -45.0), (41.7e9, -55.0)]])
def test_larger_of_two_tones(time, tones):
    spur = search(time, driven(time, tones))
    larger = max(tones, key=lambda tone: tone[1])
    assert spur.dbc == pytest.approx(larger[1], abs=0.3)
    assert spur.freq_hz == pytest.approx(larger[0], abs=0.1e9)


def test_subharmonic_counts(time):
    spur = search(time, driven(time, [(FREQ / 2.0, -48.0)]))
    assert spur.dbc == pytest.approx(-48.0, abs=0.3)


def test_harmonics_and_drift_are_no_spur(time):
    # 2 % of amplitude drift over the record is fitted with the carrier
    assert search(time, driven(time, drift=0.02)).dbc < -90.0


def test_tone_close_to_the_carrier(time):
    spur = search(time, driven(time, [(FREQ - 0.8e9, -50.0)]))
    assert spur.dbc == pytest.approx(-50.0, abs=0.5)


def test_tone_outside_the_search_span(time):
    assert search(time, driven(time, [(0.5e9, -20.0), (62e9, -20.0)])).dbc < -60.0


def test_short_stretch_fails(time):
    with pytest.raises(MeasureError, match="periods of"):
        largest_spur(time, driven(time), FREQ, time[-1] - 2e-9, time[-1])


def test_stretch_outside_record_fails(time):
    with pytest.raises(MeasureError, match="outside the record"):
        largest_spur(time, driven(time), FREQ, time[-1] - STRETCH, time[-1] + 1e-9)


def test_coarse_record_fails():
    coarse = nonuniform_time(FREQ, PERIODS, points_per_period=8)
    with pytest.raises(MeasureError, match="per period needed"):
        search(coarse, driven(coarse))


def test_garbled_record_fails(time):
    values = driven(time)
    values[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        search(time, values)
    with pytest.raises(MeasureError, match="strictly increasing"):
        search(time[::-1], driven(time))


def test_no_carrier_fails(time):
    with pytest.raises(MeasureError, match="no tone"):
        search(time, np.zeros_like(time))
