import dataclasses

import pytest

from benches.compression import driven_force, kick_sources, stress_figures
from benches.staircase import Schedule, Step
from measure import MeasureError
from measure.compression import sweep_grid
from synthetic import FREQ, RappPA


def mirror(gains, offsets, bend=0.0):
    """Branch currents of mirrors with these gains and rest currents, bending over as the force grows."""

    def currents(step, force):
        return {branch: offsets[branch] + gains[branch] * force[branch] * (1.0 - bend * force[branch] / 1e-3) for branch in gains}

    return currents


@pytest.mark.parametrize("gains", [{"main": 18.0, "aux": 8.0}, {"main": 8.0, "aux": 18.0}])
def test_force_reaches_both_targets(gains):
    target = {"main": 30e-3, "aux": 19e-3}
    force, current = driven_force(mirror(gains, {"main": 7e-3, "aux": 0.8e-3}, bend=0.05), target)
    for branch in target:
        assert current[branch] == pytest.approx(target[branch], rel=0.01)
        assert force[branch] > 0


def test_force_not_reached_fails():
    # A branch that saturates at 10 mA never reaches 19 mA
    def currents(step, force):
        return {"main": 7e-3 + 18.0 * force["main"], "aux": min(0.8e-3 + 12.0 * force["aux"], 10e-3)}

    with pytest.raises(MeasureError, match="aux 10.000 mA against 19.000 mA"):
        driven_force(currents, {"main": 30e-3, "aux": 19e-3})


def test_kicks_follow_the_steps_and_the_seed():
    schedule = Schedule([Step(-10.0, 2e-9), Step(-5.0, 2e-9)], FREQ)
    first, second = kick_sources(schedule, True), kick_sources(schedule, True)
    assert first == second
    assert [line.split()[0] for line in first] == ["vkick_out", "vkick_vcc"]
    times = [float(value) for value in first[0].split("pwl(")[1].rstrip(")").split()[::2]]
    assert len(times) == 1 + 3 * len(schedule.starts)
    for start, kick in zip(schedule.starts, times[1::3]):
        assert start + 0.5e-9 < kick < start + 1.6e-9
    assert kick_sources(schedule, False) == ["vkick_out kick_out 0 dc 0", "vkick_vcc kick_vcc 0 dc 0"]


@pytest.mark.parametrize("devices", [("main_ce", "main_cb", "aux_ce", "aux_cb"), ("aux_cb", "aux_ce", "main_cb", "main_ce")])
def test_stress_at_first_level_compressed_1db(devices):
    pa = RappPA()
    levels = []
    for index, pavail in enumerate(sweep_grid(pa.pavail_p1db_dbm)):
        level = pa.level(pavail)
        peaks = {device: 1.0 + 0.1 * index + 0.01 * number for number, device in enumerate(devices)}
        levels.append(
            dataclasses.replace(level, vcb_peak_v=peaks, vce_peak_v=peaks, vce_over_flag_s=dict.fromkeys(devices, 1e-12))
        )
    figures = stress_figures(levels, levels[0].gain_db)
    first = next(index for index, level in enumerate(levels) if levels[0].gain_db - level.gain_db >= 1.0)
    assert figures["stress_pavail_dbm"] == pytest.approx(levels[first].pavail_dbm)
    assert figures["stress_compression_db"] >= 1.0
    assert figures["vcb_bound_v"] == pytest.approx(1.0 + 0.1 * first + 0.03)


def test_stress_without_compressed_level_fails():
    pa = RappPA()
    levels = [pa.level(pavail) for pavail in sweep_grid(pa.pavail_p1db_dbm)[:4]]
    with pytest.raises(MeasureError, match="compressed 1 dB"):
        stress_figures(levels, levels[0].gain_db)
