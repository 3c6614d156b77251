"""Compression sweep of the whole PA: a pre-scan for the 1 dB point, then eight levels around it."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.staircase import Schedule, Step, corner_params, drive, run  # noqa: E402
from measure import MeasureError, print_figures  # noqa: E402
from measure.compression import p1db_prescan, read_levels, sweep_figures, sweep_grid  # noqa: E402

DECK = ROOT / "benches" / "sweep.sp"
RECORD = "tone.txt"
PERIODS = 10
DEVICES = ("main_ce", "main_cb", "aux_ce", "aux_cb")

# Pre-scan: the small-signal reference, then 3 dB steps up past any corner's 1 dB point
PRESCAN_LEVELS_DBM = (-25.0, -12.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0)
PRESCAN_FIRST_SETTLE = 5e-9
PRESCAN_SETTLE = 1.5e-9

# Sweep: each level starts from the one below, so only the first settles from rest.
SWEEP_FIRST_SETTLE = 10e-9
SWEEP_SETTLE = 3e-9


def staircase(folder, levels, first_settle, settle, freq, params):
    """Figures of each level of one stepped run of the sweep deck."""
    steps = [Step(pavail, first_settle if index == 0 else settle) for index, pavail in enumerate(levels)]
    schedule = Schedule(steps, freq, PERIODS)
    record = run(folder, DECK, params, schedule, [("vdrive", "drive", drive)], RECORD)
    return read_levels(record, list(zip(levels, schedule.ends)), freq, PERIODS, devices=DEVICES)


def prescan(work, freq, params):
    """Available power per input at 1 dB compression, roughly."""
    levels = staircase(work / "prescan", PRESCAN_LEVELS_DBM, PRESCAN_FIRST_SETTLE, PRESCAN_SETTLE, freq, params)
    for level in levels:
        print(f"* prescan {level.pavail_dbm:.2f} dBm: gain {level.gain_db:.3f} dB", file=sys.stderr)
    return p1db_prescan(PRESCAN_LEVELS_DBM, [level.gain_db for level in levels])


def sweep(work, p1db_in, freq, params):
    """The eight-level sweep around the pre-scan's 1 dB point."""
    levels = staircase(work / "sweep", sweep_grid(p1db_in), SWEEP_FIRST_SETTLE, SWEEP_SETTLE, freq, params)
    return sweep_figures(levels)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    params = corner_params("vdd", "vdig", "freq")
    freq = float(params["freq"])
    try:
        figures = sweep(work, prescan(work, freq, params), freq, params)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(figures.figures)
    print(f"* vcb_peak_device: {figures.worst_device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
