import re

import pytest

from benches.staircase import RAMP, Schedule, Step, drive, peak_volts
from measure import MeasureError

FREQ = 26.5e9


def schedule():
    return Schedule([Step(-12.0, 10e-9), Step(-6.0, 3e-9, -80.0), Step(1.5, 3e-9, -90.0, 0.1)], FREQ)


def test_steps_end_to_end():
    timing = schedule()
    window = 10 / FREQ
    assert timing.starts == pytest.approx([0.0, 10e-9 + window, 13e-9 + 2 * window])
    assert timing.ends == pytest.approx([10e-9 + window, 13e-9 + 2 * window, 16e-9 + 3 * window])
    assert timing.record_start == pytest.approx(10e-9 - 0.1 / FREQ)


def test_last_breakpoint_is_the_stop_time(tmp_path):
    # A breakpoint a few fs before the stop time leaves ngspice a step it cannot take.
    path = tmp_path / "schedule.sp"
    schedule().write(path, [("vdrive", "drive", drive), ("vphase", "phase", lambda step: step.phase_deg)])
    text = path.read_text()
    stop = re.search(r"stop=(\S+)", text).group(1)
    for points in re.findall(r"pwl\(([^)]*)\)", text):
        assert points.split()[-2] == stop


def test_values_and_ramps():
    timing = schedule()
    points = [float(field) for field in timing.pwl(lambda step: step.phase_deg).split()]
    times, values = points[::2], points[1::2]
    assert values == [-90.0, -90.0, -80.0, -80.0, -90.0, -90.0]
    assert times[2] == pytest.approx(timing.starts[1] + RAMP)
    assert float(timing.pwl(drive).split()[1]) == pytest.approx(peak_volts(-12.0))


def test_peak_volts_of_available_power():
    # 0 dBm available from 50 ohm is 0.632 V peak of EMF
    assert peak_volts(0.0) == pytest.approx(0.6325, abs=1e-4)


def test_settling_shorter_than_ramp_fails():
    with pytest.raises(MeasureError, match="shorter than the source ramp"):
        Schedule([Step(0.0, RAMP / 2)], FREQ)
