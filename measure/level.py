"""Figures of one drive level: gain, output power and phase, DC power and branch currents."""

import argparse
import sys

from measure import MeasureError, print_figures
from measure.compression import LOAD_OHM, parse_level_spec, read_level


def level_figures(level):
    return {
        "gain_db": level.gain_db,
        "pout_dbm": level.pout_dbm,
        "phase_deg": level.phase_deg,
        "pdc_mw": 1e3 * level.pdc_w,
        "idc_main_ma": 1e3 * level.idc_main_a,
        "idc_aux_ma": 1e3 * level.idc_aux_a,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.level", description=__doc__)
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=10, help="whole periods at the end of the record")
    parser.add_argument("--rload", type=float, default=LOAD_OHM, help="load resistance in ohm")
    parser.add_argument("--level", required=True, metavar="PAVAIL_DBM:FILE", help="available power per input and its waveform file")
    args = parser.parse_args(argv)

    try:
        pavail_dbm, path = parse_level_spec(args.level)
        figures = level_figures(read_level(pavail_dbm, path, args.freq, args.periods, args.rload))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
