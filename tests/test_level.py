import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.compression import watts
from measure.level import main
from synthetic import FREQ, RappPA, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PA = RappPA(smoothness=3.0, ampm_deg_per_db=0.0)


def run_level(path, capsys):
    assert main(["--freq", str(FREQ), f"--level=-15:{path}"]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_level_gain(tmp_path, capsys):
    time, columns = PA.waveforms(-15.0, source_phase_deg=25.0)
    write_wrdata(tmp_path / "tone.txt", time, columns)
    figures = run_level(tmp_path / "tone.txt", capsys)
    pin = 2.0 * watts(-15.0)
    assert abs(figures["gain_db"] - 10.0 * math.log10(PA.pout_w(pin) / pin)) < 0.01
    assert abs(figures["phase_deg"]) < 0.05


def test_level_output_lagging_source(tmp_path, capsys):
    time, columns = PA.waveforms(-15.0, source_phase_deg=0.0)
    amplitude = math.sqrt(2.0 * 50.0 * PA.pout_w(2.0 * watts(-15.0)))
    columns["v_out"] = amplitude * np.cos(2.0 * math.pi * FREQ * time - math.radians(30.0))
    write_wrdata(tmp_path / "tone.txt", time, columns)
    assert abs(run_level(tmp_path / "tone.txt", capsys)["phase_deg"] + 30.0) < 0.05


def test_level_garbled_file_fails():
    run = subprocess.run(
        [sys.executable, "-m", "measure.level", "--freq", str(FREQ), f"--level=-15:{CASES / 'garbled.txt'}"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode != 0
    assert "=" not in run.stdout
