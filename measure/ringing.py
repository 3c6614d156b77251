"""Decay of the ringing that a short current pulse leaves on a node."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, report
from measure.loop import half_crossings, segment, worst
from measure.waveform import read_waveform

WINDOW = 200e-12
TAIL = 50e-12


def ring_decay_db(time, values, stimulus, window=WINDOW, tail=TAIL):
    """20 log10 of the peak deviation in the first ringing cycle over the peak deviation in the tail.

    The window starts where the pulse rises through half its height. Deviations are taken from the
    mean of the tail, not from the level before the pulse, because the pulse's charge leaves a step
    that the bias network removes only over nanoseconds. The first cycle ends at the second zero
    crossing of the deviation after the pulse has ended, or at the tail if it crosses less often.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    if not 0.0 < tail < window:
        raise MeasureError(f"tail {tail:.3g} s is not inside the window {window:.3g} s")

    # Window
    start, pulse_end = pulse_edges(time, stimulus)
    end = start + window
    tail_start = end - tail
    if end > time[-1]:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before the window ends at {end:.4g} s")
    if pulse_end >= tail_start:
        raise MeasureError(f"pulse lasts until {pulse_end:.4g} s, into the tail of the window")

    # Deviation from the mean of the tail
    window_time, window_values = segment(time, values, start, end)
    tail_time, tail_values = segment(time, values, tail_start, end)
    level = np.trapezoid(tail_values, tail_time) / tail
    deviation = window_values - level
    tail_peak = np.max(np.abs(tail_values - level))
    if tail_peak <= 1e-9 * np.max(np.abs(window_values)):
        raise MeasureError("no deviation left in the tail that the record resolves")

    # First cycle
    after = np.flatnonzero((window_time > pulse_end) & (window_time < tail_start))
    after = after[deviation[after] != 0.0]
    signs = np.sign(deviation[after])
    changes = after[1:][signs[1:] != signs[:-1]]
    cycle_end = window_time[changes[1]] if changes.size >= 2 else tail_start
    first_peak = np.max(np.abs(deviation[window_time <= cycle_end]))
    return 20.0 * math.log10(first_peak / tail_peak)


def pulse_edges(time, stimulus):
    """Times where a pulse rises through half its height and falls back through it."""
    edges = half_crossings(time, stimulus)
    if edges.size < 2:
        raise MeasureError("pulse does not end within the record")
    return edges[0], edges[1]


def kick_figures(path, names, window=WINDOW, tail=TAIL):
    """Ring decay of each node, and the worst of them."""
    columns = [f"{kind}_{name}" for name in names for kind in ("cas", "kick")]
    time, record = read_waveform(path, columns)
    decays = {}
    for name in names:
        try:
            decays[name] = ring_decay_db(time, record[f"cas_{name}"], record[f"kick_{name}"], window, tail)
        except MeasureError as error:
            raise MeasureError(f"{path}: cas_{name}: {error}") from None
    worst_name, worst_decay = worst(decays, False)
    figures = {"ring_decay_db": worst_decay}
    figures.update({f"ring_decay_{name}_db": value for name, value in decays.items()})
    return figures, [f"ring_decay_node: {worst_name}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.ringing", description=__doc__)
    parser.add_argument("file", help="transient with columns cas_NAME (node voltage) and kick_NAME (pulse current)")
    parser.add_argument("names", nargs="+", metavar="NAME", help="nodes to measure")
    parser.add_argument("--window", type=float, default=WINDOW, help="window after the pulse in s")
    parser.add_argument("--tail", type=float, default=TAIL, help="last stretch of the window in s")
    args = parser.parse_args(argv)

    if len(set(args.names)) != len(args.names):
        parser.error(f"names repeat: {' '.join(args.names)}")
    return report(kick_figures, args.file, args.names, args.window, args.tail)


if __name__ == "__main__":
    sys.exit(main())
