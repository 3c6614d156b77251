import math

import numpy as np
import pytest

from measure import MeasureError
from measure.compression import watts
from measure.model import Point, read_points, tables_from_points
from synthetic import FREQ, write_wrdata

SETTLE = 40 / FREQ
WINDOW = 10 / FREQ
STEP = 1.0 / (FREQ * 80)
VCC = 2.5


def staircase_record(path, points_truth, offset_error_deg=0.0, supply_error_v=0.0):
    """A record whose windows each hold a tone of known gain and phase; the points with their ends."""
    ends = (SETTLE + WINDOW) * np.arange(1, len(points_truth) + 1)
    time = np.linspace(0.0, ends[-1], int(round(ends[-1] / STEP)) + 1)
    segment = np.minimum(np.searchsorted(ends, time), len(points_truth) - 1)
    pavail, offset, supply, gain_db, phase_deg = (np.array(column)[segment] for column in zip(*points_truth))
    source = np.sqrt(8.0 * 50.0 * watts(pavail))
    out = np.sqrt(2.0 * 50.0 * 2.0 * watts(pavail) * 10.0 ** (gain_db / 10.0))
    wt = 2.0 * math.pi * FREQ * time
    columns = {
        "v_out": out * np.cos(wt + np.radians(phase_deg)),
        "v_src": source * np.cos(wt),
        "v_src_aux": source * np.cos(wt + np.radians(offset + offset_error_deg)),
        "v_supply": VCC + supply + supply_error_v,
    }
    write_wrdata(path, time, columns)
    return [Point(row[0], row[1], row[2], end) for row, end in zip(points_truth, ends)]


# drive, offset, supply step, gain, phase
TRUTH = [
    (-10.0, -90.0, 0.0, 12.0, 130.0),
    (-10.0, -80.0, 0.0, 12.2, 131.5),
    (-10.0, -100.0, 0.0, 11.7, 128.0),
    (-10.0, -90.0, 0.1, 12.3, 129.9),
    (0.0, -90.0, 0.0, 11.0, 131.0),
    (0.0, -80.0, 0.0, 11.4, 133.0),
    (0.0, -100.0, 0.0, 10.5, 129.5),
    (0.0, -90.0, -0.1, 10.6, 131.2),
]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    path = tmp_path_factory.mktemp("characterise") / "characterise.txt"
    points = staircase_record(path, TRUTH)
    return points, read_points(path, points, FREQ, VCC)


def test_each_window_gives_its_gain_and_phase(measured):
    _, (gains, phases) = measured
    assert gains == pytest.approx([row[3] for row in TRUTH], abs=0.01)
    assert phases == pytest.approx([row[4] for row in TRUTH], abs=0.05)


def test_tables_hold_the_grid_and_the_pushing(measured):
    points, (gains, phases) = measured
    tables = tables_from_points(points, gains, phases, 2.5)
    assert tables.drive_dbm.tolist() == [-10.0, 0.0]
    assert tables.offset_deg.tolist() == [-100.0, -90.0, -80.0]
    assert tables.gain_db == pytest.approx(np.array([[11.7, 12.0, 12.2], [10.5, 11.0, 11.4]]), abs=0.01)
    assert tables.phase_deg == pytest.approx(np.array([[128.0, 130.0, 131.5], [129.5, 131.0, 133.0]]), abs=0.05)

    # +0.1 V raised the gain 0.3 dB at -10 dBm; -0.1 V lowered it 0.4 dB at 0 dBm
    assert tables.push_drive_dbm.tolist() == [-10.0, 0.0]
    assert tables.push_gain_db_per_v == pytest.approx([3.0, 4.0], abs=0.01)
    assert tables.push_phase_deg_per_v == pytest.approx([-1.0, -2.0], abs=0.01)


def test_point_order_does_not_matter(measured):
    points, (gains, phases) = measured
    order = list(reversed(range(len(points))))
    forward = tables_from_points(points, gains, phases, 2.5)
    backward = tables_from_points([points[k] for k in order], gains[order], phases[order], 2.5)
    assert backward.gain_db == pytest.approx(forward.gain_db)
    assert backward.phase_deg == pytest.approx(forward.phase_deg)
    assert backward.push_gain_db_per_v == pytest.approx(forward.push_gain_db_per_v)


def test_phases_across_the_wrap_stay_together():
    points = [Point(drive, offset, 0.0, 1.0) for drive in (-10.0, 0.0) for offset in (-90.0, -80.0)]
    points += [Point(-10.0, -90.0, 0.1, 1.0), Point(0.0, -90.0, 0.1, 1.0)]
    phases = np.array([179.0, -179.0, 178.0, -178.5, -179.0, 177.0])
    tables = tables_from_points(points, np.zeros(6), phases, 2.5)
    assert tables.phase_deg == pytest.approx(np.array([[179.0, 181.0], [178.0, 181.5]]))
    assert tables.push_phase_deg_per_v == pytest.approx([20.0, -10.0])


def test_missing_grid_point_fails(measured):
    points, (gains, phases) = measured
    with pytest.raises(MeasureError, match="no point at 0 dBm and -80 deg"):
        tables_from_points(points[:5] + points[6:], np.delete(gains, 5), np.delete(phases, 5), 2.5)


def test_repeated_point_fails(measured):
    points, (gains, phases) = measured
    with pytest.raises(MeasureError, match="two points"):
        tables_from_points(points + points[:1], np.append(gains, 0.0), np.append(phases, 0.0), 2.5)


def test_window_past_the_record_fails(tmp_path):
    points = staircase_record(tmp_path / "short.txt", TRUTH[:2])
    late = Point(-10.0, -90.0, 0.0, points[-1].end + SETTLE)
    with pytest.raises(MeasureError, match="outside the record"):
        read_points(tmp_path / "short.txt", points + [late], FREQ, VCC)


@pytest.mark.parametrize(
    "offset_error, supply_error, message",
    [(0.5, 0.0, "auxiliary source sits at"), (-0.5, 0.0, "auxiliary source sits at"), (0.0, 0.01, "supply is")],
)
def test_window_off_its_schedule_fails(tmp_path, offset_error, supply_error, message):
    path = tmp_path / "characterise.txt"
    points = staircase_record(path, TRUTH, offset_error, supply_error)
    with pytest.raises(MeasureError, match=message):
        read_points(path, points, FREQ, VCC)


def test_wrong_drive_fails(tmp_path):
    path = tmp_path / "characterise.txt"
    points = staircase_record(path, TRUTH)
    shifted = [Point(point.pavail_dbm + 0.1, point.offset_deg, point.supply_offset_v, point.end) for point in points]
    with pytest.raises(MeasureError, match="main source makes -10.0"):
        read_points(path, shifted, FREQ, VCC)
