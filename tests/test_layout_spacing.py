"""Rule Mn.e of the SG13G2 layout rules (section 5.17, Metal(n)) on the drawn cells.

signoff's drc shows no Mn.e pair on these cells, even where Metal2 is drawn 0.235 um from a wide
line, so this test stands in for that one rule: Metal2 to Metal5 keep 0.24 um from a line wider
than 0.39 um wherever the two run side by side for more than 1.0 um.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
SPACE = 0.24
WIDE = 0.39
RUN = 1.0


def draw(root, folder, cells):
    subprocess.run([sys.executable, str(root / "layout" / "draw.py"), str(folder), *cells], check=True, capture_output=True)


def wide_metal_pairs(gds):
    """Centres of the Mn.e pairs in a GDS, by metal: a space under SPACE beside a part wider than WIDE."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    dbu = layout.dbu

    def units(um):
        return int(round(um / dbu))

    pairs = {}
    for name, layer in METALS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
        wide = metal.sized(-units(WIDE / 2)).sized(units(WIDE / 2))
        # unshielded: a part of a line is also in the wide region, and must not hide the line beside it
        found = metal.separation_check(wide, units(SPACE), False, db.Metrics.Euclidian, None, units(RUN) + 1, None, False)
        centres = {(round(pair.bbox().center().x * dbu, 3), round(pair.bbox().center().y * dbu, 3)) for pair in found.each()}
        if centres:
            pairs[name] = sorted(centres)
    return pairs


def test_drawn_cells_keep_wide_metal_space(tmp_path):
    # draw.py with no cell named draws every cell it knows
    draw(ROOT, tmp_path, [])
    cells = sorted(tmp_path.glob("*.gds"))
    assert cells, "draw.py wrote no GDS"
    assert {gds.stem: wide_metal_pairs(gds) for gds in cells} == {gds.stem: {} for gds in cells}


PLANTED = {
    "bias_mirror": [(13.05, 56.197), (19.75, 56.197), (33.15, 58.002)],
    "bias_mirror_aux": [(13.05, 20.197), (19.75, 20.197), (26.45, 20.197), (33.15, 20.197), (46.55, 22.002)],
}


@pytest.mark.parametrize("cell", sorted(PLANTED))
def test_planted_narrow_gap_is_found(tmp_path, cell):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = (CASES / "wide_metal_space_gap.patch").read_text()
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy)], input=patch, text=True, check=True)
    draw(copy, tmp_path / "gds", [cell])
    assert wide_metal_pairs(tmp_path / "gds" / f"{cell}.gds") == {"Metal2": PLANTED[cell]}
