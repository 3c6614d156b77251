"""Epi-charge check: the branch with the kit's qco and with qco = 0, DC and AC at quasi-saturated bias."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.staircase import EPI_CHARGE, corner_params, deck_for_run, npn_models, write_epi_charge  # noqa: E402
from measure import MeasureError, print_figures  # noqa: E402
from measure.epi_charge import check_qco, differences  # noqa: E402

DECK = ROOT / "benches" / "epi_charge.sp"
POINTS = 40
ERROR = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)


def start(folder, names):
    """Start the deck in folder with qco = 0 on the named models (none: the kit's qco)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_for_run(DECK, corner_params("vdd")))
    write_epi_charge(folder, names)
    with open(folder / "run.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    kit, zero = work / "kit", work / "qco_zero"
    try:
        runs = [start(kit, [])]
        models = npn_models(kit)
        runs.append(start(zero, models))
        if any(run.wait() != 0 for run in runs):
            raise MeasureError(f"ngspice failed, see {kit / 'run.log'} and {zero / 'run.log'}")

        # A control-block error leaves ngspice's exit status at 0, and an altermod that names no
        # model is one of them.
        for folder in (kit, zero):
            if ERROR.search((folder / "run.log").read_text(errors="replace")):
                raise MeasureError(f"ngspice reported an error, see {folder / 'run.log'}")
        check_qco((kit / "run.log").read_text(), (zero / "run.log").read_text(), len(models))
        figures = differences(kit, zero, POINTS)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(
        dict(figures, models=len(models)),
        notes=[f"qco = 0 set on each of the {len(models)} npn13G2 models that ngspice built ({EPI_CHARGE})"],
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
