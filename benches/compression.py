"""Compression sweep of the whole PA: a pre-scan for the 1 dB point, then eight levels around it."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.staircase import STEP_CAP, Run, Schedule, Step, corner_params, drive, optional_params  # noqa: E402
from measure import MeasureError, print_figures  # noqa: E402
from measure.compression import (  # noqa: E402
    p1db_prescan,
    prescan_complete,
    read_levels,
    sweep_figures,
    sweep_grid,
)

DECK = ROOT / "benches" / "sweep.sp"
RECORD = "tone.txt"
PERIODS = 10
DEVICES = ("main_ce", "main_cb", "aux_ce", "aux_cb")
COMMON_BASE = ("main_cb", "aux_cb")
# DAC code, set by the code rows and the trim search; auxiliary offset and drive, set by the offset map
OPTIONAL_PARAMS = ("code", "aux_phase", "aux_db")

# Pre-scan: the small-signal reference, then 3 dB steps up past any corner's 1 dB point. It
# stops at the first level compressed 2 dB, since the levels above cost the most time steps
# and can stop ngspice (timestep too small) at a crossing corner. Levels up to 0 dBm run in one
# staircase, and each higher one in a short run of its own that first settles at the level below.
# 12 dBm is reached only where the auxiliary branch's gain expansion holds the compression at
# 9 dBm under 2 dB, as on some mismatch samples at ss_hot and 29.5 GHz.
PRESCAN_LEVELS_DBM = (-25.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0, 12.0)
PRESCAN_FIRST_RUN = 5
PRESCAN_FIRST_SETTLE = 3e-9
PRESCAN_SETTLE = 1.5e-9

# The pre-scan only places the sweep's grid, which spans 15 dB below to 1.5 dB above its 1 dB
# point, so it runs on a coarser step than the figures.
PRESCAN_STEP_CAP = 1.0e-12

# Sweep: each level settles 10 ns from the one below. The self-heating tail (about 5 ns)
# still moves the phase by 0.35 degrees 3 ns after a 3 dB step in the class AB region at
# 26.5 GHz, and by under 0.08 degrees after 10 ns.
SWEEP_SETTLE = 10e-9

# Model reference: the sweep's lowest level, and its four levels around P1dB in a second run
# side by side. That run's first level settles from rest, so it gets 20 ns.
REFERENCE_UPPER = 4
REFERENCE_FIRST_SETTLE = 20e-9


def start_staircase(folder, levels, first_settle, settle, freq, params, step_cap=STEP_CAP):
    """Start one stepped run of the sweep deck; the run and each level's window end."""
    steps = [Step(pavail, first_settle if index == 0 else settle) for index, pavail in enumerate(levels)]
    schedule = Schedule(steps, freq, PERIODS)
    run = Run(folder, DECK, params, schedule, [("vdrive", "drive", drive)], RECORD, step_cap)
    return run, list(zip(levels, schedule.ends))


def levels_of(started, freq):
    """Figures of each level of started stepped runs, in their order, once they have finished."""
    try:
        return [level for run, windows in started for level in read_levels(run.wait(), windows, freq, PERIODS, devices=DEVICES)]
    finally:
        for run, _ in started:
            run.stop()


def prescan(work, freq, params):
    """Available power per input at 1 dB compression, roughly."""
    gains = []
    for index, levels in enumerate(prescan_runs()):
        started = start_staircase(
            work / f"prescan{index}", levels, PRESCAN_FIRST_SETTLE, PRESCAN_SETTLE, freq, params, PRESCAN_STEP_CAP
        )
        figures = levels_of([started], freq)

        # A later run's first level only settles it, and its gain is taken from the run before.
        for level in figures if index == 0 else figures[1:]:
            print(f"* prescan {level.pavail_dbm:.2f} dBm: gain {level.gain_db:.3f} dB", file=sys.stderr)
            gains.append(level.gain_db)
        if prescan_complete(PRESCAN_LEVELS_DBM, gains):
            break
    return p1db_prescan(PRESCAN_LEVELS_DBM[: len(gains)], gains)


def prescan_runs():
    """Levels of each pre-scan run: the low levels together, then each higher one behind the one below."""
    levels = PRESCAN_LEVELS_DBM
    return [levels[:PRESCAN_FIRST_RUN]] + [levels[k - 1 : k + 1] for k in range(PRESCAN_FIRST_RUN, len(levels))]


def start_sweep(work, p1db_in, freq, params):
    """Start the eight-level sweep around the pre-scan's 1 dB point."""
    return [start_staircase(work / "sweep", sweep_grid(p1db_in), SWEEP_SETTLE, SWEEP_SETTLE, freq, params)]


def sweep(work, p1db_in, freq, params):
    return sweep_figures(levels_of(start_sweep(work, p1db_in, freq, params), freq))


def start_reference(work, p1db_in, freq, params):
    """Start the sweep's lowest level and its levels around P1dB, for the model's reference."""
    grid = sweep_grid(p1db_in)
    started = [start_staircase(work / "reference_lowest", grid[:1], SWEEP_SETTLE, SWEEP_SETTLE, freq, params)]
    try:
        upper = grid[REFERENCE_UPPER:]
        started.append(start_staircase(work / "reference_upper", upper, REFERENCE_FIRST_SETTLE, SWEEP_SETTLE, freq, params))
    except MeasureError:
        started[0][0].stop()
        raise
    return started


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    params = dict(corner_params("vdd", "vdig", "freq"), **optional_params(*OPTIONAL_PARAMS))
    freq = float(params["freq"])
    try:
        figures = sweep(work, prescan(work, freq, params), freq, params)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The common-base bases sit behind about 1.5 kohm of divider at DC, so a base current that
    # reverses under drive (avalanche) would lift them; the least of both branches is held positive.
    base = [figures.figures[f"{level}ib_{device}_ua"] for level in ("", "top_") for device in COMMON_BASE]
    print_figures(dict(figures.figures, ib_cb_least_ua=min(base)))
    print(f"* vcb_peak_device: {figures.worst_device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
