import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from measure.compression import sweep_figures, sweep_grid
from synthetic import FREQ, RappPA, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BAD_FILES = [
    CASES / "garbled.txt",
    CASES / "truncated.txt",
    CASES / "short_record.txt",
    CASES / "missing_column.txt",
    CASES / "empty.txt",
    CASES / "no_header.txt",
    CASES / "not_finite.txt",
    CASES / "time_repeat.txt",
    CASES / "absent.txt",
]
PA = RappPA(smoothness=3.0, ampm_deg_per_db=0.2, vcb_peak_v={"q_aux": 1.2, "q_main": 1.6})
GRID = sweep_grid(PA.pavail_p1db_dbm)


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str


def run_all(commands):
    """Run the CLI commands side by side, since each pays the numpy import."""
    # One BLAS thread each, so the parallel runs do not crowd the machine.
    env = dict(os.environ, PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1")
    processes = {
        key: subprocess.Popen(
            [sys.executable, "-m", module, *map(str, args)],
            cwd=ROOT,
            env=env,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
        )
        for key, (module, *args) in commands.items()
    }
    runs = {}
    for key, process in processes.items():
        stdout, stderr = process.communicate()
        runs[key] = Run(process.returncode, stdout, stderr)
    return runs


def figures_of(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("*")]
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Sweep files
    folder = tmp_path_factory.mktemp("sweep")
    files = []
    for k, pavail in enumerate(GRID):
        files.append(folder / f"level{k}.txt")
        write_wrdata(files[-1], *PA.waveforms(pavail, seed=k + 1))
    specs = [f"{pavail:.6f}:{path}" for pavail, path in zip(GRID, files)]

    # Commands
    compression = ("measure.compression", "--freq", FREQ)
    tone = ("measure.tone", "--freq", FREQ)
    commands = {
        "sweep": (*compression, *specs),
        "bad_spec": (*compression, *specs[:-1], f"high:{files[-1]}"),
        "tone": (*tone, files[5], "v_coll_main", "v_src"),
        "tone_missing_column": (*tone, files[0], "v_load"),
    }
    for bad in BAD_FILES:
        with_bad = specs[:3] + [f"{GRID[3]}:{bad}"] + specs[4:]
        commands[("sweep", bad.name)] = (*compression, *with_bad)
        commands[("tone", bad.name)] = (*tone, bad, "v_out", "v_src")
    return run_all(commands)


def test_compression_cli(runs):
    run = runs["sweep"]
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    expected = sweep_figures([PA.level(pavail) for pavail in GRID]).figures

    assert figures["gain_ss_db"] == pytest.approx(PA.gain_db, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(PA.op1db_dbm, abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(PA.pavail_p1db_dbm, abs=0.05)
    assert figures["ampm_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["pae_pct"] == pytest.approx(expected["pae_pct"], abs=0.05)
    assert figures["vcb_peak_v"] == pytest.approx(expected["vcb_peak_v"], abs=0.01)
    assert "* vcb_peak_device: q_main" in run.stdout.splitlines()
    assert len(figures) == 8 + 8 * 11


@pytest.mark.parametrize("bad", BAD_FILES, ids=lambda path: path.name)
def test_compression_cli_refuses_bad_file(runs, bad):
    run = runs[("sweep", bad.name)]
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert str(bad) in run.stderr


def test_compression_cli_refuses_bad_level_spec(runs):
    run = runs["bad_spec"]
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "PAVAIL_DBM:FILE" in run.stderr


def test_tone_cli(runs):
    run = runs["tone"]
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    level = PA.level(GRID[5])

    # The collector swings opposite to the output.
    assert list(figures) == ["amplitude", "phase_deg", "mean"]
    assert figures["amplitude"] == pytest.approx(PA.vcc_v - level.vcoll_min_v, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(level.phase_deg - 180.0, abs=0.05)
    assert figures["mean"] == pytest.approx(PA.vcc_v, rel=1e-4)


@pytest.mark.parametrize("bad", BAD_FILES, ids=lambda path: path.name)
def test_tone_cli_refuses_bad_file(runs, bad):
    run = runs[("tone", bad.name)]
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert str(bad) in run.stderr


def test_tone_cli_refuses_missing_column(runs):
    run = runs["tone_missing_column"]
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert "v_load" in run.stderr
