import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.compression import TWO_INPUTS_DB, sweep_grid as compression_grid, watts
from measure.envelope import read_envelope, write_envelope
from measure.model import (
    BUILD_DIR,
    EXECUTABLE,
    RESPONSE_COLUMNS,
    STIMULUS_COLUMNS,
    TABLES_FILE,
    Tables,
    build,
    read_tables,
    run,
    sweep_figures,
    sweep_grid,
    tone_sweep,
    write_tables,
)
from synthetic import RappPA

CASES = Path(__file__).parent / "cases"
SOURCE = "tests/test_model.py"
VCC = 2.5
RAPP = RappPA(ampm_deg_per_db=0.3)

# Linear table: gain and phase linear in drive and offset, offsets on both sides of zero
LINEAR_DRIVE_DBM = [-20.0, -10.0, 0.0, 4.0]
LINEAR_OFFSET_DEG = [-100.0, -90.0, -80.0, 80.0, 90.0, 100.0]
PUSH_DRIVE_DBM = [-20.0, -5.0, 4.0]
PUSH_GAIN_DB_PER_V = [0.5, 1.0, 2.0]
PUSH_PHASE_DEG_PER_V = [-3.0, 6.0, 10.0]


def linear_gain_db(drive, offset):
    return 12.0 + 0.1 * drive - 0.02 * offset


def linear_phase_deg(drive, offset):
    return 20.0 + 0.5 * drive + 0.3 * offset


def linear_tables():
    drive, offset = np.meshgrid(LINEAR_DRIVE_DBM, LINEAR_OFFSET_DEG, indexing="ij")
    return Tables(
        drive_dbm=LINEAR_DRIVE_DBM,
        offset_deg=LINEAR_OFFSET_DEG,
        gain_db=linear_gain_db(drive, offset),
        phase_deg=linear_phase_deg(drive, offset),
        vcc_nominal=VCC,
        push_drive_dbm=PUSH_DRIVE_DBM,
        push_gain_db_per_v=PUSH_GAIN_DB_PER_V,
        push_phase_deg_per_v=PUSH_PHASE_DEG_PER_V,
    )


def flat_tables(levels=4, offsets=3):
    return Tables(
        drive_dbm=np.linspace(-20.0, 5.0, levels),
        offset_deg=np.linspace(-100.0, -80.0, offsets),
        gain_db=np.full((levels, offsets), 10.0),
        phase_deg=np.full((levels, offsets), 30.0),
        vcc_nominal=VCC,
        push_drive_dbm=[-20.0, 0.0, 5.0],
        push_gain_db_per_v=np.zeros(3),
        push_phase_deg_per_v=np.zeros(3),
    )


def rapp_tables(pa):
    levels = [pa.level(drive) for drive in compression_grid(pa.pavail_p1db_dbm)]
    offsets = [-100.0, -90.0, -80.0]
    return Tables(
        drive_dbm=[level.pavail_dbm for level in levels],
        offset_deg=offsets,
        gain_db=[[level.gain_db] * len(offsets) for level in levels],
        phase_deg=[[level.phase_deg] * len(offsets) for level in levels],
        vcc_nominal=VCC,
        push_drive_dbm=[-20.0, 0.0, 5.0],
        push_gain_db_per_v=np.zeros(3),
        push_phase_deg_per_v=np.zeros(3),
    )


def built(tmp_path_factory, name, tables):
    folder = tmp_path_factory.mktemp(name)
    write_tables(folder / TABLES_FILE, tables, SOURCE)
    build(folder)
    return folder


@pytest.fixture(scope="module")
def flat_model(tmp_path_factory):
    return built(tmp_path_factory, "flat", flat_tables())


@pytest.fixture(scope="module")
def linear_model(tmp_path_factory):
    return built(tmp_path_factory, "linear", linear_tables())



@pytest.fixture(scope="module")
def rapp_model(tmp_path_factory):
    return built(tmp_path_factory, "rapp", rapp_tables(RAPP))


def tones(drive_dbm, offset_deg, main_phase_deg=0.0):
    """Main and aux envelopes of drive_dbm available power each, aux offset_deg from main."""
    drive, offset, main_phase = np.broadcast_arrays(
        np.asarray(drive_dbm, dtype=float), np.asarray(offset_deg, dtype=float), np.asarray(main_phase_deg, dtype=float)
    )
    main = np.sqrt(watts(drive)) * np.exp(1j * np.radians(main_phase))
    return main.ravel(), (main * np.exp(1j * np.radians(offset))).ravel()


def response(folder, main, aux, vcc=VCC):
    """Gain over both inputs in dB and output phase against the main input in degrees."""
    out = run(folder, {"main": main, "aux": aux, "vcc": vcc})
    gain_db = 10.0 * np.log10(np.abs(out) ** 2 / (np.abs(main) ** 2 + np.abs(aux) ** 2))
    return gain_db, np.degrees(np.angle(out / main))


# Flat table

@pytest.mark.parametrize("vcc", [VCC, 2.7])
def test_flat_table_gain_and_phase(flat_model, vcc):
    drive = np.array([-35.0, -20.0, -13.7, 0.0, 5.0])[:, None]
    main_phase = np.array([0.0, 77.0, -150.0, 180.0, -179.5])[None, :]
    main, aux = tones(drive, -90.0, main_phase)
    out = run(flat_model, {"main": main, "aux": aux, "vcc": vcc})

    pin_dbm = np.broadcast_to(drive, (5, 5)).ravel() + TWO_INPUTS_DB
    pout_dbm = 10.0 * np.log10(np.abs(out) ** 2 / 1e-3)
    np.testing.assert_allclose(pout_dbm, pin_dbm + 10.0, atol=1e-9)
    np.testing.assert_allclose(np.degrees(np.angle(out / main)), 30.0, atol=1e-9)


def test_zero_input_gives_zero_output(linear_model):
    out = run(linear_model, {"main": np.zeros(3), "aux": np.zeros(3), "vcc": [VCC, 2.7, 2.3]})
    np.testing.assert_array_equal(out, np.zeros(3))


# Interpolation

def test_bilinear_between_grid_points(linear_model):
    drive, offset = np.meshgrid([-20.0, -15.0, -5.0, 2.0, 4.0], [-95.0, -90.0, -85.0, 0.0, 85.0, 100.0], indexing="ij")
    gain, phase = response(linear_model, *tones(drive, offset, main_phase_deg=40.0))
    np.testing.assert_allclose(gain, linear_gain_db(drive, offset).ravel(), atol=1e-9)
    np.testing.assert_allclose(phase, linear_phase_deg(drive, offset).ravel(), atol=1e-9)


@pytest.mark.parametrize(
    "drive, offset, table_drive, table_offset",
    [
        (-32.0, -90.0, -20.0, -90.0),
        (-25.0, -95.0, -20.0, -95.0),
        (-5.0, -130.0, -5.0, -100.0),
        (-5.0, 150.0, -5.0, 100.0),
        (-40.0, -120.0, -20.0, -100.0),
    ],
)
def test_held_beyond_table_ends(linear_model, tmp_path, drive, offset, table_drive, table_offset):
    # The runner refuses offsets outside the table, so the testbench is driven directly.
    main, aux = tones(drive, offset)
    stimulus = tmp_path / "stimulus.txt"
    response_path = tmp_path / "response.txt"
    write_envelope(stimulus, dict(zip(STIMULUS_COLUMNS, (main.real, main.imag, aux.real, aux.imag, np.full(1, VCC)))))
    subprocess.run(
        [str(linear_model / BUILD_DIR / EXECUTABLE), f"+stimulus={stimulus}", f"+response={response_path}"],
        check=True,
        stdout=subprocess.DEVNULL,
    )
    columns = read_envelope(response_path, RESPONSE_COLUMNS)
    out = columns["out_i"] + 1j * columns["out_q"]
    gain = 10.0 * np.log10(np.abs(out) ** 2 / (np.abs(main) ** 2 + np.abs(aux) ** 2))
    assert gain[0] == pytest.approx(linear_gain_db(table_drive, table_offset), abs=1e-9)
    assert np.degrees(np.angle(out / main))[0] == pytest.approx(linear_phase_deg(table_drive, table_offset), abs=1e-9)


@pytest.mark.parametrize("offset", [-130.0, 150.0, 90.0])
def test_run_refuses_offsets_outside_the_table(rapp_model, offset):
    with pytest.raises(MeasureError, match="leave the table"):
        run(rapp_model, dict(zip(("main", "aux"), tones(-5.0, offset))))


def test_saturation_holds_top_level(linear_model):
    drive = np.array([4.0, 4.5, 6.0, 10.0, 20.0])
    main, aux = tones(drive, -90.0, main_phase_deg=-60.0)
    out = run(linear_model, {"main": main, "aux": aux, "vcc": VCC})

    pout_dbm = 10.0 * np.log10(np.abs(out) ** 2 / 1e-3)
    top_dbm = 4.0 + TWO_INPUTS_DB + linear_gain_db(4.0, -90.0)
    np.testing.assert_allclose(pout_dbm, top_dbm, atol=1e-9)
    np.testing.assert_allclose(np.degrees(np.angle(out / main)), linear_phase_deg(4.0, -90.0), atol=1e-9)


# AM-PM

def test_ampm_between_levels_and_offset_sign(linear_model):
    # Halfway between the levels at -10 and 0 dBm the table's phase has risen 2.5 of its 5 degrees.
    main, aux = tones(-5.0, -90.0, main_phase_deg=25.0)
    _, phase = response(linear_model, main, aux)
    assert phase[0] == pytest.approx(linear_phase_deg(-10.0, -90.0) + 2.5, abs=1e-9)

    # Swapped inputs put aux 90 degrees ahead, which the table answers 54 degrees later.
    _, swapped = response(linear_model, aux, main)
    assert swapped[0] == pytest.approx(linear_phase_deg(-5.0, 90.0), abs=1e-9)
    assert swapped[0] - phase[0] == pytest.approx(54.0, abs=1e-9)


# Supply pushing

@pytest.mark.parametrize(
    "drive, gain_per_v, phase_per_v",
    [
        (-12.5, 0.75, 1.5),
        (0.0, 1.0 + 5.0 / 9.0, 6.0 + 4.0 * 5.0 / 9.0),
        (-30.0, 0.5, -3.0),
        (9.0, 2.0, 10.0),
    ],
)
@pytest.mark.parametrize("step_v", [0.1, -0.1])
def test_supply_pushing(linear_model, drive, gain_per_v, phase_per_v, step_v):
    main, aux = tones(drive, -85.0)
    gain, phase = response(linear_model, main, aux)
    pushed_gain, pushed_phase = response(linear_model, main, aux, vcc=VCC + step_v)
    assert pushed_gain[0] - gain[0] == pytest.approx(step_v * gain_per_v, abs=1e-9)
    assert pushed_phase[0] - phase[0] == pytest.approx(step_v * phase_per_v, abs=1e-9)


def test_run_takes_nominal_supply_without_vcc(linear_model):
    main, aux = tones([-12.5, 0.0], -90.0)
    nominal = run(linear_model, {"main": main, "aux": aux, "vcc": VCC})
    np.testing.assert_array_equal(run(linear_model, {"main": main, "aux": aux}), nominal)


# Tone sweep and P1dB

def test_sweep_grid():
    tables = rapp_tables(RAPP)
    grid = sweep_grid(tables)
    assert grid[0] == tables.drive_dbm[0]
    assert grid[-1] == pytest.approx(tables.drive_dbm[-1] + 1.5)
    np.testing.assert_allclose(np.diff(grid), 0.1)


def test_rapp_p1db_and_ampm(rapp_model):
    tables = read_tables(rapp_model / TABLES_FILE)
    sweep = tone_sweep(rapp_model, sweep_grid(tables))
    np.testing.assert_allclose(sweep.pin_dbm, sweep.drive_dbm + TWO_INPUTS_DB)
    np.testing.assert_allclose(sweep.gain_db, sweep.pout_dbm - sweep.pin_dbm)

    figures = sweep_figures(sweep)
    assert figures["gain_ss_db"] == pytest.approx(RAPP.gain_db, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(RAPP.op1db_dbm, abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(RAPP.pavail_p1db_dbm, abs=0.05)
    assert figures["ampm_deg"] == pytest.approx(10.0 * RAPP.ampm_deg_per_db, abs=0.05)


def test_tone_sweep_meets_table_levels(rapp_model):
    tables = read_tables(rapp_model / TABLES_FILE)
    sweep = tone_sweep(rapp_model, tables.drive_dbm, vcc=2.6)
    np.testing.assert_allclose(sweep.gain_db, tables.gain_db[:, 1], atol=1e-9)
    np.testing.assert_allclose(sweep.phase_deg, tables.phase_deg[:, 1], atol=1e-9)


def test_p1db_beyond_sweep_fails(rapp_model):
    tables = read_tables(rapp_model / TABLES_FILE)
    with pytest.raises(MeasureError, match="never falls 1 dB"):
        sweep_figures(tone_sweep(rapp_model, sweep_grid(tables)[:100]))


# Tables file

def test_tables_file_round_trip(tmp_path):
    path = tmp_path / TABLES_FILE
    write_tables(path, linear_tables(), "benches/model.py at corner tt")
    text = path.read_text()
    assert text.splitlines()[0] == "// Generated by benches/model.py at corner tt, do not edit"
    assert "localparam real GAIN_DB[TABLE_LEVELS][TABLE_OFFSETS] = '{" in text

    read = read_tables(path)
    for name in ("drive_dbm", "offset_deg", "gain_db", "phase_deg", "push_gain_db_per_v", "push_phase_deg_per_v"):
        np.testing.assert_array_equal(getattr(read, name), getattr(linear_tables(), name))
    assert read.vcc_nominal == VCC


@pytest.mark.parametrize(
    "change, message",
    [
        ({"gain_db": np.zeros((3, 3))}, r"gain_db has shape \(3, 3\), its axes need \(4, 3\)"),
        ({"phase_deg": np.zeros(12)}, "phase_deg has shape"),
        ({"push_gain_db_per_v": [1.0, 2.0]}, "push_gain_db_per_v has shape"),
        ({"drive_dbm": [-20.0, -10.0, -10.0, 5.0]}, "drive_dbm does not rise strictly"),
        ({"offset_deg": [-80.0, -90.0, -100.0]}, "offset_deg does not rise strictly"),
        ({"push_drive_dbm": [0.0]}, "at least 2 points"),
        ({"gain_db": np.full((4, 3), np.nan)}, "without finite values: gain_db"),
        ({"vcc_nominal": math.inf}, "without finite values: vcc_nominal"),
        ({"vcc_nominal": 0.0}, "not positive"),
        ({"phase_deg": [["a"] * 3] * 4}, "not a real number"),
    ],
)
def test_bad_tables_fail_validation(change, message):
    fields = dict(vars(flat_tables()), **change)
    with pytest.raises(MeasureError, match=message):
        Tables(**fields)


def test_missing_tables_fails_build(tmp_path):
    with pytest.raises(MeasureError, match="tables file not found"):
        build(tmp_path)


def test_wrong_shape_in_tables_file_fails_build(tmp_path):
    path = tmp_path / TABLES_FILE
    write_tables(path, flat_tables(), SOURCE)
    lines = path.read_text().splitlines()
    lines.remove("  '{30.0, 30.0, 30.0},")
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match="PHASE_DEG holds 9 values"):
        read_tables(path)
    with pytest.raises(MeasureError, match="model build failed") as error:
        build(tmp_path)
    assert "PHASE_DEG" in str(error.value)


def test_missing_verilator_fails_build(tmp_path, monkeypatch):
    write_tables(tmp_path / TABLES_FILE, flat_tables(), SOURCE)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="verilator is not on PATH"):
        build(tmp_path)


def test_run_without_build_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model built"):
        run(tmp_path, {"main": [1e-2], "aux": [1e-2j]})


# Testbench

@pytest.mark.parametrize(
    "stimulus, message",
    [
        (CASES / "envelope_truncated.txt", "sample 4 of 6 cannot be read"),
        (CASES / "envelope_garbled.txt", "is not the stimulus header"),
        (CASES / "absent.txt", "cannot open the stimulus"),
    ],
)
def test_testbench_stops_on_bad_stimulus(flat_model, tmp_path, stimulus, message):
    result = subprocess.run(
        [str(flat_model / BUILD_DIR / EXECUTABLE), f"+stimulus={stimulus}", f"+response={tmp_path / 'response.txt'}"],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    assert result.returncode != 0
    assert message in result.stdout


def test_run_rejects_unequal_inputs(flat_model):
    with pytest.raises(MeasureError, match="same non-zero count"):
        run(flat_model, {"main": [1e-2, 1e-2], "aux": [1e-2j]})
