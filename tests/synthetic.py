"""Signals and PA levels with known answers, for the measurement tests."""

import math
from dataclasses import dataclass, field

import numpy as np

from measure.compression import LevelFigures, dbm, watts

FREQ = 28e9
LOAD_OHM = 50.0


def nonuniform_time(freq, periods, points_per_period=100, seed=1):
    """Time steps drawn between 0.4 and 1.6 times the mean step, like an adaptive transient."""
    rng = np.random.default_rng(seed)
    mean_step = 1.0 / (freq * points_per_period)
    count = int(periods * points_per_period * 1.2) + 10
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.4, 1.6, count) * mean_step)))
    return time[time <= periods / freq]


def write_wrdata(path, time, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    data = np.column_stack([time] + [np.asarray(values) for values in columns.values()])
    np.savetxt(path, data, fmt="% .15e", delimiter=" ", header=" ".join(names), comments="")


@dataclass(frozen=True)
class RappPA:
    """Rapp AM-AM on total input power, and AM-PM linear in output power in dBm."""

    gain_db: float = 14.0
    psat_dbm: float = 16.0
    smoothness: float = 3.0
    ampm_deg_per_db: float = 0.0
    vcc_v: float = 2.5
    icc_quiescent_a: float = 0.012
    icc_per_w: float = 2.0
    iref_a: float = 0.4e-3
    ripple_v: float = 0.05
    ripple_a: float = 0.01
    vcb_peak_v: dict = field(default_factory=lambda: {"q_main": 1.5, "q_aux": 1.1})
    vce_min_v: dict = field(default_factory=lambda: {"q_main": 0.6, "q_aux": 0.9})

    def pout_w(self, pin_w):
        linear = 10.0 ** (self.gain_db / 10.0) * pin_w
        ratio = linear / watts(self.psat_dbm)
        return linear / (1.0 + ratio**self.smoothness) ** (1.0 / self.smoothness)

    def phase_deg(self, pout_w):
        return self.ampm_deg_per_db * dbm(pout_w)

    def icc_a(self, pout_w):
        return self.icc_quiescent_a + self.icc_per_w * pout_w

    @property
    def pin_p1db_dbm(self):
        """Total input power of 1 dB compression, from the Rapp formula."""
        ratio = (10.0 ** (self.smoothness / 10.0) - 1.0) ** (1.0 / self.smoothness)
        return self.psat_dbm + 10.0 * math.log10(ratio) - self.gain_db

    @property
    def op1db_dbm(self):
        return self.pin_p1db_dbm + self.gain_db - 1.0

    @property
    def pavail_p1db_dbm(self):
        return self.pin_p1db_dbm - 10.0 * math.log10(2.0)

    def stress_scale(self, pout_w):
        """Device swing grows with the output voltage amplitude."""
        return math.sqrt(pout_w / watts(self.op1db_dbm))

    def level(self, pavail_dbm):
        """Level figures straight from the model, without waveforms."""
        pout = self.pout_w(2.0 * watts(pavail_dbm))
        scale = self.stress_scale(pout)
        pdc = self.vcc_v * (self.icc_a(pout) + 2.0 * self.iref_a) + 0.5 * self.ripple_v * self.ripple_a
        return LevelFigures(
            pavail_dbm=pavail_dbm,
            pout_w=pout,
            phase_deg=self.phase_deg(pout),
            pdc_w=pdc,
            idc_main_a=0.7 * self.icc_a(pout),
            idc_aux_a=0.3 * self.icc_a(pout),
            vcoll_dc_v=self.vcc_v,
            vcoll_min_v=self.vcc_v - scale,
            vce_min_v={device: value / (1.0 + scale) for device, value in self.vce_min_v.items()},
            vcb_peak_v={device: value * (1.0 + scale) for device, value in self.vcb_peak_v.items()},
        )

    def waveforms(self, pavail_dbm, freq=FREQ, periods=13.37, source_phase_deg=25.0, seed=1):
        """Time and columns of one level as a bench would write them."""
        time = nonuniform_time(freq, periods, seed=seed)
        wt = 2.0 * math.pi * freq * time
        source_phase = math.radians(source_phase_deg)
        pavail = watts(pavail_dbm)
        pout = self.pout_w(2.0 * pavail)
        out_phase = source_phase + math.radians(self.phase_deg(pout))
        scale = self.stress_scale(pout)
        icc = self.icc_a(pout)

        # Supply ripple at the second harmonic, in phase on voltage and current
        ripple = np.cos(2.0 * wt)
        v_vcc = self.vcc_v + self.ripple_v * ripple
        i_vcc = icc + self.ripple_a * ripple

        columns = {
            "v_out": math.sqrt(2.0 * LOAD_OHM * pout) * np.cos(wt + out_phase)
            + 0.03 * np.cos(2.0 * wt)
            + 0.02,
            "v_src": math.sqrt(8.0 * LOAD_OHM * pavail) * np.cos(wt + source_phase),
            "i_vcc": i_vcc,
            "v_vcc": v_vcc,
            "i_iref_main": np.full_like(time, self.iref_a),
            "i_iref_aux": self.iref_a + 1e-5 * np.sin(wt),
            "i_main": 0.7 * icc + 0.02 * np.cos(wt),
            "i_aux": 0.3 * icc + 0.01 * np.cos(wt),
            "v_coll_main": self.vcc_v - scale * np.cos(wt + out_phase),
        }
        for device, value in self.vcb_peak_v.items():
            columns[f"vcb_{device}"] = value + value * scale * np.cos(wt + out_phase)
        for device, value in self.vce_min_v.items():
            columns[f"vce_{device}"] = value + value * scale / (1.0 + scale) * np.cos(wt)
        return time, columns
