import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "tian_toy.sp"


def test_tian_probe_in_ngspice(tmp_path):
    # The mirror_loop testbench's probe and arithmetic, on a loop whose margin is known exactly.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the probe cannot be checked")
    shutil.copy(DECK, tmp_path / "tian_toy.sp")
    run = subprocess.run(["ngspice", "-b", "tian_toy.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    run = subprocess.run(
        [sys.executable, "-m", "measure.loop", "--loop", "toy", str(tmp_path / "toy_voltage.txt"), str(tmp_path / "toy_current.txt")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode == 0, run.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines() if " = " in line)}
    assert figures["phase_margin_deg"] == pytest.approx(66.79, abs=0.15)
    assert figures["crossover_toy_hz"] == pytest.approx(45.50e6, rel=0.01)
