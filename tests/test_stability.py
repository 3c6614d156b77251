import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.stability import BAND_HZ, HF_HZ, entries, main, rollett

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BAND = np.linspace(*BAND_HZ, 591)
HF = np.linspace(*HF_HZ, 281)

# Matched attenuators, S21 = S12 = a: K = (1 + a^4) / (2 a^2), |delta| = a^2
ATTENUATOR_MAIN = 0.5 * cmath.exp(-1j * math.radians(60.0))
ATTENUATOR_AUX = 0.25 * cmath.exp(1j * math.radians(30.0))
K_ATTENUATOR_MAIN = 2.125
K_ATTENUATOR_AUX = 8.03125

# Active two-ports with the output shared at S33 = 0.5
# S11 = 0.5j, S12 = 0.1, S21 = 2: delta = -0.2 + 0.25j, K = (0.5 + 0.1025) / 0.4
K_STABLE = 1.50625
DELTA_STABLE = math.sqrt(0.1025)
# S11 = 0.5, S12 = 0.2, S21 = 4: delta = -0.55, K = (0.5 + 0.3025) / 1.6
K_UNSTABLE = 0.5015625
DELTA_UNSTABLE = 0.55
# S11 = 0.5j, S12 = 0.2, S21 = 2: delta = -0.4 + 0.25j, K = (0.5 + 0.2225) / 0.8
K_MAIN_DIP = 0.903125
DELTA_MAIN_DIP = math.sqrt(0.2225)
# S11 = 0.5, S12 = 0.1, S21 = 4: delta = -0.15, K = (0.5 + 0.0225) / 0.8
K_AUX_FLOOR = 0.653125


def write_sparameters(path, freq, s):
    """Write S-parameters the way the stability deck's wrdata does."""
    columns = {}
    for i, j in entries():
        value = np.broadcast_to(np.asarray(s[i, j], dtype=complex), freq.shape)
        columns[f"s_{i}_{j}_re"] = value.real
        columns[f"s_{i}_{j}_im"] = value.imag
    data = np.column_stack([freq] + list(columns.values()))
    np.savetxt(path, data, fmt="% .10e", header=" ".join(["frequency", *columns]), comments="")
    return path


def attenuators(freq):
    return {
        (1, 1): 0.0, (1, 3): ATTENUATOR_MAIN, (3, 1): ATTENUATOR_MAIN,
        (2, 2): 0.0, (2, 3): ATTENUATOR_AUX, (3, 2): ATTENUATOR_AUX,
        (3, 3): 0.0,
    }


def active(freq, main_dip_ghz, aux_dip_ghz):
    """Main pair stable but for a dip to K_MAIN_DIP; auxiliary pair K_AUX_FLOOR with a dip to K_UNSTABLE."""
    main_dip = np.isclose(freq, main_dip_ghz * 1e9)
    aux_dip = np.isclose(freq, aux_dip_ghz * 1e9)
    assert main_dip.sum() == 1 and aux_dip.sum() == 1
    return {
        (1, 1): 0.5j, (1, 3): np.where(main_dip, 0.2, 0.1), (3, 1): 2.0,
        (2, 2): 0.5, (2, 3): np.where(aux_dip, 0.2, 0.1), (3, 2): 4.0,
        (3, 3): 0.5,
    }


def swap_inputs(s):
    return {
        (1, 1): s[2, 2], (1, 3): s[2, 3], (3, 1): s[3, 2],
        (2, 2): s[1, 1], (2, 3): s[1, 3], (3, 2): s[3, 1],
        (3, 3): s[3, 3],
    }


def run(band_file, hf_file, capsys):
    assert main([str(band_file), str(hf_file)]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out if not line.startswith("*"))}
    notes = dict(line[2:].split(": ") for line in out if line.startswith("*"))
    return figures, notes


@pytest.fixture
def attenuator_hf(tmp_path):
    return write_sparameters(tmp_path / "hf.txt", HF, attenuators(HF))


def test_rollett_matched_attenuator():
    k, delta = rollett(0.0, ATTENUATOR_MAIN, ATTENUATOR_MAIN, 0.0)
    assert k == pytest.approx(K_ATTENUATOR_MAIN, rel=1e-12)
    assert delta == pytest.approx(0.25, rel=1e-12)


def test_rollett_active_below_one():
    k, delta = rollett(0.5, 0.2, 4.0, 0.5)
    assert k == pytest.approx(K_UNSTABLE, rel=1e-12)
    assert delta == pytest.approx(DELTA_UNSTABLE, rel=1e-12)


def test_rollett_phase_of_reflection():
    k, delta = rollett(0.5j, 0.1, 2.0, 0.5)
    assert k == pytest.approx(K_STABLE, rel=1e-12)
    assert delta == pytest.approx(DELTA_STABLE, rel=1e-12)


def test_rollett_refuses_no_reverse_transmission():
    with pytest.raises(MeasureError, match="S12 S21 is zero"):
        rollett(0.5, 0.0, 4.0, 0.5)


def test_attenuators(tmp_path, attenuator_hf, capsys):
    band = write_sparameters(tmp_path / "band.txt", BAND, attenuators(BAND))
    figures, notes = run(band, attenuator_hf, capsys)
    assert figures["k_min"] == pytest.approx(K_ATTENUATOR_MAIN, rel=1e-6)
    assert figures["k_min_main"] == pytest.approx(K_ATTENUATOR_MAIN, rel=1e-6)
    assert figures["k_min_aux"] == pytest.approx(K_ATTENUATOR_AUX, rel=1e-6)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-6)
    assert figures["delta_max_aux"] == pytest.approx(0.0625, rel=1e-6)
    assert figures["k_min_hf"] == pytest.approx(K_ATTENUATOR_MAIN, rel=1e-6)
    assert notes == {"k_min_pair": "main", "delta_max_pair": "main", "k_min_hf_pair": "main"}


@pytest.mark.parametrize("swapped", [False, True], ids=["aux_worse", "main_worse"])
def test_worst_of_two_pairs(tmp_path, attenuator_hf, capsys, swapped):
    s = active(BAND, main_dip_ghz=41.0, aux_dip_ghz=23.0)
    worse, better = ("aux", "main")
    if swapped:
        s = swap_inputs(s)
        worse, better = better, worse
    band = write_sparameters(tmp_path / "band.txt", BAND, s)
    figures, notes = run(band, attenuator_hf, capsys)

    assert figures["k_min"] == pytest.approx(K_UNSTABLE, rel=1e-6)
    assert figures["k_min_freq_ghz"] == pytest.approx(23.0, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(DELTA_UNSTABLE, rel=1e-6)
    assert figures["delta_max_freq_ghz"] == pytest.approx(23.0, abs=1e-6)
    assert figures[f"k_min_{worse}"] == pytest.approx(K_UNSTABLE, rel=1e-6)
    assert figures[f"k_min_{better}"] == pytest.approx(K_MAIN_DIP, rel=1e-6)
    assert figures[f"k_min_{better}_freq_ghz"] == pytest.approx(41.0, abs=1e-6)
    assert figures[f"delta_max_{better}"] == pytest.approx(DELTA_MAIN_DIP, rel=1e-6)
    assert notes["k_min_pair"] == worse
    assert notes["delta_max_pair"] == worse


@pytest.mark.parametrize("swapped", [False, True], ids=["aux_worse", "main_worse"])
def test_worst_above_band(tmp_path, capsys, swapped):
    s = active(HF, main_dip_ghz=150.0, aux_dip_ghz=95.0)
    worse = "aux"
    if swapped:
        s = swap_inputs(s)
        worse = "main"
    band = write_sparameters(tmp_path / "band.txt", BAND, attenuators(BAND))
    hf = write_sparameters(tmp_path / "hf.txt", HF, s)
    figures, notes = run(band, hf, capsys)
    assert figures["k_min"] == pytest.approx(K_ATTENUATOR_MAIN, rel=1e-6)
    assert figures["k_min_hf"] == pytest.approx(K_UNSTABLE, rel=1e-6)
    assert figures["k_min_hf_freq_ghz"] == pytest.approx(95.0, abs=1e-6)
    assert notes["k_min_hf_pair"] == worse


def test_aux_floor_without_dip(tmp_path, attenuator_hf, capsys):
    s = active(BAND, main_dip_ghz=41.0, aux_dip_ghz=23.0)
    s[2, 3] = 0.1
    band = write_sparameters(tmp_path / "band.txt", BAND, s)
    figures, _ = run(band, attenuator_hf, capsys)
    assert figures["k_min"] == pytest.approx(K_AUX_FLOOR, rel=1e-6)
    assert figures["k_min_freq_ghz"] == pytest.approx(1.0, abs=1e-6)


BAD_FILES = [
    "stability_garbled.txt",
    "stability_truncated.txt",
    "stability_short_sweep.txt",
    "stability_missing_column.txt",
    "stability_complex_columns.txt",
    "stability_not_finite.txt",
    "empty.txt",
    "absent.txt",
]


@pytest.mark.parametrize("bad", BAD_FILES)
@pytest.mark.parametrize("position", ["band", "hf"])
def test_bad_file_fails(tmp_path, attenuator_hf, capsys, bad, position):
    band = write_sparameters(tmp_path / "band.txt", BAND, attenuators(BAND))
    if position == "band":
        args = [str(CASES / bad), str(attenuator_hf)]
    else:
        args = [str(band), str(CASES / bad), "--hf", "1e9:60e9"]
    assert main(args) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert str(CASES / bad) in captured.err


def test_hf_file_in_band_position_fails(tmp_path, attenuator_hf, capsys):
    assert main([str(attenuator_hf), str(attenuator_hf)]) == 1
    assert "expected 1 to 60 GHz" in capsys.readouterr().err


def test_cli_exit_code_on_truncated_file(attenuator_hf):
    run = subprocess.run(
        [sys.executable, "-m", "measure.stability", str(CASES / "stability_truncated.txt"), str(attenuator_hf)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert run.returncode != 0
    assert "=" not in run.stdout
