import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import loop_figures, phase_margin, read_sweep, settling_time, step_instant, tian_loop_gain, worst
from synthetic import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(5, 10, 51)

# Two poles at 1 MHz and 100 MHz, DC gain set so that |T| is 1 exactly at the second pole:
# crossover 100 MHz, phase margin 180 - 45 - atan(100) degrees.
POLE_LOW = 1e6
POLE_HIGH = 1e8
GAIN_DC = math.sqrt(2.0) * math.hypot(1.0, POLE_HIGH / POLE_LOW)
MARGIN_DEG = 135.0 - math.degrees(math.atan(POLE_HIGH / POLE_LOW))


def two_pole(frequency, gain_dc=GAIN_DC, pole_low=POLE_LOW, pole_high=POLE_HIGH):
    s = 1j * np.asarray(frequency)
    return gain_dc / ((1.0 + s / pole_low) * (1.0 + s / pole_high))


def probe_runs(frequency, loop_gain):
    """Both Tian runs of a loop broken between a driver of output impedance Za and a load Zb.

    The driver's open-circuit voltage is -A times the sense voltage, and A is chosen so that the
    loaded loop gain A Zb/(Za + Zb) is the wanted loop gain. Za is 500 ohm with 1 pF across it.
    """
    s = 2j * np.pi * np.asarray(frequency)
    za = 500.0 / (1.0 + s * 500.0 * 1e-12)
    zb = 1000.0
    a = loop_gain * (za + zb) / zb

    # Voltage run: 1 V from the drive side to the sense side
    v_sense = -1.0 / (1.0 + a + za / zb)
    voltage = {"v_drive": v_sense + 1.0, "v_sense": v_sense, "i_drive": v_sense / zb, "i_sense": v_sense / zb}

    # Current run: 1 A into the break
    v_break = 1.0 / (1.0 / zb + (1.0 + a) / za)
    i_drive = -(1.0 + a) * v_break / za
    current = {"v_drive": v_break, "v_sense": v_break, "i_drive": i_drive, "i_sense": i_drive + 1.0}
    return voltage, current


def write_sweep(path, frequency, columns):
    """Write complex columns the way ngspice wrdata does: each vector named twice, real then imaginary."""
    names = ["frequency"] + [name for name in columns for _ in range(2)]
    parts = [np.asarray(frequency)]
    for values in columns.values():
        parts += [np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(parts), fmt="% .10e", header=" ".join(names), comments="")


def write_loop(folder, name, loop_gain, frequency=FREQUENCY):
    voltage, current = probe_runs(frequency, loop_gain)
    paths = (folder / f"loop_{name}_voltage.txt", folder / f"loop_{name}_current.txt")
    write_sweep(paths[0], frequency, voltage)
    write_sweep(paths[1], frequency, current)
    return paths


def adaptive_time(stop, starts, mean_step=20e-12, seed=3):
    """Random steps like an adaptive transient, with the ramp corners of each step as breakpoints."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.4, 1.6, int(1.3 * stop / mean_step)) * mean_step)))
    corners = [start + offset for start in starts for offset in (-5e-12, 5e-12)]
    return np.union1d(time[time <= stop], corners)


def step_record(time, start, tau, change, initial=0.8):
    """A first-order step response from start, and a 10 ps current ramp centred on start."""
    response = initial + change * (1.0 - np.exp(-np.clip(time - start, 0.0, None) / tau))
    stimulus = np.interp(time, [0.0, start - 5e-12, start + 5e-12, time[-1]], [0.0, 0.0, 20e-6, 20e-6])
    return response, stimulus


def test_tian_two_pole_margin():
    voltage, current = probe_runs(FREQUENCY, two_pole(FREQUENCY))
    gain = tian_loop_gain(voltage, current)
    np.testing.assert_allclose(gain, two_pole(FREQUENCY), rtol=1e-9)

    margin = phase_margin(FREQUENCY, gain)
    assert margin.phase_margin_deg == pytest.approx(MARGIN_DEG, abs=0.1)
    assert margin.crossover_hz == pytest.approx(POLE_HIGH, rel=0.01)


def test_voltage_run_alone_is_not_the_loop_gain():
    # The driver's output impedance loads the voltage ratio, so one run alone reads the wrong margin.
    voltage, _ = probe_runs(FREQUENCY, two_pole(FREQUENCY))
    alone = phase_margin(FREQUENCY, -voltage["v_drive"] / voltage["v_sense"])
    assert abs(alone.phase_margin_deg - MARGIN_DEG) > 3.0


def test_loop_below_unity_fails():
    frequency = FREQUENCY
    with pytest.raises(MeasureError, match="not above unity"):
        phase_margin(frequency, two_pole(frequency, gain_dc=0.5))


def test_loop_that_never_falls_to_unity_fails():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(MeasureError, match="does not fall to unity"):
        phase_margin(frequency, two_pole(frequency))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY))


@pytest.mark.parametrize("order", [("main", "aux"), ("aux", "main")])
def test_worst_margin_of_two(tmp_path, order):
    # The second loop's upper pole sits a decade higher, so its margin is near 84 degrees.
    narrow, wide = order
    loops = [
        (narrow, *write_loop(tmp_path, narrow, two_pole(FREQUENCY))),
        (wide, *write_loop(tmp_path, wide, two_pole(FREQUENCY, pole_high=1e9))),
    ]
    figures, notes = loop_figures(loops)
    assert figures["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=0.1)
    assert figures[f"phase_margin_{narrow}_deg"] == pytest.approx(MARGIN_DEG, abs=0.1)
    assert figures[f"phase_margin_{wide}_deg"] > 80.0
    assert figures[f"crossover_{narrow}_hz"] == pytest.approx(POLE_HIGH, rel=0.01)
    assert notes == [f"phase_margin_loop: {narrow}"]


@pytest.mark.parametrize("change", [1.5e-3, -1.5e-3])
def test_settling_of_exponential(change):
    # Settling to 1 % of a first-order step takes tau ln 100.
    time = adaptive_time(40e-9, [2e-9])
    response, stimulus = step_record(time, 2e-9, 1e-9, change)
    start = step_instant(time, stimulus)
    assert start == pytest.approx(2e-9, abs=1e-13)
    assert settling_time(time, response, start) == pytest.approx(1e-9 * math.log(100.0), rel=0.005)
    assert settling_time(time, response, start, tolerance=0.05) == pytest.approx(1e-9 * math.log(20.0), rel=0.005)


def test_settling_needs_a_settled_record():
    time = adaptive_time(20e-9, [2e-9])
    response, _ = step_record(time, 2e-9, 10e-9, 1.5e-3)
    with pytest.raises(MeasureError, match="record too short"):
        settling_time(time, response, 2e-9)


def test_settling_needs_a_step():
    time = adaptive_time(20e-9, [2e-9])
    with pytest.raises(MeasureError, match="no step response"):
        settling_time(time, np.full_like(time, 0.8), 2e-9)


@pytest.mark.parametrize("order", [("main", "aux"), ("aux", "main")])
def test_worst_settling_of_two(tmp_path, order):
    # Each loop's window ends where the other loop's step begins.
    slow, fast = order
    starts = {"main": 2e-9, "aux": 42e-9}
    time = adaptive_time(82e-9, starts.values())
    taus = {slow: 2e-9, fast: 1e-9}
    columns = {}
    for name in ("main", "aux"):
        columns[f"bias_{name}"], columns[f"step_{name}"] = step_record(time, starts[name], taus[name], 1e-3)
    write_wrdata(tmp_path / "settle.txt", time, columns)

    loops = [(name, *write_loop(tmp_path, name, two_pole(FREQUENCY))) for name in ("main", "aux")]
    figures, notes = loop_figures(loops, tmp_path / "settle.txt")
    assert figures["settle_ns"] == pytest.approx(2.0 * math.log(100.0), rel=0.005)
    assert figures[f"settle_{fast}_ns"] == pytest.approx(math.log(100.0), rel=0.005)
    assert notes[-1] == f"settle_loop: {slow}"


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_picks_either_side(order):
    figures = dict(zip(("main", "aux"), order))
    assert worst(figures, larger_is_worse=True) == (["main", "aux"][order.index(2.0)], 2.0)
    assert worst(figures, larger_is_worse=False) == (["main", "aux"][order.index(1.0)], 1.0)


@pytest.mark.parametrize(
    "name, message",
    [
        ("loop_garbled.txt", "line 5: v_sense is '-3.6O14580397e-04', not a finite number"),
        ("loop_unpaired.txt", "real and an imaginary column"),
        ("garbled.txt", "expected 'frequency'"),
        ("absent.txt", "not found"),
    ],
)
def test_bad_sweep_file(name, message):
    with pytest.raises(MeasureError) as error:
        read_sweep(CASES / name)
    assert str(CASES / name) in str(error.value)
    assert message in str(error.value)


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1")
    return subprocess.run(
        [sys.executable, "-m", "measure.loop", *map(str, args)], cwd=ROOT, env=env, capture_output=True, text=True
    )


def test_cli(tmp_path):
    main = write_loop(tmp_path, "main", two_pole(FREQUENCY))
    aux = write_loop(tmp_path, "aux", two_pole(FREQUENCY, pole_high=1e9))
    time = adaptive_time(82e-9, [2e-9, 42e-9])
    columns = {}
    for name, start in (("main", 2e-9), ("aux", 42e-9)):
        columns[f"bias_{name}"], columns[f"step_{name}"] = step_record(time, start, 1e-9, 1e-3)
    write_wrdata(tmp_path / "settle.txt", time, columns)

    run = run_cli("--loop", "main", *main, "--loop", "aux", *aux, "--settle", tmp_path / "settle.txt")
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if not line.startswith("*")]
    figures = {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}
    assert list(figures) == [
        "phase_margin_deg",
        "phase_margin_main_deg",
        "phase_margin_aux_deg",
        "crossover_main_hz",
        "crossover_aux_hz",
        "settle_ns",
        "settle_main_ns",
        "settle_aux_ns",
    ]
    assert figures["phase_margin_deg"] == pytest.approx(MARGIN_DEG, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(math.log(100.0), rel=0.005)


def test_cli_refuses_garbled_file(tmp_path):
    main = write_loop(tmp_path, "main", two_pole(FREQUENCY))
    run = run_cli("--loop", "main", main[0], CASES / "loop_garbled.txt")
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert str(CASES / "loop_garbled.txt") in run.stderr
