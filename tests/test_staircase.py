import re
import shutil

import pytest

from benches.staircase import (
    EPI_CHARGE,
    NPN_MODEL,
    RAMP,
    Schedule,
    Step,
    drive,
    listing_deck,
    npn_models,
    peak_volts,
    write_epi_charge,
)
from measure import MeasureError

FREQ = 26.5e9


def schedule():
    return Schedule([Step(-12.0, 10e-9), Step(-6.0, 3e-9, -80.0), Step(1.5, 3e-9, -90.0, 0.1)], FREQ)


def test_steps_end_to_end():
    timing = schedule()
    window = 10 / FREQ
    assert timing.starts == pytest.approx([0.0, 10e-9 + window, 13e-9 + 2 * window])
    assert timing.ends == pytest.approx([10e-9 + window, 13e-9 + 2 * window, 16e-9 + 3 * window])
    assert timing.record_start == pytest.approx(10e-9 - 0.1 / FREQ)


def test_last_breakpoint_is_the_stop_time(tmp_path):
    # A breakpoint a few fs before the stop time leaves ngspice a step it cannot take.
    path = tmp_path / "schedule.sp"
    schedule().write(path, [("vdrive", "drive", drive), ("vphase", "phase", lambda step: step.phase_deg)])
    text = path.read_text()
    stop = re.search(r"stop=(\S+)", text).group(1)
    for points in re.findall(r"pwl\(([^)]*)\)", text):
        assert points.split()[-2] == stop


def test_values_and_ramps():
    timing = schedule()
    points = [float(field) for field in timing.pwl(lambda step: step.phase_deg).split()]
    times, values = points[::2], points[1::2]
    assert values == [-90.0, -90.0, -80.0, -80.0, -90.0, -90.0]
    assert times[2] == pytest.approx(timing.starts[1] + RAMP)
    assert float(timing.pwl(drive).split()[1]) == pytest.approx(peak_volts(-12.0))


def test_peak_volts_of_available_power():
    # 0 dBm available from 50 ohm is 0.632 V peak of EMF
    assert peak_volts(0.0) == pytest.approx(0.6325, abs=1e-4)


def test_settling_shorter_than_ramp_fails():
    with pytest.raises(MeasureError, match="shorter than the source ramp"):
        Schedule([Step(0.0, RAMP / 2)], FREQ)


# qco = 0 on every npn13G2 model

LISTING = """
  1378 : q.xpa.xcore.xmain.x8.qnpn13g2 mid base 0 xpa.xcore.xmain.x8.s1 xpa.xcore.xmain.x8.t xpa.xcore.xmain.x8:npn13g2_nx_vbic
  1379 : .model xpa.xcore.xmain.x8:npn13g2_nx_vbic npn level=9 vbe_max=1.6 qco=1.00e-18
   348 : .model xharness.xgen_main.xmdiode:sg13g2_hv_pmos_psp psp103va type=-1
  1380 : .model xq:npn13g2_nx_vbic npn level=9
  1381 : * .model xcomment:npn13g2_nx_vbic in a comment line is not a model
"""


def test_npn_models_named_from_the_listing():
    assert NPN_MODEL.findall(LISTING) == ["xpa.xcore.xmain.x8:npn13g2_nx_vbic", "xq:npn13g2_nx_vbic"]


def test_listing_deck_leaves_out_control(tmp_path):
    (tmp_path / "record.sp").write_text(".control\nrun\n.endc\n")
    (tmp_path / "parts.sp").write_text("r1 a 0 1k\n")
    deck = "* title\n.include parts.sp\n.include record.sp\nv1 a 0 1\n.control\nrun\n.endc\n.tran 1p 1n\n.end\n"
    listing = listing_deck(deck, tmp_path).splitlines()
    assert listing[:3] == ["* title", ".include parts.sp", "v1 a 0 1"]
    assert ".include record.sp" not in listing
    assert listing.count(".control") == 1 and "run" not in listing
    assert listing[-4:] == ["listing expand", "quit", ".endc", ".end"]


def test_epi_charge_block(tmp_path):
    write_epi_charge(tmp_path, ["xa:npn13g2_nx_vbic", "xb.xc:npn13g2_nx_vbic"])
    assert (tmp_path / EPI_CHARGE).read_text().splitlines() == [
        ".control",
        "altermod xa:npn13g2_nx_vbic qco=0",
        "altermod xb.xc:npn13g2_nx_vbic qco=0",
        ".endc",
    ]


def test_deck_without_npn_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the listing cannot be run")
    (tmp_path / "run.sp").write_text("* no bipolar\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="names no npn13G2 model"):
        npn_models(tmp_path)
