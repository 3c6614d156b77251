"""DC and AC of a device under test with and without a model charge, point by point."""

import re

import numpy as np

from measure import MeasureError
from measure.waveform import read_table

DC_COLUMNS = ("ic", "ib", "vce_ce", "vce_cb")
AC_COLUMNS = ("forward_db", "forward_deg", "input_db", "input_deg")
MODEL_TABLE = re.compile(r"^\s*(\S+) models \(")


def read_point(folder, point):
    """DC values and AC columns of one bias point that the epi_charge deck wrote."""
    _, dc = read_table(folder / f"dc_{point}", "v-sweep", "DC point", DC_COLUMNS, min_rows=1)
    frequency, ac = read_table(folder / f"ac_{point}", "frequency", "AC sweep", AC_COLUMNS)
    return {name: float(values[0]) for name, values in dc.items()}, frequency, ac


def _phase_change_deg(first, second):
    return np.abs((np.asarray(first) - np.asarray(second) + 180.0) % 360.0 - 180.0)


def differences(kit_folder, zero_folder, points):
    """Largest changes from the kit's model to the one without the charge, over every point."""
    if points < 1:
        raise MeasureError("no bias point to compare")
    gain, phase, current, collector, vce_ce, vce_cb = [], [], [], [], [], []
    for point in range(1, points + 1):
        kit_dc, kit_frequency, kit_ac = read_point(kit_folder, point)
        zero_dc, zero_frequency, zero_ac = read_point(zero_folder, point)
        if kit_frequency.shape != zero_frequency.shape or not np.allclose(kit_frequency, zero_frequency):
            raise MeasureError(f"point {point}: the two AC sweeps have other frequencies")
        if not kit_dc["ic"] > 0:
            raise MeasureError(f"point {point}: collector current {kit_dc['ic']:.4g} A is not positive")
        for name in ("forward_db", "input_db"):
            gain.append(np.max(np.abs(kit_ac[name] - zero_ac[name])))
        for name in ("forward_deg", "input_deg"):
            phase.append(np.max(_phase_change_deg(kit_ac[name], zero_ac[name])))
        current.append(100.0 * abs(kit_dc["ic"] - zero_dc["ic"]) / kit_dc["ic"])
        collector.append(kit_dc["ic"])
        vce_ce.append(kit_dc["vce_ce"])
        vce_cb.append(kit_dc["vce_cb"])
    return {
        "gain_change_db": max(gain),
        "phase_change_deg": max(phase),
        "current_change_pct": max(current),
        "ic_least_ma": 1e3 * min(collector),
        "ic_most_ma": 1e3 * max(collector),
        "vce_ce_least_v": min(vce_ce),
        "vce_ce_most_v": max(vce_ce),
        "vce_cb_least_v": min(vce_cb),
        "vce_cb_most_v": max(vce_cb),
    }


def vbic_qco(log_text):
    """qco of every VBIC model in the 'showmod all : qco' tables of an ngspice log, in order."""
    values, vbic = [], False
    for line in log_text.splitlines():
        words = line.split()
        header = MODEL_TABLE.match(line)
        if header:
            vbic = header.group(1) == "VBIC"
        elif vbic and words[:1] == ["qco"]:
            try:
                values += [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"qco line '{line.strip()}' holds a value that is not a number") from None
    return values


def check_qco(kit_log, zero_log, models):
    """The kit's run holds a non-zero qco on every npn13G2 model, and the other run zero."""
    kit, zero = vbic_qco(kit_log), vbic_qco(zero_log)
    if len(kit) != models or len(zero) != models:
        raise MeasureError(f"{len(kit)} and {len(zero)} VBIC models listed with their qco, {models} npn13G2 models expected")
    if not all(value > 0.0 for value in kit):
        raise MeasureError("the kit's run holds a VBIC model whose qco is not positive")
    if any(value != 0.0 for value in zero):
        raise MeasureError(f"{sum(value != 0.0 for value in zero)} VBIC model(s) kept a non-zero qco")
