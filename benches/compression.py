"""Compression sweep of the whole PA: a pre-scan for the 1 dB point, then eight levels around it."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.staircase import (  # noqa: E402
    RAMP,
    STEP_CAP,
    Run,
    Schedule,
    Step,
    corner_params,
    deck_for_run,
    drive,
    optional_params,
)
from measure import MeasureError, print_figures  # noqa: E402
from measure import stability  # noqa: E402
from measure.compression import (  # noqa: E402
    p1db_prescan,
    prescan_complete,
    read_levels,
    sweep_figures,
    sweep_grid,
)
from measure.spur import largest_spur  # noqa: E402
from measure.waveform import read_waveform  # noqa: E402

DECK = ROOT / "benches" / "sweep.sp"
RECORD = "tone.txt"
PERIODS = 10
DEVICES = ("main_ce", "main_cb", "aux_ce", "aux_cb")
COMMON_BASE = ("main_cb", "aux_cb")
# DAC code, set by the code rows and the trim search; auxiliary offset and drive, set by the offset map
OPTIONAL_PARAMS = ("code", "aux_phase", "aux_db")

# A run with the param stress = 1 measures only the stress at a level past P1dB (code rows)
STRESS_PARAM = "SIGNOFF_STRESS"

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
PRESCAN_STEP_CAP = 1.5e-12

# Sweep: each level settles 10 ns from the one below. The self-heating tail (about 5 ns)
# still moves the phase by 0.35 degrees 3 ns after a 3 dB step in the class AB region at
# 26.5 GHz, and by under 0.08 degrees after 10 ns.
SWEEP_SETTLE = 10e-9

# Disturbance: a seeded current kick into the output and one into the supply pin, 0.5 to 1.5 ns
# into each sweep level, so an oscillation under drive has something to grow from. Each level's
# last 6 ns, which start near 3 ns after its kicks, are searched for tones that are no harmonic.
DISTURBANCE_SEED = 1
KICK_PEAK_A = 1e-3
KICK_WIDTH = 10e-12
KICK_DELAY = (0.5e-9, 1.5e-9)
KICK_NODES = ("out", "vcc")
SPUR_STRETCH = 6e-9

# Stress: the first level compressed 1 dB or more once held as long as a sweep level bounds the
# peak voltages at P1dB from above. A stress run finds it from the pre-scan's levels, each held
# behind the level below it on the pre-scan's step, since a peak voltage needs no converged
# phase. The sweep prints the same figures from its own levels.
STRESS_COMPRESSION_DB = 1.0

# K at the driven currents, at the band centre: extra reference current into each mirror's input,
# the main pin and the DAC's output into the auxiliary mirror, found by secant steps until each
# branch draws its average current at P1dB within 1 %.
QUIESCENT_DECK = ROOT / "benches" / "quiescent.sp"
STABILITY_DECK = ROOT / "benches" / "stability.sp"
FORCE_NODES = {"main": "iref_main", "aux": "xpa.xcore.iref_dac"}
MIRROR_RATIO = {"main": 18.0, "aux": 12.0}
FORCE_TOLERANCE = 0.01
FORCE_STEPS = 8
FORCE_RAMP = 50e-9
DRIVEN_K_FREQ = 28e9

# Model reference: the sweep's lowest level, and its four levels around P1dB in a second run
# side by side. That run's first level settles from rest, so it gets 20 ns.
REFERENCE_UPPER = 4
REFERENCE_FIRST_SETTLE = 20e-9


def kick_sources(schedule, disturb):
    """The disturbance sources: seeded kicks a little after each step's start, or none."""
    rng = np.random.default_rng(DISTURBANCE_SEED)
    lines = []
    for node in KICK_NODES:
        if not disturb:
            lines.append(f"vkick_{node} kick_{node} 0 dc 0")
            continue
        points = [(0.0, 0.0)]
        for start in schedule.starts:
            time = start + RAMP + rng.uniform(*KICK_DELAY)
            peak = KICK_PEAK_A * rng.standard_normal()
            points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
        pwl = " ".join(f"{time:.15e} {value:.6g}" for time, value in points)
        lines.append(f"vkick_{node} kick_{node} 0 pwl({pwl})")
    return lines


def start_staircase(folder, levels, first_settle, settle, freq, params, step_cap=STEP_CAP, disturb=False):
    """Start one stepped run of the sweep deck; the run and each level's window end.

    With disturb, each level gets its kicks and the record keeps each level's spur stretch.
    """
    steps = [Step(pavail, first_settle if index == 0 else settle) for index, pavail in enumerate(levels)]
    history = SPUR_STRETCH - PERIODS / freq if disturb else 0.0
    schedule = Schedule(steps, freq, PERIODS, history)
    extra = kick_sources(schedule, disturb)
    run = Run(folder, DECK, params, schedule, [("vdrive", "drive", drive)], RECORD, step_cap, extra)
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
    return p1db_prescan(*prescan_levels(work, freq, params))


def prescan_levels(work, freq, params):
    """Levels and gains of the pre-scan, up to the first level compressed 2 dB."""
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
    return list(PRESCAN_LEVELS_DBM[: len(gains)]), gains


def prescan_runs():
    """Levels of each pre-scan run: the low levels together, then each higher one behind the one below."""
    levels = PRESCAN_LEVELS_DBM
    return [levels[:PRESCAN_FIRST_RUN]] + [levels[k - 1 : k + 1] for k in range(PRESCAN_FIRST_RUN, len(levels))]


def start_sweep(work, p1db_in, freq, params):
    """Start the eight-level sweep around the pre-scan's 1 dB point, with its disturbance."""
    return [start_staircase(work / "sweep", sweep_grid(p1db_in), SWEEP_SETTLE, SWEEP_SETTLE, freq, params, disturb=True)]


def sweep(work, p1db_in, freq, params):
    """Figures of the sweep, and its record and level windows for the spur search."""
    started = start_sweep(work, p1db_in, freq, params)
    levels = levels_of(started, freq)
    result = sweep_figures(levels)
    run, windows = started[0]
    return result, stress_figures(levels, levels[0].gain_db), run.record, windows


def stress_figures(levels, reference_db):
    """Peak device voltages at the first of the held levels compressed STRESS_COMPRESSION_DB."""
    level = next((level for level in levels if reference_db - level.gain_db >= STRESS_COMPRESSION_DB), None)
    if level is None:
        raise MeasureError(f"no held level is compressed {STRESS_COMPRESSION_DB:g} dB")
    figures = {
        "stress_pavail_dbm": level.pavail_dbm,
        "stress_compression_db": reference_db - level.gain_db,
        "vcb_bound_v": max(level.vcb_peak_v.values()),
    }
    for device in DEVICES:
        figures[f"stress_vcb_peak_{device}_v"] = level.vcb_peak_v[device]
        figures[f"stress_vce_peak_{device}_v"] = level.vce_peak_v[device]
        figures[f"stress_vce_over_flag_{device}_ps"] = 1e12 * level.vce_over_flag_s[device]
    return figures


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


def spur_figures(record, windows, freq, ip1db_dbm):
    """Largest tone that is no harmonic, at each level, at the two levels either side of P1dB and at the top."""
    time, signals = read_waveform(record, ["v_out"])
    figures, spurs = {}, []
    for index, (pavail, end) in enumerate(windows):
        try:
            spur = largest_spur(time, signals["v_out"], freq, end - SPUR_STRETCH, end)
        except MeasureError as error:
            raise MeasureError(f"{record}, level at {pavail:g} dBm: {error}") from None
        figures[f"level{index}_spur_dbc"] = spur.dbc
        figures[f"level{index}_spur_freq_ghz"] = spur.freq_hz / 1e9
        spurs.append(spur)

    above = next((index for index, (pavail, _) in enumerate(windows) if pavail > ip1db_dbm), None)
    if above is None or above == 0:
        raise MeasureError(f"no two sweep levels lie either side of the 1 dB point, {ip1db_dbm:.2f} dBm")
    p1db = max(spurs[above - 1 : above + 1], key=lambda spur: spur.dbc)
    top = spurs[-1]
    worst = max(p1db, top, key=lambda spur: spur.dbc)
    figures.update(
        {
            "spur_dbc": worst.dbc,
            "spur_freq_ghz": worst.freq_hz / 1e9,
            "spur_p1db_dbc": p1db.dbc,
            "spur_top_dbc": top.dbc,
        }
    )
    return figures


def ngspice(folder, deck_text):
    """Run one plain deck in folder; its standard output, or a MeasureError on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise MeasureError(f"ngspice failed, see {folder / 'run.log'}")
    return done.stdout


def forced_deck(deck, params, force, ramp=None):
    """A whole-PA deck with extra reference current forced into each mirror's input.

    With ramp (s), each current rises from zero over that time, so a transient deck starts from
    the quiescent point, whose operating point is found where a forced one can fail.
    """
    if ramp is None:
        values = {branch: f"dc {force[branch]:.9g}" for branch in FORCE_NODES}
    else:
        values = {branch: f"pwl(0 0 {ramp:.6g} {force[branch]:.9g})" for branch in FORCE_NODES}
    lines = [f"iforce_{branch} 0 {FORCE_NODES[branch]} {values[branch]}" for branch in FORCE_NODES]
    text = deck_for_run(deck, params)
    head, control, tail = text.partition(".control")
    if not control:
        raise MeasureError(f"{deck} has no control block")
    return head + "\n".join(lines) + "\n" + control + tail


def branch_currents(folder, params, force):
    """Each branch's DC current in A, from the quiescent deck with the forced reference currents."""
    printed = {}
    for line in ngspice(folder, forced_deck(QUIESCENT_DECK, params, force, FORCE_RAMP)).splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name.strip()] = value.strip()
    try:
        return {branch: 1e-3 * float(printed[f"iq_{branch}_ma"]) for branch in FORCE_NODES}
    except (KeyError, ValueError):
        raise MeasureError(f"no branch currents in {folder / 'run.log'}") from None


def driven_force(currents, target, ratio=MIRROR_RATIO, steps=FORCE_STEPS, tolerance=FORCE_TOLERANCE):
    """Extra reference currents that set each branch's DC current to target (A), by secant steps.

    currents(step, force) gives each branch's current with those extra currents; the first
    step starts from the mirror ratios.
    """
    def reached(current):
        return all(abs(current[branch] - target[branch]) <= tolerance * target[branch] for branch in target)

    force = dict.fromkeys(target, 0.0)
    current = currents(0, force)
    slope = dict(ratio)
    for step in range(1, steps + 1):
        if reached(current):
            return force, current
        last_force, last_current = dict(force), dict(current)
        for branch in target:
            force[branch] += (target[branch] - current[branch]) / slope[branch]
        current = currents(step, force)
        for branch in target:
            moved = force[branch] - last_force[branch]
            if moved != 0 and current[branch] != last_current[branch]:
                slope[branch] = (current[branch] - last_current[branch]) / moved
    if reached(current):
        return force, current
    raise MeasureError(
        "the branch currents do not reach their driven averages: "
        + ", ".join(f"{branch} {1e3 * current[branch]:.3f} mA against {1e3 * target[branch]:.3f} mA" for branch in target)
    )


def driven_stability(work, params, figures):
    """K and |delta| from 1 to 60 GHz with each branch biased at its average current at P1dB."""
    target = {branch: 1e-3 * figures[f"idc_{branch}_ma"] for branch in FORCE_NODES}
    force, current = driven_force(lambda step, force: branch_currents(work / f"driven_bias{step}", params, force), target)
    folder = work / "driven_k"
    ngspice(folder, forced_deck(STABILITY_DECK, params, force))
    band, _ = stability.band_figures(stability.pairs_of(*stability.read_sweep(folder / "stability_band.txt", stability.BAND_HZ)))
    return {
        "driven_k_min": band["k_min"],
        "driven_k_min_freq_ghz": band["k_min_freq_ghz"],
        "driven_delta_max": band["delta_max"],
        "driven_i_main_ma": 1e3 * current["main"],
        "driven_i_aux_ma": 1e3 * current["aux"],
        "driven_force_main_ua": 1e6 * force["main"],
        "driven_force_aux_ua": 1e6 * force["aux"],
    }


def stress(work, freq, params):
    """Peak device voltages at the first level compressed 1 dB once held as long as a sweep level.

    The pre-scan's first staircase finds the small-signal gain and the first level compressed
    1 dB, if any. From there each level runs behind the one below, held SWEEP_SETTLE.
    """
    first = levels_of([start_staircase(work / "stress0", prescan_runs()[0], PRESCAN_FIRST_SETTLE, PRESCAN_SETTLE, freq, params, PRESCAN_STEP_CAP)], freq)
    for level in first:
        print(f"* prescan {level.pavail_dbm:.2f} dBm: gain {level.gain_db:.3f} dB", file=sys.stderr)
    reference = first[0].gain_db
    start = next(
        (index for index, level in enumerate(first) if reference - level.gain_db >= STRESS_COMPRESSION_DB), len(first)
    )
    for number, index in enumerate(range(start, len(PRESCAN_LEVELS_DBM)), 1):
        pair = PRESCAN_LEVELS_DBM[index - 1 : index + 1]
        started = [
            start_staircase(work / f"stress{number}", pair, PRESCAN_FIRST_SETTLE, SWEEP_SETTLE, freq, params, PRESCAN_STEP_CAP)
        ]
        level = levels_of(started, freq)[-1]
        compression = reference - level.gain_db
        print(f"* held {level.pavail_dbm:.2f} dBm: compressed {compression:.3f} dB", file=sys.stderr)
        if compression >= STRESS_COMPRESSION_DB:
            break
    else:
        raise MeasureError(f"no level up to {PRESCAN_LEVELS_DBM[-1]:g} dBm is compressed {STRESS_COMPRESSION_DB:g} dB once held")

    return stress_figures([level], reference)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    params = dict(corner_params("vdd", "vdig", "freq"), **optional_params(*OPTIONAL_PARAMS))
    freq = float(params["freq"])
    stress_only = os.environ.get(STRESS_PARAM, "0")
    if stress_only not in ("0", "0.0", "1", "1.0"):
        print(f"error: stress = {stress_only}, expected 0 or 1", file=sys.stderr)
        return 1
    try:
        if float(stress_only):
            print_figures(stress(work, freq, params))
            return 0
        result, held, record, windows = sweep(work, prescan(work, freq, params), freq, params)
        figures = dict(result.figures, **held)
        figures.update(spur_figures(record, windows, freq, figures["ip1db_dbm"]))
        if abs(freq - DRIVEN_K_FREQ) < 1.0:
            figures.update(driven_stability(work, params, figures))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The common-base bases sit behind about 1.5 kohm of divider at DC, so a base current that
    # reverses under drive (avalanche) would lift them; the least of both branches is held positive.
    base = [figures[f"{level}ib_{device}_ua"] for level in ("", "top_") for device in COMMON_BASE]
    print_figures(dict(figures, ib_cb_least_ua=min(base)))
    print(f"* vcb_peak_device: {result.worst_device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
