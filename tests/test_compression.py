import dataclasses
import math

import numpy as np
import pytest

from benches.compression import PRESCAN_LEVELS_DBM, prescan_runs
from measure import MeasureError
from measure.compression import (
    SWEEP_OFFSETS_DB,
    measure_level,
    p1db_prescan,
    pae_pct,
    prescan_complete,
    read_level,
    reference_op1db_dbm,
    sweep_figures,
    sweep_grid,
    watts,
)
from synthetic import FREQ, RappPA, write_wrdata

TWO_INPUTS_DB = 10.0 * math.log10(2.0)


def sweep(pa, estimate_offset_db=0.0, phases=None):
    levels = [pa.level(pavail) for pavail in sweep_grid(pa.pavail_p1db_dbm + estimate_offset_db)]
    if phases is not None:
        levels = [dataclasses.replace(level, phase_deg=phase) for level, phase in zip(levels, phases)]
    return sweep_figures(levels)


def test_pae():
    assert pae_pct(6e-3, 0.5e-3, 37e-3) == pytest.approx(14.86, abs=0.01)
    with pytest.raises(MeasureError, match="DC power"):
        pae_pct(6e-3, 0.5e-3, 0.0)


def test_input_power_is_both_sources():
    pavail_dbm = 10.0 * math.log10(0.25)
    level = dataclasses.replace(RappPA().level(pavail_dbm), pout_w=6e-3, pdc_w=37e-3)
    assert level.pin_w == pytest.approx(0.5e-3)
    assert level.pin_dbm == pytest.approx(10.0 * math.log10(0.5))
    assert level.gain_db == pytest.approx(10.0 * math.log10(12.0))
    assert level.pae_pct == pytest.approx(14.86, abs=0.01)


def test_sweep_grid():
    assert sweep_grid(-4.0) == pytest.approx([-19.0, -14.0, -10.0, -7.0, -5.5, -4.5, -3.5, -2.5])


# P1dB of a Rapp amplifier

@pytest.mark.parametrize(
    "smoothness, estimate_offset_db",
    [(2.0, 0.0), (3.0, 0.0), (2.0, 1.0), (3.0, 1.0), (3.0, -1.0)],
)
def test_rapp_p1db(smoothness, estimate_offset_db):
    pa = RappPA(smoothness=smoothness)
    figures = sweep(pa, estimate_offset_db).figures
    assert figures["gain_ss_db"] == pytest.approx(pa.gain_db, abs=0.01)
    assert figures["op1db_dbm"] == pytest.approx(pa.op1db_dbm, abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(pa.pavail_p1db_dbm, abs=0.05)


# Reference P1dB from the lowest level and the four levels around P1dB

@pytest.mark.parametrize(
    "smoothness, estimate_offset_db", [(2.0, 0.0), (3.0, 0.0), (3.0, 0.7), (3.0, -0.7), (2.0, 0.4)]
)
def test_reference_from_nearby_levels_matches_the_sweep(smoothness, estimate_offset_db):
    pa = RappPA(smoothness=smoothness)
    grid = sweep_grid(pa.pavail_p1db_dbm + estimate_offset_db)
    levels = [pa.level(pavail) for pavail in grid]
    nearby = [levels[0]] + levels[4:]
    assert reference_op1db_dbm(nearby) == pytest.approx(sweep_figures(levels).figures["op1db_dbm"], abs=1e-9)
    assert reference_op1db_dbm(list(reversed(nearby))) == pytest.approx(reference_op1db_dbm(nearby), abs=1e-12)


def test_reference_with_p1db_below_the_nearby_levels_fails():
    pa = RappPA()
    grid = sweep_grid(pa.pavail_p1db_dbm + 2.5)
    nearby = [pa.level(grid[0])] + [pa.level(pavail) for pavail in grid[4:]]
    with pytest.raises(MeasureError, match="already compressed 1 dB"):
        reference_op1db_dbm(nearby)


def compressed_sweep(compression_db):
    """Levels of the standard grid with the given compression each, on 14 dB gain."""
    pa = RappPA()
    levels = []
    for pavail, compression in zip(sweep_grid(pa.pavail_p1db_dbm), compression_db):
        level = pa.level(pavail)
        levels.append(dataclasses.replace(level, pout_w=watts(level.pin_dbm + 14.0 - compression)))
    return levels


@pytest.mark.parametrize(
    "compression_db, message",
    [
        ([0.0, 0.01, 0.05, 0.2, 0.4, 0.6, 0.9, 1.1], "top level is compressed 1.100 dB"),
        ([0.0, 0.25, 0.3, 0.4, 0.5, 0.7, 1.1, 1.6], "not in the linear region"),
    ],
)
def test_sweep_limits_fail(compression_db, message):
    with pytest.raises(MeasureError, match=message):
        sweep_figures(compressed_sweep(compression_db))


@pytest.mark.parametrize(
    "compression_db",
    [
        [0.0, 0.01, 0.05, 0.2, 0.4, 0.6, 0.9, 1.25],
        [0.0, 0.15, 0.3, 0.4, 0.5, 0.7, 1.1, 1.6],
        [0.0, -0.25, -0.3, 0.0, 0.3, 0.7, 1.1, 1.6],
    ],
)
def test_sweep_limits_pass(compression_db):
    figures = sweep_figures(compressed_sweep(compression_db)).figures
    assert figures["gain_ss_db"] == pytest.approx(14.0)
    assert figures["level7_gain_db"] == pytest.approx(14.0 - compression_db[-1])


def test_p1db_past_top_level_fails():
    with pytest.raises(MeasureError, match="top level is compressed"):
        sweep(RappPA(), estimate_offset_db=-3.0)


def test_lowest_level_not_linear_fails():
    with pytest.raises(MeasureError, match="not in the linear region"):
        sweep(RappPA(smoothness=2.0), estimate_offset_db=10.0)


def test_levels_are_sorted_by_input_power():
    pa = RappPA()
    levels = [pa.level(pavail) for pavail in sweep_grid(pa.pavail_p1db_dbm)]
    forward = sweep_figures(levels).figures
    assert sweep_figures(levels[::-1]).figures == forward
    assert forward["level0_pin_dbm"] == pytest.approx(pa.pavail_p1db_dbm - 15.0 + TWO_INPUTS_DB)


def test_prescan():
    pa = RappPA(smoothness=2.0)
    pavail = np.arange(-30.0, 9.0, 3.0)
    gains = [pa.level(level).gain_db for level in pavail]
    assert p1db_prescan(pavail, gains) == pytest.approx(pa.pavail_p1db_dbm, abs=0.1)
    assert p1db_prescan(pavail[::-1], gains[::-1]) == pytest.approx(pa.pavail_p1db_dbm, abs=0.1)
    with pytest.raises(MeasureError, match="no pre-scan level is compressed 2 dB"):
        p1db_prescan(pavail[:6], gains[:6])


# Pre-scan stop at 2 dB of compression

PRESCAN_LEVELS = (-25.0, -9.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0)


def levels_run(pavail, gains):
    """How many levels a pre-scan runs, in the given order, before it may stop."""
    return next((count for count in range(1, len(gains) + 1) if prescan_complete(pavail, gains[:count])), None)


def test_prescan_stops_past_2db():
    # 1.6 dB at 0 dBm and 4.1 dB at 3 dBm, so the fit's three levels have all run at the stop
    pa = RappPA(smoothness=3.0)
    gains = [pa.level(level).gain_db for level in PRESCAN_LEVELS]
    count = levels_run(PRESCAN_LEVELS, gains)
    assert PRESCAN_LEVELS[count - 1] == 3.0
    stopped = p1db_prescan(PRESCAN_LEVELS[:count], gains[:count])
    assert stopped == pytest.approx(p1db_prescan(PRESCAN_LEVELS, gains), abs=1e-12)
    assert stopped == pytest.approx(pa.pavail_p1db_dbm, abs=0.1)


def test_prescan_stops_at_a_level_past_1db_and_2db():
    # 0.7 dB at -3 dBm and 2.1 dB at 0 dBm, so the fit takes the three levels up to 0 dBm
    pa = RappPA(smoothness=2.0)
    gains = [pa.level(level).gain_db for level in PRESCAN_LEVELS]
    count = levels_run(PRESCAN_LEVELS, gains)
    assert PRESCAN_LEVELS[count - 1] == 0.0
    assert p1db_prescan(PRESCAN_LEVELS[:count], gains[:count]) == pytest.approx(pa.pavail_p1db_dbm, abs=0.1)


def test_prescan_short_of_2db_fails():
    # 1.6 dB at the top level, enough for a 1 dB point and not for the stop
    pa = RappPA(smoothness=3.0)
    levels = PRESCAN_LEVELS[:5]
    gains = [pa.level(level).gain_db for level in levels]
    assert levels_run(levels, gains) is None
    with pytest.raises(MeasureError, match="compressed 2 dB against 14.0000 dB at -25 dBm; the most is 1.59"):
        p1db_prescan(levels, gains)


@pytest.mark.parametrize(
    "levels, stop_dbm",
    [
        (PRESCAN_LEVELS, 3.0),
        (PRESCAN_LEVELS[::-1], -25.0),
        ((-9.0, -25.0, -6.0, -3.0, 0.0, 3.0, 6.0, 9.0), 3.0),
    ],
)
def test_prescan_stop_judged_against_the_lowest_level(levels, stop_dbm):
    # Run from the top down, the reference comes last, so every level runs.
    pa = RappPA(smoothness=3.0)
    gains = [pa.level(level).gain_db for level in levels]
    count = levels_run(levels, gains)
    assert levels[count - 1] == stop_dbm
    full = p1db_prescan(PRESCAN_LEVELS, [pa.level(level).gain_db for level in PRESCAN_LEVELS])
    assert p1db_prescan(levels[:count], gains[:count]) == pytest.approx(full, abs=1e-12)


def test_prescan_needs_three_levels():
    assert not prescan_complete((-25.0, -9.0, -6.0), [14.0, 11.0])
    assert prescan_complete((-25.0, -9.0, -6.0), [14.0, 11.0, 10.0])


# AM-PM

@pytest.mark.parametrize("slope", [0.25, -0.4])
def test_ampm_linear_in_output_power(slope):
    figures = sweep(RappPA(ampm_deg_per_db=slope)).figures
    assert figures["ampm_deg"] == pytest.approx(10.0 * abs(slope), abs=1e-6)


def test_ampm_across_the_phase_wrap():
    pa = RappPA(ampm_deg_per_db=0.5)
    levels = [pa.level(pavail) for pavail in sweep_grid(pa.pavail_p1db_dbm)]
    phases = [(level.phase_deg + 175.0 + 180.0) % 360.0 - 180.0 for level in levels]
    figures = sweep(pa, phases=phases).figures
    assert figures["ampm_deg"] == pytest.approx(5.0, abs=1e-6)
    steps = np.diff([figures[f"level{k}_phase_deg"] for k in range(8)])
    assert (steps > 0).all() and (steps < 5.0).all()


@pytest.mark.parametrize("bump", [3.0, -3.0])
def test_ampm_counts_levels_inside_range(bump):
    phases = [0.0, 0.0, 0.0, bump, 0.0, 0.0, 0.0, 0.0]
    assert sweep(RappPA(), phases=phases).figures["ampm_deg"] == pytest.approx(3.0, abs=1e-9)


def test_ampm_level_below_range_counts_through_interpolation():
    # The range starts about four fifths of the way from the lowest level to the next.
    phases = [5.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    figures = sweep(RappPA(), phases=phases).figures
    pout_low = figures["level0_pout_dbm"]
    pout_next = figures["level1_pout_dbm"]
    fraction = (figures["op1db_dbm"] - 10.0 - pout_low) / (pout_next - pout_low)
    assert figures["ampm_deg"] == pytest.approx(5.0 * (1.0 - fraction), abs=1e-9)


# PAE and device stress at P1dB

def test_pae_and_vcb_interpolated_at_p1db():
    # PAE and vcb linear in input power, so the interpolation at P1dB is exact
    pa = RappPA()
    levels = []
    for pavail in sweep_grid(pa.pavail_p1db_dbm):
        level = pa.level(pavail)
        pae = 2.0 * level.pin_dbm + 40.0
        levels.append(
            dataclasses.replace(
                level,
                pdc_w=(level.pout_w - level.pin_w) / (pae / 100.0),
                vcb_peak_v={"q_main": 0.1 * level.pin_dbm + 3.0, "q_aux": 0.05 * level.pin_dbm + 2.0},
            )
        )
    sweep_result = sweep_figures(levels)
    pin_p1db = sweep_result.figures["ip1db_dbm"] + TWO_INPUTS_DB
    assert sweep_result.figures["pae_pct"] == pytest.approx(2.0 * pin_p1db + 40.0, abs=1e-9)
    assert sweep_result.figures["vcb_peak_v"] == pytest.approx(0.1 * pin_p1db + 3.0, abs=1e-9)
    assert sweep_result.worst_device == "q_main"


@pytest.mark.parametrize(
    "vcb, worst",
    [
        ({"q_main": 1.5, "q_aux": 1.1}, "q_main"),
        ({"q_aux": 1.1, "q_main": 1.5}, "q_main"),
        ({"q_main": 1.1, "q_aux": 1.5}, "q_aux"),
        ({"q_aux": 1.5, "q_main": 1.1}, "q_aux"),
    ],
)
def test_worst_vcb_device_in_either_column_order(vcb, worst):
    pa = RappPA(vcb_peak_v=vcb)
    grid = sweep_grid(pa.pavail_p1db_dbm)
    levels = [measure_level(pavail, *pa.waveforms(pavail), FREQ) for pavail in grid]
    for level, pavail in zip(levels, grid):
        assert level.vcb_peak_v == pytest.approx(pa.level(pavail).vcb_peak_v, abs=5e-3)
    result = sweep_figures(levels)
    assert result.worst_device == worst
    assert result.figures["vcb_peak_v"] == pytest.approx(2.0 * 1.5, abs=0.02)


@pytest.mark.parametrize(
    "vce", [{"q_main": 0.6, "q_aux": 0.9}, {"q_aux": 0.9, "q_main": 0.6}, {"q_aux": 0.6, "q_main": 0.9}]
)
def test_vce_min_stays_with_its_device(vce):
    pa = RappPA(vce_min_v=vce)
    pavail = pa.pavail_p1db_dbm - 15.0
    time, signals = pa.waveforms(pavail)
    level = measure_level(pavail, time, signals, FREQ)
    assert level.vce_min_v == pytest.approx(pa.level(pavail).vce_min_v, abs=1e-3)
    figures = sweep_figures([pa.level(p) for p in sweep_grid(pa.pavail_p1db_dbm)]).figures
    for device, value in pa.level(pavail).vce_min_v.items():
        assert figures[f"level0_vce_min_{device}_v"] == pytest.approx(value)


def test_devices_must_match_across_levels():
    pa = RappPA()
    levels = [pa.level(pavail) for pavail in sweep_grid(pa.pavail_p1db_dbm)]
    levels[4] = dataclasses.replace(levels[4], vcb_peak_v={"q_main": 2.0})
    with pytest.raises(MeasureError, match="other devices"):
        sweep_figures(levels)


# Device stress table

def with_vbe(time, signals, reverse_peak_v, base_current_a=None):
    """vbe_ columns swinging 1.2 V about 0.8 V, clipped on the reverse side at the given peak, and
    ib_ columns with a 1 mA swing about the given DC base current (50 uA unless given)."""
    wt = 2.0 * math.pi * FREQ * time
    for device, peak in reverse_peak_v.items():
        signals[f"vbe_{device}"] = np.maximum(0.8 - 1.2 * np.cos(wt), -peak)
        dc = 50e-6 if base_current_a is None else base_current_a[device]
        signals[f"ib_{device}"] = dc + 1e-3 * np.cos(wt + 0.3)
    return signals


@pytest.mark.parametrize(
    "reverse", [{"q_main": 0.3, "q_aux": 0.15}, {"q_aux": 0.15, "q_main": 0.3}, {"q_aux": 0.3, "q_main": 0.15}]
)
def test_reverse_vbe_peak_per_device(reverse):
    # The forward peak is 2 V, so the wrong side or the magnitude would show
    pa = RappPA()
    time, signals = pa.waveforms(pa.pavail_p1db_dbm)
    level = measure_level(pa.pavail_p1db_dbm, time, with_vbe(time, signals, reverse), FREQ, devices=("q_main", "q_aux"))
    assert level.vbe_reverse_peak_v == pytest.approx(reverse, abs=1e-12)


@pytest.mark.parametrize(
    "base_current_a", [{"q_main": 40e-6, "q_aux": -15e-6}, {"q_aux": 40e-6, "q_main": -15e-6}]
)
def test_dc_base_current_per_device(base_current_a):
    # The RF swing is 20 times the DC value, so a peak or a wrong column would show
    pa = RappPA()
    time, signals = pa.waveforms(pa.pavail_p1db_dbm)
    signals = with_vbe(time, signals, {"q_main": 0.3, "q_aux": 0.2}, base_current_a)
    level = measure_level(pa.pavail_p1db_dbm, time, signals, FREQ, devices=("q_main", "q_aux"))
    assert level.ib_dc_a == pytest.approx(base_current_a, abs=1e-7)


def test_missing_base_current_column_fails():
    pa = RappPA()
    time, signals = pa.waveforms(pa.pavail_p1db_dbm)
    signals = with_vbe(time, signals, {"q_main": 0.3, "q_aux": 0.2})
    del signals["ib_q_aux"]
    with pytest.raises(MeasureError, match="missing column.*ib_q_aux"):
        measure_level(pa.pavail_p1db_dbm, time, signals, FREQ)
    with pytest.raises(MeasureError, match="missing column.*ib_q_aux"):
        measure_level(pa.pavail_p1db_dbm, time, signals, FREQ, devices=("q_main", "q_aux"))


@pytest.mark.parametrize("devices", [("main_cb", "aux_ce"), ("aux_ce", "main_cb")])
def test_stress_at_p1db_and_top_level(devices):
    # Each peak and base current linear in input power, so the value at P1dB is exact
    lines = {
        "main_cb": {"vcb": (0.10, 3.0), "vce": (0.03, 1.6), "vbe": (0.01, 0.2), "ib": (-2e-6, 30e-6), "over": (1e-13, 3e-12)},
        "aux_ce": {"vcb": (0.05, 2.0), "vce": (0.04, 1.9), "vbe": (0.02, 0.4), "ib": (5e-6, 80e-6), "over": (3e-13, 1e-12)},
    }

    def peaks(kind, pin_dbm):
        return {device: lines[device][kind][0] * pin_dbm + lines[device][kind][1] for device in devices}

    pa = RappPA(vcb_peak_v=dict.fromkeys(devices, 1.0), vce_min_v=dict.fromkeys(devices, 0.5))
    levels = []
    for pavail in sweep_grid(pa.pavail_p1db_dbm):
        level = pa.level(pavail)
        levels.append(
            dataclasses.replace(
                level,
                vcb_peak_v=peaks("vcb", level.pin_dbm),
                vce_peak_v=peaks("vce", level.pin_dbm),
                vbe_reverse_peak_v=peaks("vbe", level.pin_dbm),
                ib_dc_a=peaks("ib", level.pin_dbm),
                vce_over_flag_s=peaks("over", level.pin_dbm),
            )
        )
    result = sweep_figures(levels)
    figures = result.figures
    pin_p1db = figures["ip1db_dbm"] + TWO_INPUTS_DB
    pin_top = levels[-1].pin_dbm

    assert result.worst_device == "main_cb"
    assert figures["vcb_peak_v"] == pytest.approx(peaks("vcb", pin_p1db)["main_cb"], abs=1e-9)
    for kind, name in [("vcb", "vcb_peak"), ("vce", "vce_peak"), ("vbe", "vbe_reverse_peak")]:
        for device in devices:
            assert figures[f"{name}_{device}_v"] == pytest.approx(peaks(kind, pin_p1db)[device], abs=1e-9)
            assert figures[f"top_{name}_{device}_v"] == pytest.approx(peaks(kind, pin_top)[device], abs=1e-9)
    for device in devices:
        assert figures[f"ib_{device}_ua"] == pytest.approx(1e6 * peaks("ib", pin_p1db)[device], abs=1e-6)
        assert figures[f"top_ib_{device}_ua"] == pytest.approx(1e6 * peaks("ib", pin_top)[device], abs=1e-6)
        assert figures[f"vce_over_flag_{device}_ps"] == pytest.approx(1e12 * peaks("over", pin_p1db)[device], abs=1e-9)
        assert figures[f"top_vce_over_flag_{device}_ps"] == pytest.approx(1e12 * peaks("over", pin_top)[device], abs=1e-9)


@pytest.mark.parametrize(
    "reverse, devices",
    [({"q_main": 0.3}, None), ({"q_main": 0.3}, ("q_main", "q_aux")), ({}, ("q_main", "q_aux"))],
)
def test_missing_vbe_column_fails(reverse, devices):
    pa = RappPA()
    time, signals = pa.waveforms(pa.pavail_p1db_dbm)
    with pytest.raises(MeasureError, match="missing column.*vbe_q_aux"):
        measure_level(pa.pavail_p1db_dbm, time, with_vbe(time, signals, reverse), FREQ, devices=devices)


def test_bench_record_without_vbe_column_fails(tmp_path):
    pa = RappPA()
    write_wrdata(tmp_path / "tone.txt", *pa.waveforms(pa.pavail_p1db_dbm))
    with pytest.raises(MeasureError, match="tone.txt: missing column.*vbe_q_main"):
        read_level(pa.pavail_p1db_dbm, tmp_path / "tone.txt", FREQ, devices=("q_main", "q_aux"))


# One level from its waveforms

@pytest.mark.parametrize("source_phase_deg", [50.0, -170.0])
@pytest.mark.parametrize("lag_deg", [30.0, -30.0])
def test_phase_is_output_against_source(source_phase_deg, lag_deg):
    pa = RappPA()
    pavail = pa.pavail_p1db_dbm - 10.0
    time, signals = pa.waveforms(pavail, source_phase_deg=source_phase_deg)
    wt = 2.0 * math.pi * FREQ * time
    amplitude = math.sqrt(2.0 * 50.0 * pa.level(pavail).pout_w)
    signals["v_out"] = amplitude * np.cos(wt + math.radians(source_phase_deg - lag_deg))
    assert measure_level(pavail, time, signals, FREQ).phase_deg == pytest.approx(-lag_deg, abs=0.05)


def test_level_from_waveforms():
    pa = RappPA(ampm_deg_per_db=0.3)
    pavail = pa.pavail_p1db_dbm - 0.5
    time, signals = pa.waveforms(pavail)
    expected = pa.level(pavail)
    level = measure_level(pavail, time, signals, FREQ)

    assert level.pout_w == pytest.approx(expected.pout_w, rel=1e-3)
    assert level.phase_deg == pytest.approx(expected.phase_deg, abs=0.05)
    assert level.idc_main_a == pytest.approx(expected.idc_main_a, rel=1e-4)
    assert level.idc_aux_a == pytest.approx(expected.idc_aux_a, rel=1e-4)
    assert level.vcoll_dc_v == pytest.approx(expected.vcoll_dc_v, rel=1e-4)
    assert level.vcoll_min_v == pytest.approx(expected.vcoll_min_v, abs=2e-3)


def test_dc_power_counts_supply_ripple_and_reference_currents():
    pa = RappPA()
    pavail = pa.pavail_p1db_dbm - 3.0
    time, signals = pa.waveforms(pavail)
    level = measure_level(pavail, time, signals, FREQ)
    pout = pa.level(pavail).pout_w
    supply = pa.vcc_v * pa.icc_a(pout) + 0.5 * pa.ripple_v * pa.ripple_a
    references = pa.vcc_v * 2.0 * pa.iref_a
    assert level.pdc_w == pytest.approx(supply + references, rel=1e-4)


def test_load_resistance_scales_output_power():
    pa = RappPA()
    time, signals = pa.waveforms(pa.pavail_p1db_dbm)
    at_50 = measure_level(pa.pavail_p1db_dbm, time, signals, FREQ).pout_w
    at_100 = measure_level(pa.pavail_p1db_dbm, time, signals, FREQ, rload=100.0).pout_w
    assert at_100 == pytest.approx(at_50 / 2.0)


def test_level_needs_device_columns():
    pa = RappPA()
    time, signals = pa.waveforms(pa.pavail_p1db_dbm)
    without = {name: values for name, values in signals.items() if not name.startswith("vcb_")}
    with pytest.raises(MeasureError, match="no vcb_<device> columns"):
        measure_level(pa.pavail_p1db_dbm, time, without, FREQ)


def test_level_figure_names():
    pa = RappPA()
    figures = sweep(pa).figures
    names = ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "idc_main_ma", "idc_aux_ma", "vcoll_dc_v", "vcoll_min_v"]
    names += [f"vce_min_{device}_v" for device in pa.vce_min_v]
    for k, offset in enumerate(SWEEP_OFFSETS_DB):
        for name in names:
            assert f"level{k}_{name}" in figures
        assert figures[f"level{k}_pin_dbm"] == pytest.approx(pa.pavail_p1db_dbm + offset + TWO_INPUTS_DB)
        gain = figures[f"level{k}_pout_dbm"] - figures[f"level{k}_pin_dbm"]
        assert figures[f"level{k}_gain_db"] == pytest.approx(gain)
    assert figures["level0_idc_main_ma"] == pytest.approx(1e3 * pa.level(pa.pavail_p1db_dbm - 15.0).idc_main_a)
    assert "level8_pin_dbm" not in figures


def test_prescan_runs():
    runs = prescan_runs()
    assert runs[0] == PRESCAN_LEVELS_DBM[:5]
    assert runs[1:] == [(0.0, 3.0), (3.0, 6.0), (6.0, 9.0), (9.0, 12.0)]
