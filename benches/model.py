"""Model bench: characterise the PA, build its real-number model, and hold the model against the compression deck."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import compression  # noqa: E402
from benches.staircase import Run, Schedule, Step, corner_params, drive, optional_params  # noqa: E402
from measure import MeasureError, print_figures  # noqa: E402
from measure import model, ofdm  # noqa: E402
from measure.compression import reference_op1db_dbm, sweep_grid  # noqa: E402

DECK = ROOT / "benches" / "characterise.sp"
RECORD = "characterise.txt"
FREQ = 28e9
PERIODS = 10

# Tables: eight levels from the OFDM record's range up past P1dB, three auxiliary phases
# inside each, nominal phase first and 10 degrees either side
TABLE_OFFSETS_DB = (-30.0, -20.0, -12.0, -6.0, -3.0, -1.0, 0.0, 1.5)
OFFSETS_DEG = (-90.0, -80.0, -100.0)
FIRST_SETTLE = 5e-9
LEVEL_SETTLE = 3e-9
PHASE_SETTLES = (1e-9, 2e-9)

# Pushing at the lowest level, 3 dB under P1dB and the top level
# The output rings for about 2 ns after the supply step and its phase creeps for longer, so
# these points get the longest settling of the run.
PUSH_LEVELS = (0, 4, 7)
PUSH_STEP_V = 0.1
PUSH_SETTLE = 6e-9
SUPPLY_MAX_V = 2.625

# Model tone sweep from the compression sweep's lowest level, as the bench defines gain_ss
SWEEP_STEP_DB = 0.1
SWEEP_BEYOND_DB = 1.5

# OFDM record at -3 dBm average output
OFDM_OUTPUT_DBM = -3.0
OFDM_SEED = 1
OFDM_SYMBOLS = 4
OFDM_SCALE_TOLERANCE_DB = 0.01
OFDM_POWER_BELOW_TABLE_MAX_PCT = 1.0


def push_step(vdd):
    """Supply step for the pushing term, up unless that leaves the supply range."""
    return PUSH_STEP_V if vdd + PUSH_STEP_V <= SUPPLY_MAX_V + 1e-9 else -PUSH_STEP_V


def characterisation_steps(levels, vdd):
    steps = []
    for index, pavail in enumerate(levels):
        settle = FIRST_SETTLE if index == 0 else LEVEL_SETTLE
        steps.append(Step(pavail, settle, OFFSETS_DEG[0]))
        steps += [Step(pavail, phase_settle, offset) for offset, phase_settle in zip(OFFSETS_DEG[1:], PHASE_SETTLES)]
        if index in PUSH_LEVELS:
            steps.append(Step(pavail, PUSH_SETTLE, OFFSETS_DEG[0], push_step(vdd)))
    return steps


def start_characterisation(work, p1db_in, params):
    """Start the stepped run of the characterisation deck; the run and its points."""
    vdd = float(params["vdd"])
    levels = [p1db_in + offset for offset in TABLE_OFFSETS_DB]
    schedule = Schedule(characterisation_steps(levels, vdd), FREQ, PERIODS)
    sources = [
        ("vdrive", "drive", drive),
        ("vphase", "phase", lambda step: step.phase_deg),
        ("vpush", "push", lambda step: step.supply_offset_v),
    ]
    points = [
        model.Point(step.pavail_dbm, step.phase_deg, step.supply_offset_v, end)
        for step, end in zip(schedule.steps, schedule.ends)
    ]
    return Run(work / "characterise", DECK, params, schedule, sources, RECORD), points


def tables_of(started, vdd):
    """Model tables from a started characterisation run, once it has finished."""
    run, points = started
    gains, phases = model.read_points(run.wait(), points, FREQ, vdd, PERIODS)
    return model.tables_from_points(points, gains, phases, vdd)


def model_sweep(folder, tables, p1db_in):
    """The model's tone sweep from the compression sweep's lowest level to past the table's top."""
    low = sweep_grid(p1db_in)[0]
    high = tables.drive_dbm[-1] + SWEEP_BEYOND_DB
    drive_dbm = low + SWEEP_STEP_DB * np.arange(int((high - low) / SWEEP_STEP_DB + 1e-9) + 1)
    return model.sweep_figures(model.tone_sweep(folder, drive_dbm, OFFSETS_DEG[0]))


def power_below_table_pct(record, scale_db, tables):
    """Share of the record's input power carried by samples under the table's lowest drive."""
    drive_w = np.abs(record.samples) ** 2 * 1e-3 * 10.0 ** (scale_db / 10.0)
    below = drive_w < 1e-3 * 10.0 ** (tables.drive_dbm[0] / 10.0)
    return 100.0 * drive_w[below].sum() / drive_w.sum()


def ofdm_through_model(folder, record):
    """The OFDM record through the model, scaled to the target average output; output and its level."""
    tables = model.read_tables(folder / model.TABLES_FILE)
    gain_db = float(np.interp(OFFSETS_DEG[0], tables.offset_deg, tables.gain_db[0]))
    scale_db = OFDM_OUTPUT_DBM - gain_db - 10.0 * math.log10(2.0)
    for _ in range(5):
        main = record.samples * math.sqrt(1e-3 * 10.0 ** (scale_db / 10.0))
        aux = main * np.exp(1j * math.radians(OFFSETS_DEG[0]))
        out = model.run(folder, {"main": main, "aux": aux})
        output_dbm = 10.0 * math.log10(np.mean(np.abs(out) ** 2) / 1e-3)
        if abs(output_dbm - OFDM_OUTPUT_DBM) < OFDM_SCALE_TOLERANCE_DB:
            return out, output_dbm, scale_db
        scale_db += OFDM_OUTPUT_DBM - output_dbm
    raise MeasureError(f"the OFDM record does not settle at {OFDM_OUTPUT_DBM} dBm average output")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    params = dict(corner_params("vdd", "vdig"), freq=repr(FREQ), **optional_params("code"))
    folder = work / "model"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # Reference from the compression deck, never from the tables' own run
        # The reference's two runs and the characterisation are independent, so they run side
        # by side, one ngspice each, which keeps the bench near the length of one compression run.
        p1db_in = compression.prescan(work, FREQ, params)
        started = []
        try:
            started += compression.start_reference(work, p1db_in, FREQ, params)
            characterisation = start_characterisation(work, p1db_in, params)
            started.append(characterisation)
            reference_levels = compression.levels_of(started[:-1], FREQ)
            tables = tables_of(characterisation, float(params["vdd"]))
        finally:
            for run, _ in started:
                run.stop()

        reference_op1db = reference_op1db_dbm(reference_levels)

        # Model
        model.write_tables(folder / model.TABLES_FILE, tables, f"benches/model.py at corner {corner}")
        model.build(folder)
        figures = model_sweep(folder, tables, p1db_in)

        # OFDM
        record = ofdm.make_record(seed=OFDM_SEED, symbols=OFDM_SYMBOLS)
        out, output_dbm, scale_db = ofdm_through_model(folder, record)
        below_pct = power_below_table_pct(record, scale_db, tables)
        if below_pct > OFDM_POWER_BELOW_TABLE_MAX_PCT:
            raise MeasureError(f"{below_pct:.2f} % of the OFDM record's power lies under the table's lowest drive")
        evm = ofdm.evm_pct(record, out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(
        {
            "p1db_error_db": abs(figures["op1db_dbm"] - reference_op1db),
            "op1db_dbm": figures["op1db_dbm"],
            "gain_ss_db": figures["gain_ss_db"],
            "ampm_deg": figures["ampm_deg"],
            "push_gain_db_per_v": tables.push_gain_db_per_v[-1],
            "push_phase_deg_per_v": tables.push_phase_deg_per_v[-1],
            "evm_pct": evm,
            "ofdm_output_dbm": output_dbm,
            "reference_op1db_dbm": reference_op1db,
            "reference_gain_ss_db": reference_levels[0].gain_db,
            "record_drive_dbm": scale_db,
            "record_power_below_table_pct": below_pct,
            "record_papr_db": record.papr_db,
            "record_clipping_evm_pct": ofdm.clipping_evm_pct(record),
        },
        notes=[
            "p1db_error_db to ofdm_output_dbm come from the model, built from this run's characterisation",
            "reference_ figures come from the compression deck on this run's cells, at its lowest "
            "sweep level and its four levels around P1dB",
            "record_ figures describe the OFDM record: average drive per input, share of its power under "
            "the table, PAPR and the clipping's own EVM against the ideal symbols",
        ],
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
