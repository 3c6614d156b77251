"""Gain, P1dB, AM-PM, PAE and device stress from one power sweep of the PA."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasureError, print_figures
from measure.tone import MIN_POINTS_PER_PERIOD, Window, wrap_phase_deg
from measure.waveform import read_waveform

LOAD_OHM = 50.0
SWEEP_OFFSETS_DB = (-15.0, -10.0, -6.0, -3.0, -1.5, -0.5, 0.5, 1.5)
LINEAR_LIMIT_DB = 0.2
TOP_COMPRESSION_MIN_DB = 1.2
AMPM_SPAN_DB = 10.0
PRESCAN_STOP_DB = 2.0
TWO_INPUTS_DB = 10.0 * math.log10(2.0)

SIGNAL_COLUMNS = (
    "v_out",
    "v_src",
    "i_vcc",
    "v_vcc",
    "i_iref_main",
    "i_iref_aux",
    "i_main",
    "i_aux",
    "v_coll_main",
)
STRESS_PREFIXES = ("vcb_", "vce_", "vbe_", "ib_")

# Collector-emitter voltage that the kit's model card flags for npn13G2 (vce_max)
VCE_FLAG_V = 1.6


def dbm(power_w):
    if not power_w > 0:
        raise MeasureError(f"power {power_w:.6g} W has no level in dBm")
    return 10.0 * math.log10(power_w / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10.0 ** (power_dbm / 10.0)


def pae_pct(pout_w, pin_w, pdc_w):
    if not pdc_w > 0:
        raise MeasureError(f"DC power {pdc_w:.6g} W is not positive, so PAE has no value")
    return 100.0 * (pout_w - pin_w) / pdc_w


@dataclass(frozen=True)
class LevelFigures:
    """One input level. Input power is the sum over both sources, each giving pavail."""

    pavail_dbm: float
    pout_w: float
    phase_deg: float
    pdc_w: float
    idc_main_a: float
    idc_aux_a: float
    vcoll_dc_v: float
    vcoll_min_v: float
    vce_min_v: dict
    vcb_peak_v: dict
    vce_peak_v: dict = field(default_factory=dict)
    vbe_reverse_peak_v: dict = field(default_factory=dict)
    ib_dc_a: dict = field(default_factory=dict)
    vce_over_flag_s: dict = field(default_factory=dict)

    @property
    def pin_w(self):
        return 2.0 * watts(self.pavail_dbm)

    @property
    def pin_dbm(self):
        return self.pavail_dbm + TWO_INPUTS_DB

    @property
    def pout_dbm(self):
        return dbm(self.pout_w)

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm

    @property
    def pae_pct(self):
        return pae_pct(self.pout_w, self.pin_w, self.pdc_w)


@dataclass(frozen=True)
class SweepFigures:
    figures: dict
    worst_device: str


def measure_level(
    pavail_dbm,
    time,
    signals,
    freq,
    periods=10,
    rload=LOAD_OHM,
    points_per_period=MIN_POINTS_PER_PERIOD,
    devices=None,
    end=None,
):
    """Figures of one level from its waveforms, a dict of column name to samples on time.

    The level's window is the last whole periods before end, or before the record's end.

    With devices, each of them needs its vcb_, vce_, vbe_ and ib_ (base current) column. Without,
    the devices are those of the vcb_ and vce_ columns, and vbe_ and ib_ columns, where there are
    any, must cover them.
    """
    missing = [name for name in SIGNAL_COLUMNS + required_columns(devices) if name not in signals]
    if missing:
        raise MeasureError(f"missing column(s) {', '.join(missing)}")
    if not rload > 0:
        raise MeasureError(f"load resistance {rload} ohm is not positive")
    vcb, vce, vbe, base = _stress_columns(signals, devices)
    window = Window(time, freq, periods, points_per_period, end)

    # Output and phase
    out = window.phasor(signals["v_out"])
    source = window.phasor(signals["v_src"])
    if source == 0:
        raise MeasureError("v_src carries no tone, so the output phase has no reference")

    # DC power
    v_vcc = np.asarray(signals["v_vcc"], dtype=float)
    i_vcc = np.asarray(signals["i_vcc"], dtype=float)
    i_iref = window.mean(signals["i_iref_main"]) + window.mean(signals["i_iref_aux"])
    pdc = window.mean(v_vcc * i_vcc) + window.mean(v_vcc) * i_iref

    return LevelFigures(
        pavail_dbm=float(pavail_dbm),
        pout_w=abs(out) ** 2 / (2.0 * rload),
        phase_deg=wrap_phase_deg(np.degrees(np.angle(out / source))),
        pdc_w=pdc,
        idc_main_a=window.mean(signals["i_main"]),
        idc_aux_a=window.mean(signals["i_aux"]),
        vcoll_dc_v=window.mean(signals["v_coll_main"]),
        vcoll_min_v=window.minimum(signals["v_coll_main"]),
        vce_min_v={device: window.minimum(values) for device, values in vce.items()},
        vcb_peak_v={device: window.maximum(values) for device, values in vcb.items()},
        vce_peak_v={device: window.maximum(values) for device, values in vce.items()},
        vbe_reverse_peak_v={device: -window.minimum(values) for device, values in vbe.items()},
        ib_dc_a={device: window.mean(values) for device, values in base.items()},
        vce_over_flag_s={device: window.time_above(values, VCE_FLAG_V) for device, values in vce.items()},
    )


def read_level(
    pavail_dbm, path, freq, periods=10, rload=LOAD_OHM, points_per_period=MIN_POINTS_PER_PERIOD, devices=None
):
    time, signals = read_waveform(path, SIGNAL_COLUMNS + required_columns(devices))
    try:
        return measure_level(pavail_dbm, time, signals, freq, periods, rload, points_per_period, devices)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_levels(
    path, levels, freq, periods=10, rload=LOAD_OHM, points_per_period=MIN_POINTS_PER_PERIOD, devices=None
):
    """Figures of each (available power per input, window end) level of one stepped record."""
    time, signals = read_waveform(path, SIGNAL_COLUMNS + required_columns(devices))
    figures = []
    for pavail_dbm, end in levels:
        try:
            figures.append(
                measure_level(pavail_dbm, time, signals, freq, periods, rload, points_per_period, devices, end)
            )
        except MeasureError as error:
            raise MeasureError(f"{path}, level at {pavail_dbm:g} dBm: {error}") from None
    return figures


def required_columns(devices):
    return tuple(prefix + device for device in devices or () for prefix in STRESS_PREFIXES)


def _device_columns(signals, prefix, devices=None, required=True):
    if devices is not None:
        return {device: signals[prefix + device] for device in devices}
    columns = {name[len(prefix):]: values for name, values in signals.items() if name.startswith(prefix)}
    if "" in columns:
        raise MeasureError(f"column {prefix} names no device")
    if required and not columns:
        raise MeasureError(f"no {prefix}<device> columns")
    return columns


def _stress_columns(signals, devices):
    if devices is not None and not devices:
        raise MeasureError("the device list is empty")
    vcb = _device_columns(signals, "vcb_", devices)
    vce = _device_columns(signals, "vce_", devices)
    vbe = _device_columns(signals, "vbe_", devices, required=False)
    base = _device_columns(signals, "ib_", devices, required=False)

    # A record with base-emitter or base-current columns gets the stress table, so every device
    # needs all of its columns.
    if vbe or base:
        every = sorted(set(vcb) | set(vce) | set(vbe) | set(base))
        columns = dict(zip(STRESS_PREFIXES, (vcb, vce, vbe, base)))
        missing = [prefix + device for device in every for prefix in STRESS_PREFIXES if device not in columns[prefix]]
        if missing:
            raise MeasureError(f"missing column(s) {', '.join(missing)}")
    return vcb, vce, vbe, base


def compression_crossing(pin_dbm, gains_db, reference_db):
    """First level compressed 1 dB or more, and the input power of exactly 1 dB compression."""
    compression = reference_db - gains_db
    compressed = np.flatnonzero(compression >= 1.0)
    if compressed.size == 0:
        raise MeasureError(
            f"gain never falls 1 dB below {reference_db:.4f} dB; the top level is compressed {compression[-1]:.3f} dB"
        )
    k = int(compressed[0])
    if k == 0:
        raise MeasureError("the lowest level is already compressed 1 dB")

    # Quadratic through levels k-1, k, k+1, or the top three
    first = min(k - 1, len(pin_dbm) - 3)
    origin = pin_dbm[k - 1]
    fit = slice(first, first + 3)
    coefficients = np.polyfit(pin_dbm[fit] - origin, gains_db[fit], 2)
    coefficients[-1] -= reference_db - 1.0

    # The fit is above the target at level k-1 and not above it at level k, so it
    # crosses once in between; bisection finds that root whatever the curvature.
    low, high = 0.0, pin_dbm[k] - origin
    for _ in range(64):
        middle = 0.5 * (low + high)
        if np.polyval(coefficients, middle) > 0.0:
            low = middle
        else:
            high = middle
    return k, origin + 0.5 * (low + high)


def _sorted_levels(pavail_dbm, values):
    pavail_dbm = np.asarray(pavail_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if pavail_dbm.ndim != 1 or pavail_dbm.shape != values.shape:
        raise MeasureError(f"{pavail_dbm.size} input levels against {values.size} values")
    if pavail_dbm.size < 3:
        raise MeasureError(f"{pavail_dbm.size} level(s), at least 3 needed")
    if not (np.isfinite(pavail_dbm).all() and np.isfinite(values).all()):
        raise MeasureError("input levels or values are not finite")
    order = np.argsort(pavail_dbm, kind="stable")
    pavail_dbm, values = pavail_dbm[order], values[order]
    if (np.diff(pavail_dbm) <= 0).any():
        raise MeasureError("two levels have the same input power")
    return pavail_dbm, values


def prescan_complete(pavail_dbm, gains_db):
    """Whether a pre-scan over the levels pavail_dbm can stop, given the gains of its first levels.

    It can once its lowest level has run, and a level is compressed PRESCAN_STOP_DB against it,
    and at least the three levels that the 1 dB fit needs have run.
    """
    pavail_dbm = np.asarray(pavail_dbm, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    lowest = int(np.argmin(pavail_dbm))
    if gains_db.size < 3 or lowest >= gains_db.size:
        return False
    return bool((gains_db[lowest] - gains_db >= PRESCAN_STOP_DB).any())


def p1db_prescan(pavail_dbm, gains_db):
    """Available power per input at 1 dB compression, against the gain of the lowest level.

    The first level past 1 dB usually has a level above it in the fit, because the pre-scan runs
    on to 2 dB. Where one level passes both, the fit takes the three levels up to it.
    """
    pavail_dbm, gains_db = _sorted_levels(pavail_dbm, gains_db)
    compression = gains_db[0] - gains_db
    if not (compression >= PRESCAN_STOP_DB).any():
        most = int(np.argmax(compression))
        raise MeasureError(
            f"no pre-scan level is compressed {PRESCAN_STOP_DB:g} dB against {gains_db[0]:.4f} dB at "
            f"{pavail_dbm[0]:g} dBm; the most is {compression[most]:.3f} dB, at {pavail_dbm[most]:g} dBm"
        )
    return float(compression_crossing(pavail_dbm, gains_db, gains_db[0])[1])


def reference_op1db_dbm(levels):
    """Output P1dB from a sweep's lowest level and a few of its levels around the 1 dB point.

    The quadratic must go through the same three levels as in the whole sweep, so the level
    below the first one compressed 1 dB must be one of the levels near P1dB.
    """
    levels = sorted(levels, key=lambda level: level.pavail_dbm)
    pin_dbm, gain_db = _sorted_levels([level.pavail_dbm for level in levels], [level.gain_db for level in levels])
    pin_dbm = pin_dbm + TWO_INPUTS_DB
    k, pin_p1db = compression_crossing(pin_dbm, gain_db, gain_db[0])
    if k < 2:
        raise MeasureError(f"the level at {levels[1].pavail_dbm:.2f} dBm is already compressed 1 dB, below the levels near P1dB")
    return float(pin_p1db + gain_db[0] - 1.0)


def sweep_grid(p1db_in_dbm):
    """Available power per input of each level of the sweep."""
    return [p1db_in_dbm + offset for offset in SWEEP_OFFSETS_DB]


def _between(lower, upper, fraction):
    return lower + fraction * (upper - lower)


def ampm_deg(pout_dbm, phase_deg, op1db_dbm):
    """Peak-to-peak phase from 10 dB below the output P1dB up to it, levels in ascending drive."""
    low, high = op1db_dbm - AMPM_SPAN_DB, op1db_dbm

    # Phase is interpolated in output power, so use only the levels where it still rises.
    falls = np.flatnonzero(np.diff(pout_dbm) <= 0)
    rising = falls[0] + 1 if falls.size else pout_dbm.size
    pout_dbm, phase_deg = pout_dbm[:rising], phase_deg[:rising]
    if low < pout_dbm[0]:
        raise MeasureError(
            f"the lowest level gives {pout_dbm[0]:.2f} dBm, above the AM-PM range start {low:.2f} dBm"
        )
    if high > pout_dbm[-1]:
        raise MeasureError(f"output power stops rising at {pout_dbm[-1]:.2f} dBm, below P1dB {high:.2f} dBm")

    ends = np.interp([low, high], pout_dbm, phase_deg)
    inside = phase_deg[(pout_dbm > low) & (pout_dbm < high)]
    phases = np.concatenate((ends, inside))
    return float(phases.max() - phases.min())


def sweep_figures(levels):
    """Figures of the sweep, by name, from the figures of its levels."""
    levels = sorted(levels, key=lambda level: level.pavail_dbm)
    _, pin_dbm = _sorted_levels([level.pavail_dbm for level in levels], [level.pin_dbm for level in levels])
    vcb_devices = list(levels[0].vcb_peak_v)
    vce_devices = list(levels[0].vce_min_v)
    stress_devices = list(levels[0].vbe_reverse_peak_v)
    base_devices = list(levels[0].ib_dc_a)
    for level in levels:
        if (
            set(level.vcb_peak_v) != set(vcb_devices)
            or set(level.vce_min_v) != set(vce_devices)
            or set(level.vbe_reverse_peak_v) != set(stress_devices)
            or set(level.ib_dc_a) != set(base_devices)
        ):
            raise MeasureError(f"the level at {level.pavail_dbm:g} dBm has other devices than the lowest level")
        if not set(stress_devices) <= set(level.vcb_peak_v) & set(level.vce_peak_v) & set(level.vce_over_flag_s):
            raise MeasureError(f"the level at {level.pavail_dbm:g} dBm lacks a collector peak of a stress device")
    if not vcb_devices:
        raise MeasureError("no device collector-base voltage to judge")

    gain_db = np.array([level.gain_db for level in levels])
    pout_dbm = np.array([level.pout_dbm for level in levels])
    phase_deg = np.unwrap([level.phase_deg for level in levels], period=360.0)

    # Sweep validity
    # A class AB branch expands before it compresses, so only a falling gain
    # between the two lowest levels marks a bottom level out of the linear region.
    gain_ss = gain_db[0]
    if gain_ss - gain_db[1] > LINEAR_LIMIT_DB:
        raise MeasureError(
            f"the lowest level is not in the linear region: gain {gain_ss:.3f} dB there, "
            f"{gain_db[1]:.3f} dB at the next level ({LINEAR_LIMIT_DB} dB of compression allowed)"
        )
    top_compression = gain_ss - gain_db[-1]
    if top_compression < TOP_COMPRESSION_MIN_DB:
        raise MeasureError(
            f"the top level is compressed {top_compression:.3f} dB, at least {TOP_COMPRESSION_MIN_DB} dB needed"
        )

    # P1dB
    k, pin_p1db = compression_crossing(pin_dbm, gain_db, gain_ss)
    op1db = pin_p1db + gain_ss - 1.0
    fraction = (pin_p1db - pin_dbm[k - 1]) / (pin_dbm[k] - pin_dbm[k - 1])

    # PAE and collector-base peak at P1dB
    below, above = levels[k - 1], levels[k]
    pae = _between(below.pae_pct, above.pae_pct, fraction)
    vcb_peak = {
        device: _between(below.vcb_peak_v[device], above.vcb_peak_v[device], fraction) for device in vcb_devices
    }
    worst_device = max(vcb_peak, key=vcb_peak.get)

    figures = {
        "gain_ss_db": gain_ss,
        "op1db_dbm": op1db,
        "ip1db_dbm": pin_p1db - TWO_INPUTS_DB,
        "ampm_deg": ampm_deg(pout_dbm, phase_deg, op1db),
        "pae_pct": pae,
        "vcb_peak_v": vcb_peak[worst_device],
        "idc_main_ma": 1e3 * _between(below.idc_main_a, above.idc_main_a, fraction),
        "idc_aux_ma": 1e3 * _between(below.idc_aux_a, above.idc_aux_a, fraction),
    }

    # Device stress at P1dB and at the top level
    top = levels[-1]
    for device in stress_devices:
        figures[f"vcb_peak_{device}_v"] = vcb_peak[device]
        figures[f"vce_peak_{device}_v"] = _between(below.vce_peak_v[device], above.vce_peak_v[device], fraction)
        figures[f"vce_over_flag_{device}_ps"] = 1e12 * _between(
            below.vce_over_flag_s[device], above.vce_over_flag_s[device], fraction
        )
        figures[f"vbe_reverse_peak_{device}_v"] = _between(
            below.vbe_reverse_peak_v[device], above.vbe_reverse_peak_v[device], fraction
        )
    for device in base_devices:
        figures[f"ib_{device}_ua"] = 1e6 * _between(below.ib_dc_a[device], above.ib_dc_a[device], fraction)
    for device in stress_devices:
        figures[f"top_vcb_peak_{device}_v"] = top.vcb_peak_v[device]
        figures[f"top_vce_peak_{device}_v"] = top.vce_peak_v[device]
        figures[f"top_vce_over_flag_{device}_ps"] = 1e12 * top.vce_over_flag_s[device]
        figures[f"top_vbe_reverse_peak_{device}_v"] = top.vbe_reverse_peak_v[device]
    for device in base_devices:
        figures[f"top_ib_{device}_ua"] = 1e6 * top.ib_dc_a[device]

    # Levels
    for index, level in enumerate(levels):
        prefix = f"level{index}_"
        figures[prefix + "pin_dbm"] = pin_dbm[index]
        figures[prefix + "pout_dbm"] = pout_dbm[index]
        figures[prefix + "gain_db"] = gain_db[index]
        figures[prefix + "phase_deg"] = phase_deg[index]
        figures[prefix + "pae_pct"] = level.pae_pct
        figures[prefix + "idc_main_ma"] = 1e3 * level.idc_main_a
        figures[prefix + "idc_aux_ma"] = 1e3 * level.idc_aux_a
        figures[prefix + "vcoll_dc_v"] = level.vcoll_dc_v
        figures[prefix + "vcoll_min_v"] = level.vcoll_min_v
        for device in vce_devices:
            figures[f"{prefix}vce_min_{device}_v"] = level.vce_min_v[device]

    figures = {name: float(value) for name, value in figures.items()}
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"figure(s) without a finite value: {', '.join(bad)}")
    return SweepFigures(figures, worst_device)


def measure_sweep(
    level_specs, freq, periods=10, rload=LOAD_OHM, points_per_period=MIN_POINTS_PER_PERIOD, devices=None
):
    """Sweep figures from (available power per input in dBm, waveform file) pairs."""
    levels = [
        read_level(pavail, path, freq, periods, rload, points_per_period, devices) for pavail, path in level_specs
    ]
    return sweep_figures(levels)


def parse_level_spec(text):
    pavail, separator, path = text.partition(":")
    try:
        pavail_dbm = float(pavail)
    except ValueError:
        pavail_dbm = math.nan
    if not separator or not path or not math.isfinite(pavail_dbm):
        raise MeasureError(f"level '{text}' is not PAVAIL_DBM:FILE")
    return pavail_dbm, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.compression", description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=10, help="whole periods at the end of each record")
    parser.add_argument("--rload", type=float, default=LOAD_OHM, help="load resistance in ohm")
    parser.add_argument(
        "levels", nargs="*", metavar="PAVAIL_DBM:FILE", help="available power per input and its waveform file"
    )

    # A level below 0 dBm starts with a minus sign, which argparse takes for an unknown option,
    # and then it leaves the levels after it unparsed too; collect them all from what is left.
    args, others = parser.parse_known_args(argv)
    unknown = [text for text in others if text.startswith("-") and not re.match(r"-[0-9.]", text)]
    if unknown:
        parser.error(f"unrecognized arguments: {' '.join(unknown)}")
    if not args.levels + others:
        parser.error("no PAVAIL_DBM:FILE level given")

    try:
        level_specs = [parse_level_spec(text) for text in args.levels + others]
        sweep = measure_sweep(level_specs, args.freq, args.periods, args.rload)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(sweep.figures)
    print(f"* vcb_peak_device: {sweep.worst_device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
