"""AM-PM, gain, P1dB, PAE and quiescent currents over fixed-seed mismatch samples; writes doc/mismatch.md."""

import os
import re
import statistics
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

BUILD = Path("build/mismatch")
DOC = Path("doc/mismatch.md")
INCLUDE = "signoff/include/mismatch.toml"
LIMIT_DEG = 3.0

# corner, frequencies, samples
SETS = {
    "tt": ("tt", (26.5e9, 28e9, 29.5e9), 20),
    "ss_hot": ("ss_hot", (29.5e9,), 10),
}

FIGURES = ("ampm_deg", "gain_ss_db", "op1db_dbm", "pae_pct")
CURRENTS = ("iq_main_ma", "iq_aux_ma")


def config():
    path = BUILD / "mismatch_anistak.toml"
    path.write_text(f'include = ["signoff/anistak.toml", "{INCLUDE}"]\nname = "mismatch_anistak"\n')
    return path


def run(name, jobs, commit):
    """Compression and quiescent benches of one set, the same seeds in both."""
    corner, freqs, samples = SETS[name]
    path = config()
    benches = [
        ("compression", ["--at", "freq=" + ",".join(f"{freq:g}" for freq in freqs)] + runs.sweep_at()),
        ("quiescent", []),
    ]
    for bench, extra in benches:
        out = BUILD / f"{name}_{bench}"
        command = ["signoff", "sim", str(path), bench, "--corner", corner, "--samples", str(samples), "-j", str(jobs)]
        command += extra + ["--out", str(out)]
        runs.logged(command, BUILD / f"{name}_{bench}.log", commit)


def collect(name):
    """Per frequency, the nominal figures and each sample's; the commit the runs came from."""
    corner, freqs, samples = SETS[name]
    log = BUILD / f"{name}_compression.log"
    if not log.exists():
        return None
    commit = log.read_text().split()[1]
    folder = BUILD / f"{name}_compression" / "spec" / "compression"
    quiescent = BUILD / f"{name}_quiescent" / "spec" / "quiescent"
    currents = {k: runs.printed(quiescent / f"{corner}_sample_{k}" / "run.log") for k in range(1, samples + 1)}
    nominal_currents = runs.printed(quiescent / corner / "run.log")
    table = {}
    for freq in freqs:
        found = sweep_folders(folder, corner, freq)
        rows = [(0, {**runs.printed(found.get(0, folder / "none") / "command.log"), **nominal_currents})]
        rows += [
            (k, {**runs.printed(found.get(k, folder / "none") / "command.log"), **currents[k]}) for k in range(1, samples + 1)
        ]
        table[freq] = rows
    return corner, commit, table


def sweep_folders(folder, corner, freq):
    """{sample (0 for nominal): run folder} of the mid-code sweeps at freq.

    signoff names a run by its corner and the params that the rows and --at set, here code and
    stress as well as the frequency, and adds the sample at the end.
    """
    name = re.compile(rf"{corner}(_code_8(\.0)?)?_freq_{re.escape(f'{freq:.1f}')}(_stress_0(\.0)?)?(_sample_(\d+))?")
    found = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = name.fullmatch(path.name)
        if match:
            found[int(match.group(6) or 0)] = path
    return found


def cell(figures, key):
    return f"{figures[key]:.2f}" if key in figures else "no figure"


def spread(values):
    return statistics.stdev(values) / statistics.fmean(values) if len(values) > 1 else float("nan")


def section(name, corner, commit, table):
    lines = [f"## {corner}, {len(next(iter(table.values()))) - 1} samples (commit {commit})", ""]
    lines += [
        f"| GHz | Worst AM-PM (deg), sample | Median AM-PM (deg) | Samples above {LIMIT_DEG:g} deg | Without mismatch (deg) |",
        "|---|---|---|---|---|",
    ]
    # a sample without every figure, or the nominal run without its own, counts as missing
    missing = sum(key not in figures for rows in table.values() for _, figures in rows for key in CURRENTS + FIGURES)
    for freq, rows in table.items():
        samples = [(k, figures) for k, figures in rows[1:] if "ampm_deg" in figures]
        ampm = [figures["ampm_deg"] for _, figures in samples]
        if not ampm:
            lines.append(f"| {freq / 1e9:g} | no figure | | | {cell(rows[0][1], 'ampm_deg')} |")
            continue
        worst = max(samples, key=lambda sample: sample[1]["ampm_deg"])
        above = sum(value > LIMIT_DEG for value in ampm)
        lines.append(
            f"| {freq / 1e9:g} | {worst[1]['ampm_deg']:.2f}, {worst[0]} | {statistics.median(ampm):.2f} | {above} of {len(ampm)} "
            f"| {cell(rows[0][1], 'ampm_deg')} |"
        )
    main = [figures["iq_main_ma"] for _, figures in next(iter(table.values()))[1:] if "iq_main_ma" in figures]
    if main:
        lines += [
            "",
            f"Main quiescent current over these samples: {statistics.fmean(main):.2f} mA mean, {min(main):.2f} to "
            f"{max(main):.2f} mA, sigma/mean {100 * spread(main):.1f} %.",
        ]
    for freq, rows in table.items():
        lines += [
            "",
            f"### {freq / 1e9:g} GHz",
            "",
            "| Sample | Main Iq (mA) | Auxiliary Iq (mA) | AM-PM (deg) | Small-signal gain (dB) | Output P1dB (dBm) | PAE (%) |",
            "|---|---|---|---|---|---|---|",
        ]
        for k, figures in rows:
            label = str(k) if k else "none"
            lines.append(f"| {label} | " + " | ".join(cell(figures, key) for key in CURRENTS + FIGURES) + " |")
    return lines, missing


def main(argv=None):
    args = runs.options(__doc__, jobs=7).parse_args(argv)
    os.chdir(ROOT)
    BUILD.mkdir(parents=True, exist_ok=True)
    commit = runs.commit()

    # The document comes from every set's latest runs, so --only refreshes one set and keeps the other.
    for name in SETS:
        if re.search(args.only, name):
            run(name, args.jobs, commit)

    body, missing = [], 0
    for name in SETS:
        collected = collect(name)
        if collected is None:
            body += [f"## {name}", "", "Not run.", ""]
            missing += 1
            continue
        lines, absent = section(name, *collected)
        body += lines + [""]
        missing += absent
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    DOC.write_text(
        f"Generated by `make mismatch` (benches/mismatch.py) on {stamp}. Do not edit by hand.\n\n"
        "# AM-PM over mismatch\n\n"
        "Each sample is one run of the compression bench (`signoff sim` with the samples of "
        f"`{INCLUDE}`, extracted branch, mirror and DAC cells, the other blocks on the schematic, mid code, "
        "sources at -90 deg and equal available power, converged sweep) with the kit's mismatch sections and the "
        "sample's number as seed. The quiescent currents come from the quiescent bench at the same seed, which "
        "draws the same mismatch for every device of the PA because both decks place the harness and then the PA. "
        "The row \"none\" is the same bench without mismatch.\n\n" + "\n".join(body)
    )
    print(f"{DOC}: {missing} sets or figures missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
