import math

import numpy as np
import pytest

from measure.tone import main
from synthetic import FREQ, nonuniform_time, write_wrdata

SHIFT_DEG = 37.5


def tone(time, phase_deg):
    return 0.8 * np.cos(2.0 * math.pi * FREQ * time + math.radians(phase_deg)) + 0.05


@pytest.fixture
def record(tmp_path):
    time = nonuniform_time(FREQ, 12.3)
    path = tmp_path / "tone.txt"
    write_wrdata(path, time, {"v_out": tone(time, 20.0 + SHIFT_DEG), "v_src": tone(time, 20.0)})
    return path


def phase_printed(capsys):
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(lines["phase_deg"])


def test_tone_of_known_phase_shift(record, capsys):
    assert main(["--freq", str(FREQ), str(record), "v_out", "v_src"]) == 0
    assert phase_printed(capsys) == pytest.approx(SHIFT_DEG, abs=0.05)


def test_swapped_waveforms_reverse_the_shift(record, capsys):
    assert main(["--freq", str(FREQ), str(record), "v_src", "v_out"]) == 0
    assert phase_printed(capsys) == pytest.approx(-SHIFT_DEG, abs=0.05)


def test_garbled_file_fails(record, capsys):
    lines = record.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    assert main(["--freq", str(FREQ), str(record), "v_out", "v_src"]) == 1
    assert "is not a number" in capsys.readouterr().err
