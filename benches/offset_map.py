"""AM-PM against the auxiliary source's offset and drive at every corner and band edge; writes doc/offset_map.md."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

BUILD = Path("build/offset_map")
DOC = Path("doc/offset_map.md")
CROSSINGS = "signoff/include/crossings.toml"

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CAP_CROSSINGS = ("ss_passive_bcs", "ff_passive_wcs")
OFFSETS_DEG = (-75.0, -90.0, -105.0)
FREQS = (26.5e9, 28e9, 29.5e9)
BAND_EDGES = (26.5e9, 29.5e9)
WEAK_DB = -2.0
LIMIT_DEG = 3.0

FIGURES = ("ampm_deg", "gain_ss_db", "op1db_dbm", "pae_pct")


def cases():
    """(corner, freq, offset, aux_db) of every run, in the order of the table."""
    runs = [(corner, freq, offset, 0.0) for corner in CORNERS for freq in FREQS for offset in OFFSETS_DEG]
    runs += [(corner, freq, offset, WEAK_DB) for corner in CORNERS for freq in BAND_EDGES for offset in OFFSETS_DEG]
    runs += [(corner, freq, offset, 0.0) for corner in CAP_CROSSINGS for freq in BAND_EDGES for offset in OFFSETS_DEG]
    return runs


def crossing_config():
    path = BUILD / "crossings_anistak.toml"
    path.write_text(f'include = ["signoff/anistak.toml", "{CROSSINGS}"]\nname = "offset_map_crossings"\n')
    return path


def case_name(corner, freq, offset, aux_db):
    return f"{corner}_{freq / 1e9:g}GHz_{-offset:g}deg_{aux_db:+g}dB"


def log_path(case):
    return BUILD / f"{case_name(*case)}.log"


def run(case, config, commit):
    corner, freq, offset, aux_db = case
    command = [
        "signoff", "sim", str(config), "compression", "--corner", corner,
        "--at", f"freq={freq:g}", "--at", f"aux_phase={offset:g}", "--at", f"aux_db={aux_db:g}", *runs.sweep_at(),
        "--out", str(BUILD / case_name(*case)),
    ]
    runs.logged(command, log_path(case), commit)


def collect(case):
    """Figures of a case from its latest run, the commit it ran on, and why it has none."""
    path = log_path(case)
    if not path.exists():
        return case, {}, None, "not run"
    lines = path.read_text().splitlines()
    outputs = sorted((BUILD / case_name(*case)).glob("spec/compression/*/command.log"))
    figures = {name: value for name, value in runs.printed(outputs[0]).items() if name in FIGURES} if len(outputs) == 1 else {}
    missing = [name for name in FIGURES if name not in figures]
    failure = f"{lines[2]}, no {', '.join(missing)} (see {path})" if missing else None
    return case, figures, lines[0].split()[1], failure


def window(points):
    """Offsets in [-105, -75] deg where AM-PM is at most the limit, linear between the mapped offsets."""
    points = sorted(points)
    inside = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        for x, y in ((x0, y0), (x1, y1)):
            if y <= LIMIT_DEG:
                inside.append(x)
        if (y0 - LIMIT_DEG) * (y1 - LIMIT_DEG) < 0:
            inside.append(x0 + (LIMIT_DEG - y0) * (x1 - x0) / (y1 - y0))
    if not inside:
        return "none"
    low, high = min(inside), max(inside)
    return f"{low:.0f} to {high:.0f}"


def table(results):
    lines = [
        "| Corner | GHz | Auxiliary drive (dB) | Offset (deg) | AM-PM (deg) | Small-signal gain (dB) | Output P1dB (dBm) | PAE (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (corner, freq, offset, aux_db), figures, _, failure in results:
        if failure:
            cells = [f"did not run: {failure}", "", "", ""]
        else:
            cells = [f"{figures[name]:.2f}" for name in FIGURES]
        lines.append(f"| {corner} | {freq / 1e9:g} | {aux_db:+g} | {offset:g} | " + " | ".join(cells) + " |")
    return lines


def windows(results):
    groups = {}
    for (corner, freq, offset, aux_db), figures, _, failure in results:
        if not failure:
            groups.setdefault((corner, freq, aux_db), []).append((offset, figures["ampm_deg"]))
    lines = [
        f"| Corner | GHz | Auxiliary drive (dB) | Offsets with AM-PM of {LIMIT_DEG:g} deg or less | Least AM-PM (deg) at offset |",
        "|---|---|---|---|---|",
    ]
    for (corner, freq, aux_db), points in groups.items():
        best = min(points, key=lambda point: point[1])
        lines.append(f"| {corner} | {freq / 1e9:g} | {aux_db:+g} | {window(points)} | {best[1]:.2f} at {best[0]:g} |")
    return lines


def main(argv=None):
    args = runs.options(__doc__, jobs=6).parse_args(argv)
    os.chdir(ROOT)
    BUILD.mkdir(parents=True, exist_ok=True)
    configs = {corner: "signoff/anistak.toml" for corner in CORNERS}
    configs.update({corner: crossing_config() for corner in CAP_CROSSINGS})
    commit = runs.commit()

    # The table comes from every case's latest log, so --only refreshes some cases and keeps the others.
    chosen = [case for case in cases() if re.search(args.only, case_name(*case))]
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(lambda case: run(case, configs[case[0]], commit), chosen))
    results = [collect(case) for case in cases()]

    commits = ", ".join(sorted({commit for _, _, commit, _ in results if commit}))
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failures = sum(failure is not None for *_, failure in results)
    DOC.write_text(
        f"Generated by `make offset-map` (benches/offset_map.py) on {stamp} from runs of commit {commits}. Do not edit by hand.\n\n"
        "# AM-PM against the auxiliary offset and drive\n\n"
        "Each line is one run of the compression bench (`signoff sim signoff/anistak.toml compression`, extracted "
        "branch, mirror and DAC cells, the other blocks on the schematic, mid code, converged sweep) with the auxiliary "
        "source moved by the deck parameters aux_phase (its phase against the main source) and aux_db (its available "
        "power against the main source's). The sign-off runs at -90 deg and 0 dB. ss_passive_bcs and ff_passive_wcs "
        f"are the capacitor crossings of `{CROSSINGS}`. {failures} runs did not give their figures.\n\n"
        + "\n".join(table(results))
        + "\n\n## Window\n\nThe offsets inside the mapped range at which AM-PM holds "
        f"{LIMIT_DEG:g} deg, read linearly between the three mapped offsets.\n\n"
        + "\n".join(windows(results))
        + "\n"
    )
    print(f"{DOC}: {len(results)} runs, {failures} without figures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
