import numpy as np
import pytest

from measure import MeasureError
from measure.epi_charge import check_qco, differences

FREQUENCY = np.array([1e9, 1e10, 1e11])


def write_point(folder, point, ic=0.025, forward_db=(1.0, 0.5, -3.0), forward_deg=(-10.0, -60.0, 179.5)):
    folder.mkdir(exist_ok=True)
    (folder / f"dc_{point}").write_text(
        f" v-sweep ic ib vce_ce vce_cb\n 1.2 {ic:.9e} 2.0e-05 3.0e-01 2.5e-01\n"
    )
    rows = [" frequency forward_db forward_deg input_db input_deg"]
    for frequency, db, deg in zip(FREQUENCY, forward_db, forward_deg):
        rows.append(f" {frequency:.6e} {db:.9e} {deg:.9e} -6.0 20.0")
    (folder / f"ac_{point}").write_text("\n".join(rows) + "\n")


def matching_points(tmp_path):
    """Folders of the kit's run and the other one, each holding the same bias point 1."""
    kit, zero = tmp_path / "kit", tmp_path / "zero"
    write_point(kit, 1)
    write_point(zero, 1)
    return kit, zero


def test_known_changes(tmp_path):
    kit, zero = tmp_path / "kit", tmp_path / "zero"
    write_point(kit, 1)
    write_point(zero, 1, ic=0.025 * 1.002, forward_db=(1.0, 0.503, -3.0), forward_deg=(-10.0, -60.0, 179.5))
    figures = differences(kit, zero, 1)
    assert figures["gain_change_db"] == pytest.approx(0.003)
    assert figures["current_change_pct"] == pytest.approx(0.2)
    assert figures["phase_change_deg"] == pytest.approx(0.0)


def test_phase_change_across_the_wrap(tmp_path):
    # 179.5 and -179.7 deg lie 0.8 deg apart, not 359.2
    kit, zero = tmp_path / "kit", tmp_path / "zero"
    write_point(kit, 1)
    write_point(zero, 1, forward_deg=(-10.0, -60.0, -179.7))
    assert differences(kit, zero, 1)["phase_change_deg"] == pytest.approx(0.8)


@pytest.mark.parametrize("worse", [1, 2])
def test_largest_change_over_points_in_either_order(tmp_path, worse):
    kit, zero = tmp_path / "kit", tmp_path / "zero"
    for point in (1, 2):
        write_point(kit, point)
        shift = 0.02 if point == worse else 0.005
        write_point(zero, point, forward_db=(1.0 + shift, 0.5, -3.0), forward_deg=(-10.0 + 2 * shift, -60.0, 179.5))
    figures = differences(kit, zero, 2)
    assert figures["gain_change_db"] == pytest.approx(0.02)
    assert figures["phase_change_deg"] == pytest.approx(0.04)


def test_missing_point_fails(tmp_path):
    kit, zero = matching_points(tmp_path)
    with pytest.raises(MeasureError, match="dc_2"):
        differences(kit, zero, 2)


def test_garbled_sweep_fails(tmp_path):
    kit, zero = matching_points(tmp_path)
    (zero / "ac_1").write_text(" frequency forward_db forward_deg input_db input_deg\n 1e9 0.1 x 0 0\n 1e10 0.1 0 0 0\n")
    with pytest.raises(MeasureError, match="not a finite number"):
        differences(kit, zero, 1)


def test_other_frequencies_fail(tmp_path):
    kit, zero = matching_points(tmp_path)
    text = (zero / "ac_1").read_text().replace("1.000000e+10", "2.000000e+10")
    (zero / "ac_1").write_text(text)
    with pytest.raises(MeasureError, match="other frequencies"):
        differences(kit, zero, 1)


def showmod(values):
    """A 'showmod all : qco' listing as ngspice prints it: other tables, then VBIC tables of three."""
    lines = [" Resistor models (Simple linear resistor)", "      model                     R", "        qco             ?????????"]
    for first in range(0, len(values), 3):
        group = values[first : first + 3]
        lines += [" VBIC models (Vertical Bipolar Inter-Company Model)", "      model " + " ".join(f"x{k}:npn" for k in range(len(group)))]
        lines += ["        qco " + " ".join(group)]
    lines += [" r3_cmc models (A simulator independent device loaded with OSDI)", "        qco             ?????????"]
    return "\n".join(lines) + "\n"


def test_qco_held_as_expected():
    check_qco(showmod(["1e-18"] * 5), showmod(["0"] * 5), 5)


@pytest.mark.parametrize(
    "kit, zero, message",
    [
        (["1e-18"] * 5, ["0", "0", "1e-18", "0", "0"], "1 VBIC model"),
        (["1e-18"] * 5, ["0"] * 4, "4 VBIC models listed"),
        (["1e-18", "0", "1e-18", "1e-18", "1e-18"], ["0"] * 5, "kit's run"),
        (["1e-18"] * 5, ["0", "0", "x", "0", "0"], "not a number"),
    ],
)
def test_qco_not_held_fails(kit, zero, message):
    with pytest.raises(MeasureError, match=message):
        check_qco(showmod(kit), showmod(zero), 5)
