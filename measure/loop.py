"""Loop gain by Tian's double injection, phase margin, and settling after a step."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, report
from measure.waveform import read_table, read_waveform

PROBE_COLUMNS = ("v_drive", "v_sense", "i_drive", "i_sense")
MIN_POINTS = 10


@dataclass(frozen=True)
class Margin:
    phase_margin_deg: float
    crossover_hz: float


def read_sweep(path, columns=PROBE_COLUMNS, min_rows=MIN_POINTS):
    """Frequency and complex columns of an ngspice wrdata file of an AC run."""
    frequency, vectors = read_table(path, "frequency", "sweep", columns, min_rows, complex_pairs=True)
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive")
    return frequency, vectors


def tian_loop_gain(voltage_run, current_run):
    """Return ratio T of a single loop from its voltage-injection and current-injection runs.

    v_drive and v_sense are the voltages on either side of the probe's series source, i_drive is
    the current from the drive side into the probe and i_sense the current from the probe into the
    sense side, with the test current injected between the two. The closed loop goes as 1/(1 + T).
    """
    tv = -voltage_run["v_drive"] / voltage_run["v_sense"]
    ti = -current_run["i_drive"] / current_run["i_sense"]
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    """Smallest phase margin over every unity crossing of |T|, and the frequency where it falls."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if not (magnitude > 0).all():
        raise MeasureError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # A negative-feedback loop starts out in phase
    start = f"at {frequency[0]:.3g} Hz"
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} {start}, not above unity at the start of the sweep")
    if abs(phase[0]) >= 90.0:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg {start}: positive feedback or a reversed probe")

    # Unity crossings, interpolated on log frequency and log magnitude
    level = np.log10(magnitude)
    crossings = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if crossings.size == 0:
        raise MeasureError(f"loop gain does not fall to unity up to {frequency[-1]:.3g} Hz")
    margins = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        log_crossover = math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k])
        margins.append(Margin(180.0 + phase[k] + share * (phase[k + 1] - phase[k]), 10.0**log_crossover))
    return min(margins, key=lambda margin: margin.phase_margin_deg)


def half_crossings(time, stimulus):
    """Times where the stimulus passes halfway between its first value and its extreme."""
    time = np.asarray(time, dtype=float)
    excursion = np.asarray(stimulus, dtype=float) - stimulus[0]
    peak = excursion[np.argmax(np.abs(excursion))]
    if peak == 0.0:
        raise MeasureError("stimulus never leaves its first value")
    share = excursion / peak
    above = share >= 0.5
    after = np.flatnonzero(above[1:] != above[:-1]) + 1
    fraction = (0.5 - share[after - 1]) / (share[after] - share[after - 1])
    return time[after - 1] + fraction * (time[after] - time[after - 1])


def step_instant(time, stimulus):
    return half_crossings(time, stimulus)[0]


def settling_time(time, values, start, end=None, tolerance=0.01, final_share=0.1):
    """Time from start until values stay within tolerance of the final change.

    The final value is the time average over the last final_share of the window [start, end].
    The record must settle before that stretch begins.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    end = time[-1] if end is None else end
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"settling window {start:.4g} s to {end:.4g} s is not inside the record")
    if not 0.0 < tolerance < 1.0:
        raise MeasureError(f"tolerance {tolerance} is not between 0 and 1")

    # Initial and final values
    initial = np.interp(start, time, values)
    final_start = end - final_share * (end - start)
    final_time, final_values = segment(time, values, final_start, end)
    final = np.trapezoid(final_values, final_time) / (end - final_start)
    change = final - initial
    if abs(change) <= 1e-6 * np.max(np.abs(values)):
        raise MeasureError(f"no step response: the value changes by {change:.3g} over the window")

    # Last exit from the band, interpolated to the band edge
    window_time, window_values = segment(time, values, start, end)
    error = np.abs(window_values - final) - tolerance * abs(change)
    outside = np.flatnonzero(error > 0.0)[-1]
    if outside + 1 >= window_time.size:
        raise MeasureError(f"values are outside the {100 * tolerance:g} % band at the end of the window: record too short")
    share = error[outside] / (error[outside] - error[outside + 1])
    settled = window_time[outside] + share * (window_time[outside + 1] - window_time[outside])
    if settled > final_start:
        raise MeasureError(
            f"values settle at {settled:.4g} s, after the last {100 * final_share:g} % of the window began: record too short"
        )
    return settled - start


def loop_figures(loops, settle_path=None, tolerance=0.01):
    """Figures of the mirror loops: phase margin and crossover each, settling each, and the worst."""
    margins = {}
    for name, voltage_path, current_path in loops:
        frequency, voltage_run = read_sweep(voltage_path)
        current_frequency, current_run = read_sweep(current_path)
        if frequency.size != current_frequency.size or not np.allclose(frequency, current_frequency, rtol=1e-9):
            raise MeasureError(f"{voltage_path} and {current_path} do not share one frequency axis")
        try:
            margins[name] = phase_margin(frequency, tian_loop_gain(voltage_run, current_run))
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None

    settles = {}
    if settle_path is not None:
        names = [name for name, *_ in loops]
        columns = [f"{kind}_{name}" for name in names for kind in ("bias", "step")]
        time, record = read_waveform(settle_path, columns)
        starts = {name: step_instant(time, record[f"step_{name}"]) for name in names}
        for name in names:
            # Each window ends where another loop's step begins.
            later = [instant for instant in starts.values() if instant > starts[name]]
            end = min(later, default=time[-1])
            try:
                settles[name] = settling_time(time, record[f"bias_{name}"], starts[name], end, tolerance)
            except MeasureError as error:
                raise MeasureError(f"{settle_path}: bias_{name}: {error}") from None

    worst_loop, worst_margin = worst({name: margin.phase_margin_deg for name, margin in margins.items()}, False)
    figures = {"phase_margin_deg": worst_margin}
    figures.update({f"phase_margin_{name}_deg": margin.phase_margin_deg for name, margin in margins.items()})
    figures.update({f"crossover_{name}_hz": margin.crossover_hz for name, margin in margins.items()})
    notes = [f"phase_margin_loop: {worst_loop}"]
    if settles:
        worst_settle_loop, worst_settle = worst(settles, True)
        figures["settle_ns"] = 1e9 * worst_settle
        figures.update({f"settle_{name}_ns": 1e9 * value for name, value in settles.items()})
        notes.append(f"settle_loop: {worst_settle_loop}")
    return figures, notes


def worst(figures, larger_is_worse):
    """Name and value of the worse figure of a dict."""
    if not figures:
        raise MeasureError("no figures to compare")
    pick = max if larger_is_worse else min
    name = pick(figures, key=figures.get)
    return name, figures[name]


def segment(time, values, start, stop):
    """Samples strictly inside (start, stop) with interpolated end points."""
    inside = (time > start) & (time < stop)
    segment_time = np.concatenate(([start], time[inside], [stop]))
    return segment_time, np.interp(segment_time, time, values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop", description=__doc__)
    parser.add_argument(
        "--loop",
        nargs=3,
        action="append",
        required=True,
        metavar=("NAME", "VOLTAGE_FILE", "CURRENT_FILE"),
        help="a loop's voltage-injection and current-injection AC runs, each with v_drive v_sense i_drive i_sense",
    )
    parser.add_argument(
        "--settle",
        metavar="FILE",
        help="transient with columns bias_NAME (response) and step_NAME (stimulus) for every loop",
    )
    parser.add_argument("--tolerance", type=float, default=0.01, help="settling band as a share of the change")
    args = parser.parse_args(argv)

    names = [name for name, *_ in args.loop]
    if len(set(names)) != len(names):
        parser.error(f"loop names repeat: {' '.join(names)}")
    return report(loop_figures, args.loop, args.settle, args.tolerance)


if __name__ == "__main__":
    sys.exit(main())
