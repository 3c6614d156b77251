"""Compression sweep of the whole PA: a pre-scan for the 1 dB point, then eight levels around it."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, print_figures  # noqa: E402
from measure.compression import measure_sweep, p1db_prescan, read_level, sweep_grid  # noqa: E402
TONE_DECK = ROOT / "benches" / "tone.sp"
PERIODS = 10
DEVICES = ("main_ce", "main_cb", "aux_ce", "aux_cb")

# Pre-scan levels climb from the small-signal reference until the gain has dropped 1.5 dB.
PRESCAN_REFERENCE_DBM = -25.0
PRESCAN_START_DBM = -15.0
PRESCAN_STEP_DB = 3.0
PRESCAN_TOP_DBM = 10.0
PRESCAN_SETTLE = "5n"

# Each sweep level settles five thermal time constants before its window.
SWEEP_SETTLE = "25n"


def level_deck(pavail_dbm, settle):
    """The tone testbench at another drive level and settling time, with this run's corner and cells."""
    body = TONE_DECK.read_text()
    body = re.sub(r"^\.include .*$", "", body, flags=re.MULTILINE)
    title, _, rest = body.partition("\n")
    includes = [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuits' / 'anistak.sp'}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
    ]
    rest = rest.replace(".end\n", "")

    # The last .param wins, so the corner's own values go in after the deck's defaults.
    corner = [f".param pavail_dbm={pavail_dbm:.4f} settle={settle}"]
    for name in ("vdd", "vdig", "freq"):
        corner.append(f".param {name}={os.environ['SIGNOFF_' + name.upper()]}")
    return "\n".join([title] + includes + [rest] + corner + [".end", ""])


def run_level(folder, pavail_dbm, settle):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "level.sp").write_text(level_deck(pavail_dbm, settle))
    with open(folder / "level.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "level.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    record = folder / "tone.txt"
    if result.returncode != 0 or not record.exists():
        raise MeasureError(f"ngspice failed at {pavail_dbm:.2f} dBm, see {folder / 'level.log'}")
    return record


def prescan(work, freq):
    levels, gains = [], []
    pavail = PRESCAN_REFERENCE_DBM
    while True:
        record = run_level(work / f"prescan_{len(levels)}", pavail, PRESCAN_SETTLE)
        levels.append(pavail)
        gains.append(read_level(pavail, record, freq, PERIODS, devices=DEVICES).gain_db)
        print(f"* prescan {pavail:.2f} dBm: gain {gains[-1]:.3f} dB", file=sys.stderr)
        if gains[0] - gains[-1] >= 1.5:
            return p1db_prescan(levels, gains)
        if pavail >= PRESCAN_TOP_DBM:
            raise MeasureError(f"no 1 dB compression up to {PRESCAN_TOP_DBM} dBm a input")
        pavail = PRESCAN_START_DBM if len(levels) == 1 else pavail + PRESCAN_STEP_DB


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    freq = float(os.environ["SIGNOFF_FREQ"])
    try:
        p1db_in = prescan(work, freq)
        specs = [(pavail, run_level(work / f"level_{index}", pavail, SWEEP_SETTLE))
                 for index, pavail in enumerate(sweep_grid(p1db_in))]
        sweep = measure_sweep(specs, freq, PERIODS, devices=DEVICES)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(sweep.figures)
    print(f"* vcb_peak_device: {sweep.worst_device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
