"""Draws the Anistak core cells with the kit's PCells: python3 layout/draw.py OUTDIR [CELL ...]"""

import atexit
import importlib
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"

# The kit's PCell library writes and deletes fixed-name files in the temporary folder while it
# loads, so two drawings at once (the sign-off's fault copies) break each other. Each drawing
# gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="anistak_draw_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python"), str(Path(__file__).parent)]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

CELLS = ["branch", "bias_mirror", "bias_mirror_aux", "aux_dac"]


def main(argv):
    if len(argv) < 2:
        print("usage: draw.py OUTDIR [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = importlib.import_module(f"cell_{name}").draw(layout)
        cell.name = name
        layout.write(str(out / f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
