"""Rollett K and |delta| of each PA input to the output, from the three-port S-parameters."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, print_figures
from measure.waveform import read_table

INPUT_PORTS = {"main": 1, "aux": 2}
OUTPUT_PORT = 3
BAND_HZ = (1e9, 60e9)
HF_HZ = (60e9, 200e9)
EDGE_TOLERANCE = 1e-6


def pair_entries(input_port, output_port=OUTPUT_PORT):
    """S11, S12, S21, S22 of the two-port from input_port to output_port, as (row, column) pairs."""
    return (
        (input_port, input_port),
        (input_port, output_port),
        (output_port, input_port),
        (output_port, output_port),
    )


def entries():
    """Every S-parameter that a pair needs, as (row, column)."""
    return sorted({entry for port in INPUT_PORTS.values() for entry in pair_entries(port)})


def entry_columns():
    return [f"s_{i}_{j}_{part}" for i, j in entries() for part in ("re", "im")]


def read_sweep(path, span_hz):
    """Return the frequencies and the S-parameters by (row, column), from one wrdata file."""
    freq, column = read_table(path, "frequency", "S-parameter", entry_columns())
    start, stop = span_hz
    if abs(freq[0] - start) > EDGE_TOLERANCE * start or abs(freq[-1] - stop) > EDGE_TOLERANCE * stop:
        raise MeasureError(
            f"{path}: sweep runs from {freq[0] / 1e9:.6g} to {freq[-1] / 1e9:.6g} GHz, "
            f"expected {start / 1e9:.6g} to {stop / 1e9:.6g} GHz"
        )
    s = {(i, j): column[f"s_{i}_{j}_re"] + 1j * column[f"s_{i}_{j}_im"] for i, j in entries()}
    return freq, s


def rollett(s11, s12, s21, s22):
    """Rollett K and |delta| of a two-port, element by element."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if (loop == 0).any():
        raise MeasureError("S12 S21 is zero, so Rollett K has no value")
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * loop)
    return k, np.abs(delta)


@dataclass(frozen=True)
class PairStability:
    """K and |delta| over frequency of one input to the output, the other input in 50 ohm."""

    name: str
    freq: np.ndarray
    k: np.ndarray
    delta: np.ndarray

    def k_min(self):
        index = int(np.argmin(self.k))
        return float(self.k[index]), float(self.freq[index])

    def delta_max(self):
        index = int(np.argmax(self.delta))
        return float(self.delta[index]), float(self.freq[index])


def pairs_of(freq, s):
    pairs = []
    for name, port in INPUT_PORTS.items():
        k, delta = rollett(*(s[entry] for entry in pair_entries(port)))
        pairs.append(PairStability(name, freq, k, delta))
    return pairs


def band_figures(pairs):
    """Figures over the band: the least K and greatest |delta| of both pairs, and each pair's own."""
    figures, notes = {}, {}

    worst_k = min(pairs, key=lambda pair: pair.k_min()[0])
    figures["k_min"], freq = worst_k.k_min()
    figures["k_min_freq_ghz"] = freq / 1e9
    notes["k_min_pair"] = worst_k.name

    worst_delta = max(pairs, key=lambda pair: pair.delta_max()[0])
    figures["delta_max"], freq = worst_delta.delta_max()
    figures["delta_max_freq_ghz"] = freq / 1e9
    notes["delta_max_pair"] = worst_delta.name

    for pair in pairs:
        value, freq = pair.k_min()
        figures[f"k_min_{pair.name}"] = value
        figures[f"k_min_{pair.name}_freq_ghz"] = freq / 1e9
        figures[f"delta_max_{pair.name}"] = pair.delta_max()[0]
    return figures, notes


def hf_figures(pairs):
    """The least K of both pairs above the band, and where."""
    worst = min(pairs, key=lambda pair: pair.k_min()[0])
    value, freq = worst.k_min()
    return {"k_min_hf": value, "k_min_hf_freq_ghz": freq / 1e9}, {"k_min_hf_pair": worst.name}


def _span(text):
    start, stop = (float(value) for value in text.split(":"))
    if not 0 < start < stop:
        raise ValueError(text)
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stability", description=__doc__)
    parser.add_argument("band_file", help="wrdata of the S-parameters over the band")
    parser.add_argument("hf_file", help="wrdata of the S-parameters above the band")
    parser.add_argument("--band", type=_span, default=BAND_HZ, metavar="START:STOP", help="band in Hz")
    parser.add_argument("--hf", type=_span, default=HF_HZ, metavar="START:STOP", help="span above the band in Hz")
    args = parser.parse_args(argv)

    try:
        figures, notes = band_figures(pairs_of(*read_sweep(args.band_file, args.band)))
        hf, hf_notes = hf_figures(pairs_of(*read_sweep(args.hf_file, args.hf)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures.update(hf)
    notes.update(hf_notes)
    print_figures(figures)
    for name, value in notes.items():
        print(f"* {name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
