import math

import numpy as np
import pytest

from measure import MeasureError
from measure.compression import read_level, watts
from measure.model import Point, read_points
from synthetic import FREQ, RappPA, nonuniform_time, write_wrdata

SHIFT_DEG = 37.5
PAVAIL_DBM = -5.0
VCC = 2.5

# Compression reader: a PA whose output phase is SHIFT_DEG at this level
PA = RappPA(ampm_deg_per_db=SHIFT_DEG / 6.0)
PA_SHIFT_DEG = PA.phase_deg(PA.pout_w(2.0 * watts(PAVAIL_DBM)))


def compression_record(path, swap=False):
    time, columns = PA.waveforms(PAVAIL_DBM)
    if swap:
        columns["v_out"], columns["v_src"] = columns["v_src"], columns["v_out"]
    write_wrdata(path, time, columns)


def model_record(path, swap=False):
    # Unity gain, so swapping the output and the source leaves every amplitude where it was.
    time = nonuniform_time(FREQ, 12.3)
    amplitude = math.sqrt(8.0 * 50.0 * watts(PAVAIL_DBM))
    wt = 2.0 * math.pi * FREQ * time + 0.4
    out_phase, source_phase = math.radians(SHIFT_DEG), 0.0
    if swap:
        out_phase, source_phase = source_phase, out_phase
    columns = {
        "v_out": amplitude * np.cos(wt + out_phase),
        "v_src": amplitude * np.cos(wt + source_phase),
        "v_src_aux": amplitude * np.cos(wt + source_phase - math.pi / 2),
        "v_supply": np.full_like(time, VCC),
    }
    write_wrdata(path, time, columns)
    return [Point(PAVAIL_DBM, -90.0, 0.0, time[-1])]


def compression_phase(path):
    return read_level(PAVAIL_DBM, path, FREQ).phase_deg


def model_phase(path, points):
    return read_points(path, points, FREQ, VCC)[1][0]


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_tone_of_known_phase_shift(tmp_path):
    assert abs(PA_SHIFT_DEG) > 20.0
    compression_record(tmp_path / "level.txt")
    assert compression_phase(tmp_path / "level.txt") == pytest.approx(PA_SHIFT_DEG, abs=0.05)
    points = model_record(tmp_path / "points.txt")
    assert model_phase(tmp_path / "points.txt", points) == pytest.approx(SHIFT_DEG, abs=0.05)


def test_swapped_waveforms_reverse_the_shift(tmp_path):
    compression_record(tmp_path / "level.txt", swap=True)
    assert compression_phase(tmp_path / "level.txt") == pytest.approx(-PA_SHIFT_DEG, abs=0.05)
    points = model_record(tmp_path / "points.txt", swap=True)
    assert model_phase(tmp_path / "points.txt", points) == pytest.approx(-SHIFT_DEG, abs=0.05)


def test_garbled_file_fails(tmp_path):
    compression_record(tmp_path / "level.txt")
    garble(tmp_path / "level.txt")
    with pytest.raises(MeasureError, match="not a finite number"):
        compression_phase(tmp_path / "level.txt")
    points = model_record(tmp_path / "points.txt")
    garble(tmp_path / "points.txt")
    with pytest.raises(MeasureError, match="not a finite number"):
        model_phase(tmp_path / "points.txt", points)
