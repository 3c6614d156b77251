import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.ringing import kick_figures, ring_decay_db
from synthetic import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KICK = 100e-12
FREQ = 40e9
OMEGA = 2.0 * math.pi * FREQ


def kick_time(stop=400e-12, kicks=(KICK,), mean_step=0.25e-12, seed=5):
    """Random steps like an adaptive transient, with the pulse corners as breakpoints."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.4, 1.6, int(1.3 * stop / mean_step)) * mean_step)))
    corners = [kick + offset for kick in kicks for offset in (-0.5e-12, 0.5e-12, 9.5e-12, 10.5e-12)]
    return np.union1d(time[time <= stop], corners)


def ringing(time, tau, kick=KICK, amplitude=1e-3, step=0.0):
    """Damped sine from the kick, on a level that the pulse's charge steps up, and the pulse itself."""
    since = np.clip(time - kick, 0.0, None)
    values = 1.5 + np.where(time >= kick, step + amplitude * np.exp(-since / tau) * np.sin(OMEGA * since), 0.0)
    corners = [0.0, kick - 0.5e-12, kick + 0.5e-12, kick + 9.5e-12, kick + 10.5e-12, time[-1]]
    pulse = np.interp(time, corners, [0.0, 0.0, 100e-6, 100e-6, 0.0, 0.0])
    return values, pulse


def expected_decay_db(tau):
    """The decay worked out from the definition on the continuous signal."""
    # First crest, where tan(omega t) = omega tau
    crest = math.atan(OMEGA * tau) / OMEGA
    first = math.exp(-crest / tau) * math.sin(OMEGA * crest)

    # Tail mean over 150 to 200 ps, from the integral of exp(-t/tau) sin(omega t)
    def integral(t):
        rate = 1.0 / tau
        return -math.exp(-rate * t) * (rate * math.sin(OMEGA * t) + OMEGA * math.cos(OMEGA * t)) / (rate**2 + OMEGA**2)

    level = (integral(200e-12) - integral(150e-12)) / 50e-12
    tail = np.linspace(150e-12, 200e-12, 200001)
    tail_peak = np.max(np.abs(np.exp(-tail / tau) * np.sin(OMEGA * tail) - level))
    return 20.0 * math.log10((first - level) / tail_peak)


@pytest.mark.parametrize("tau", [40e-12, 60e-12])
def test_damped_sine(tau):
    # Near 8.686 dB per tau over the 150 ps between the first crest and the tail
    time = kick_time()
    values, pulse = ringing(time, tau)
    assert expected_decay_db(tau) == pytest.approx(8.686 * 150e-12 / tau, abs=0.8)
    assert ring_decay_db(time, values, pulse) == pytest.approx(expected_decay_db(tau), abs=0.05)


def test_charge_step_is_not_ringing():
    # The pulse's charge lifts the node for far longer than the window, and that alone must not count.
    time = kick_time()
    values, pulse = ringing(time, 40e-12, step=0.3e-3)
    assert ring_decay_db(time, values, pulse) == pytest.approx(expected_decay_db(40e-12), abs=0.05)


def test_undamped_sine_does_not_decay():
    time = kick_time()
    values, pulse = ringing(time, math.inf)
    assert abs(ring_decay_db(time, values, pulse)) < 0.5


def test_growing_sine_is_negative():
    time = kick_time()
    values, pulse = ringing(time, -200e-12)
    assert ring_decay_db(time, values, pulse) < -3.0


def test_record_shorter_than_window_fails():
    time = kick_time(stop=250e-12)
    values, pulse = ringing(time, 40e-12)
    with pytest.raises(MeasureError, match="before the window ends"):
        ring_decay_db(time, values, pulse)


def test_flat_tail_fails():
    time = kick_time()
    values, pulse = ringing(time, 40e-12)
    values[time > KICK + 140e-12] = 1.5
    with pytest.raises(MeasureError, match="no deviation left"):
        ring_decay_db(time, values, pulse)


@pytest.mark.parametrize("order", [("main", "aux"), ("aux", "main")])
def test_worst_of_two(tmp_path, order):
    slow, fast = order
    kicks = {"main": 100e-12, "aux": 600e-12}
    taus = {slow: 60e-12, fast: 40e-12}
    time = kick_time(900e-12, kicks.values())
    columns = {}
    for name in ("main", "aux"):
        columns[f"cas_{name}"], columns[f"kick_{name}"] = ringing(time, taus[name], kick=kicks[name])
    write_wrdata(tmp_path / "kick.txt", time, columns)

    figures, notes = kick_figures(tmp_path / "kick.txt", ["main", "aux"])
    assert figures["ring_decay_db"] == pytest.approx(expected_decay_db(60e-12), abs=0.05)
    assert figures[f"ring_decay_{fast}_db"] == pytest.approx(expected_decay_db(40e-12), abs=0.05)
    assert notes == [f"ring_decay_node: {slow}"]


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", "measure.ringing", *map(str, args)], cwd=ROOT, env=env, capture_output=True, text=True
    )


def test_cli(tmp_path):
    time = kick_time()
    values, pulse = ringing(time, 40e-12)
    write_wrdata(tmp_path / "kick.txt", time, {"cas_main": values, "kick_main": pulse})
    run = run_cli(tmp_path / "kick.txt", "main")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[0] == "* ring_decay_node: main"
    figures = dict(line.split(" = ") for line in run.stdout.splitlines()[1:])
    assert list(figures) == ["ring_decay_db", "ring_decay_main_db"]
    assert float(figures["ring_decay_db"]) == pytest.approx(expected_decay_db(40e-12), abs=0.05)


@pytest.mark.parametrize(
    "name, message",
    [
        ("kick_garbled.txt", "line 6: cas_aux is '1.5415O89233e+00', not a finite number"),
        ("garbled.txt", "missing column(s) cas_main, kick_main"),
        ("absent.txt", "not found"),
    ],
)
def test_cli_refuses_bad_file(name, message):
    run = run_cli(CASES / name, "main")
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert str(CASES / name) in run.stderr
    assert message in run.stderr
