"""Datasheet plots from a sign-off run of the anistak configuration and a band run at typical."""

import argparse
import math
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

from benches.model import OFDM_SEED, OFDM_SYMBOLS, ofdm_through_model  # noqa: E402
from measure import MeasureError, read_text  # noqa: E402
from measure import model, ofdm  # noqa: E402

LIMITS = ROOT / "signoff" / "anistak.limits.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FREQ = 28e9
BAND_GHZ = (26.5, 27.0, 27.5, 28.0, 28.5, 29.0, 29.5)
LEVELS = 8
DPI = 100

# Printed figures carry 7 significant digits
AGREE_RELATIVE = 1e-4

DECK_SOURCE = "compression deck on extracted cells and schematic passives"
MODEL_SOURCE = "real-number model from the run's typical-corner tables"

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """The named figures of a command.log, failing on any that is missing or not a number."""
    text = read_text(path, "log")
    found = dict(match.groups() for match in map(LINE.match, text.splitlines()) if match)

    figures = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{path}: no figure {name}")
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} = {found[name]} is not a finite number")
        figures[name] = value
    return figures


def compression_log(folder, corner, freq):
    """The mid-code sweep's log: a sign-off run names its folder by corner and frequency, and
    `make band` by corner, code, frequency and stress."""
    runs = Path(folder) / "spec" / "compression"
    for name in (f"{corner}_freq_{freq!r}", f"{corner}_code_8.0_freq_{freq!r}_stress_0.0"):
        if (runs / name).is_dir():
            return runs / name / "command.log"
    return runs / f"{corner}_freq_{freq!r}" / "command.log"


def spec_max(name):
    try:
        specs = tomllib.loads(LIMITS.read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{LIMITS}: cannot read the specification: {error}") from None
    for spec in specs:
        if spec.get("name") == name and "max" in spec:
            return float(spec["max"])
    raise MeasureError(f"{LIMITS}: no spec {name} with a max")


def footer(figure, label, source):
    text = f"{label}, {source}" if label else source
    figure.text(0.01, 0.015, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# Compression at 28 GHz

def compression_plot(run, out, label):
    per_level = ("pout_dbm", "gain_db", "phase_deg", "pae_pct")
    names = [f"level{k}_{quantity}" for k in range(LEVELS) for quantity in per_level]
    names += ["gain_ss_db", "op1db_dbm", "pae_pct"]

    curves = {}
    for corner in CORNERS:
        figures = read_figures(compression_log(run, corner, FREQ), names)
        levels = {
            quantity: np.array([figures[f"level{k}_{quantity}"] for k in range(LEVELS)]) for quantity in per_level
        }
        curves[corner] = levels, figures

    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.4))
    for corner, (levels, figures) in curves.items():
        pout = levels["pout_dbm"]
        line = axes[0].plot(pout, levels["gain_db"], marker="o", markersize=3, label=corner)[0]
        color = line.get_color()
        axes[1].plot(pout, levels["pae_pct"], marker="o", markersize=3, color=color)
        axes[2].plot(pout, levels["phase_deg"] - levels["phase_deg"][0], marker="o", markersize=3, color=color)

        # P1dB marks
        op1db = figures["op1db_dbm"]
        axes[0].plot(op1db, figures["gain_ss_db"] - 1.0, marker="|", markersize=12, mew=1.5, color=color)
        axes[1].plot(op1db, figures["pae_pct"], marker="|", markersize=12, mew=1.5, color=color)

    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylabel("PAE (%)")
    axes[2].set_ylabel("phase from lowest level (deg)")
    for axis in axes:
        axis.set_xlabel("output power (dBm)")
        axis.grid(alpha=0.3)
    mark = Line2D([], [], marker="|", markersize=8, mew=1.5, linestyle="none", color="0.3", label="output P1dB")
    axes[0].legend(handles=axes[0].get_legend_handles_labels()[0] + [mark], fontsize=7)
    figure.suptitle(f"Compression at {FREQ / 1e9:g} GHz", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, label, DECK_SOURCE)
    save(figure, out / "datasheet_compression.png")


# Gain and AM-PM across the band

def band_plot(band, out, label):
    limit = spec_max("ampm_band")
    rows = [read_figures(compression_log(band, "tt", ghz * 1e9), ("gain_ss_db", "ampm_deg")) for ghz in BAND_GHZ]
    gain = [row["gain_ss_db"] for row in rows]
    ampm = [row["ampm_deg"] for row in rows]

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2))
    axes[0].plot(BAND_GHZ, gain, marker="o", markersize=4)
    axes[0].set_ylabel("gain (dB)")
    axes[0].set_title("Small-signal gain, typical", fontsize=9)
    axes[1].plot(BAND_GHZ, ampm, marker="o", markersize=4)
    axes[1].axhline(limit, linestyle="--", color="tab:red", linewidth=1, label=f"limit {limit:g} deg")
    axes[1].set_ylim(0, 1.2 * max(limit, max(ampm)))
    axes[1].set_ylabel("AM-PM (deg)")
    axes[1].set_title("AM-PM from 10 dB back-off to P1dB, typical", fontsize=9)
    axes[1].legend(fontsize=7, loc="lower right")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, label, DECK_SOURCE)
    save(figure, out / "datasheet_band.png")


# OFDM through the model

def ofdm_plot(run, out, label):
    folder = Path(run) / "spec" / "model" / "tt"
    printed = read_figures(folder / "command.log", ("evm_pct",))
    tables = folder / "model" / model.TABLES_FILE
    if not tables.is_file():
        raise MeasureError(f"{tables}: tables file not found")

    record = ofdm.make_record(seed=OFDM_SEED, symbols=OFDM_SYMBOLS)
    with tempfile.TemporaryDirectory(prefix="anistak_plots_") as work:
        work = Path(work)
        shutil.copy(tables, work / model.TABLES_FILE)
        model.build(work)
        output, output_dbm, _ = ofdm_through_model(work, record)
    evm = ofdm.evm_pct(record, output)

    # A differing EVM means the tables are not the ones that the run's own figures came from.
    if abs(evm - printed["evm_pct"]) > AGREE_RELATIVE * printed["evm_pct"]:
        raise MeasureError(
            f"EVM through the model is {evm:.5g} %, the run printed {printed['evm_pct']:.5g} % "
            f"in {folder / 'command.log'}"
        )

    freq_in, spectrum_in = ofdm.spectrum_db(record.samples, record.sample_rate)
    freq_out, spectrum_out = ofdm.spectrum_db(output, record.sample_rate)
    reference = ofdm.demodulate(record, record.samples)
    measured = ofdm.demodulate(record, output)
    points = (measured / ofdm.best_fit_gain(reference, measured)).ravel()

    figure, axes = plt.subplots(1, 2, figsize=(8.5, 4.0), gridspec_kw={"width_ratios": (1.6, 1.0)})
    axes[0].plot(freq_in / 1e6, spectrum_in, linewidth=2.5, color="0.75", label="input record")
    axes[0].plot(
        freq_out / 1e6, spectrum_out, linewidth=0.8, color="tab:blue", label=f"model output, {output_dbm:.1f} dBm"
    )
    axes[0].set_xlabel("frequency offset (MHz)")
    axes[0].set_ylabel("power (dB, band average 0 dB)")
    axes[0].set_ylim(bottom=max(-80.0, min(spectrum_in.min(), spectrum_out.min()) - 5.0))
    axes[0].legend(fontsize=7)
    axes[0].grid(alpha=0.3)

    # The scatter also holds the record's own clipping, while the EVM is taken against the clipped input.
    axes[1].plot(points.real, points.imag, ".", markersize=2, alpha=0.5)
    axes[1].set_aspect("equal")
    axes[1].set_xlabel("in-phase")
    axes[1].set_ylabel("quadrature")
    axes[1].set_title(f"EVM {evm:.2f} % against the clipped input", fontsize=9)
    axes[1].grid(alpha=0.3)

    figure.suptitle(f"100 MHz OFDM, {OFDM_SYMBOLS} symbols, through the model at typical", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, label, MODEL_SOURCE)
    save(figure, out / "datasheet_ofdm.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run and a band run.")
    parser.add_argument("--run", type=Path, required=True, help="sign-off output folder of the anistak configuration")
    parser.add_argument("--band", type=Path, required=True, help="output folder of the band run at typical")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--label", default="", help="short text naming the run, printed at the foot of each plot")
    args = parser.parse_args()

    # Plots are staged and moved together, so a failed run never leaves OUT with plots of two runs.
    with tempfile.TemporaryDirectory(prefix="anistak_plots_") as staging:
        staging = Path(staging)
        try:
            compression_plot(args.run, staging, args.label)
            band_plot(args.band, staging, args.label)
            ofdm_plot(args.run, staging, args.label)
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        args.out.mkdir(parents=True, exist_ok=True)
        for staged in sorted(staging.glob("*.png")):
            path = args.out / staged.name
            shutil.move(staged, path)
            print(f"{path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
