"""Trim search: the auxiliary DAC code of least AM-PM at every corner and band edge; writes doc/trim.md."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

BUILD = Path("build/trim")
DOC = Path("doc/trim.md")
CONFIG = "signoff/anistak.toml"

CODES = (0, 4, 8, 12, 15)
MID_CODE = 8
AIM_DEG = 1.0

# corner, frequency
CASES = (
    ("tt", 28e9),
    ("ss_hot", 28e9),
    ("ss_cold", 28e9),
    ("ff_cold", 28e9),
    ("tt", 26.5e9),
    ("tt", 29.5e9),
)
MODEL_CASE = ("tt", 28e9)
MODEL_RUN = "model_tt"

FIGURES = ("ampm_deg", "gain_ss_db", "op1db_dbm", "pae_pct", "vcb_peak_v")
MODEL_FIGURES = ("ampm_deg", "op1db_dbm", "reference_op1db_dbm")
NETLISTS = re.compile(r"^Not a sign-off\. (.*); runs in ")
ROW_OUTSIDE = re.compile(r"^row \S+, missed")


class Missing(Exception):
    """A run, or a case, without the figures it needs."""


@dataclass
class Result:
    name: str
    figures: dict = field(default_factory=dict)
    commit: str = ""
    failure: str = ""
    netlists: str = ""
    code: int = None


def case_name(corner, freq):
    return f"{corner}_{freq / 1e9:g}GHz"


def run_name(corner, freq, code):
    return f"{case_name(corner, freq)}_code{code}"


def compression(corner, freq, code, commit):
    name = run_name(corner, freq, code)
    command = [
        "signoff", "sim", CONFIG, "compression", "--corner", corner,
        "--at", f"freq={freq:g}", *runs.sweep_at(code), "-j", "1", "--out", str(BUILD / name),
    ]
    runs.logged(command, BUILD / f"{name}.log", commit)


def model(code, commit):
    command = ["signoff", "sim", CONFIG, "model", "--corner", MODEL_CASE[0], "--at", f"code={code}", "-j", "1", "--out", str(BUILD / MODEL_RUN)]
    runs.logged(command, BUILD / f"{MODEL_RUN}.log", commit)


def figures_of(path, names):
    """The named figures of a run's output, or Missing naming those it lacks or printed as no number."""
    figures = {}
    for name, value in runs.printed(path).items():
        if name in names and math.isfinite(value):
            figures[name] = value
    absent = [name for name in names if name not in figures]
    if absent:
        raise Missing("no " + ", ".join(absent))
    return figures


def collect(name, bench, names):
    """Figures of a run from its latest log and folder, with the reason where it has none."""
    log = BUILD / f"{name}.log"
    if not log.exists():
        return Result(name, failure="not run")
    lines = log.read_text().splitlines()
    result = Result(name, commit=lines[0].split()[1])
    code = re.search(r"--at code=(\d+)", lines[1])
    result.code = int(code.group(1)) if code else None
    result.netlists = next((match.group(1) for match in map(NETLISTS.match, lines) if match), "")

    # signoff sim also exits 1 where a figure lies outside a spec row, as codes far from the
    # trimmed one can, so that exit stands only with a missed row printed and every figure in.
    reasons = []
    exit_line = lines[2]
    outside = any(ROW_OUTSIDE.match(line) for line in lines)
    if exit_line not in ("exit 0", "exit 1") or exit_line == "exit 1" and not outside:
        reasons.append(exit_line)
    outputs = sorted((BUILD / name).glob(f"spec/{bench}/*/command.log"))
    try:
        if len(outputs) != 1:
            raise Missing(f"{len(outputs)} run folders")
        result.figures = figures_of(outputs[0], names)
    except Missing as error:
        reasons.append(str(error))
    if reasons:
        result.figures, result.failure = {}, f"{', '.join(reasons)} (see {log})"
    return result


def least_ampm(ampm):
    """The code of least AM-PM, from {code: AM-PM or None}; Missing where any code lacks it.

    Every code must have its figure, because the one without could be the least. Equal
    figures go to the code nearer the mid code, the signed-off mode.
    """
    absent = [code for code, value in ampm.items() if value is None or not math.isfinite(value)]
    if not ampm or absent:
        raise Missing("no AM-PM at code " + ", ".join(map(str, absent)) if absent else "no codes")
    return min(ampm, key=lambda code: (ampm[code], abs(code - MID_CODE)))


def pick(results):
    """{case: (code or None, reason)} from {run name: Result}."""
    picks = {}
    for corner, freq in CASES:
        rows = {code: results[run_name(corner, freq, code)] for code in CODES}
        try:
            picks[(corner, freq)] = (least_ampm({code: row.figures.get("ampm_deg") for code, row in rows.items()}), "")
        except Missing as error:
            picks[(corner, freq)] = (None, str(error))
    return picks


def cell(figures, name):
    return f"{figures[name]:.2f}" if name in figures else ""


def case_tables(results, picks):
    lines = []
    for corner, freq in CASES:
        chosen, reason = picks[(corner, freq)]
        lines += [
            f"## {corner}, {freq / 1e9:g} GHz",
            "",
            "| Code | AM-PM (deg) | Small-signal gain (dB) | Output P1dB (dBm) | PAE (%) | Peak Vcb (V) |",
            "|---|---|---|---|---|---|",
        ]
        for code in CODES:
            result = results[run_name(corner, freq, code)]
            label = f"**{code}** (least AM-PM)" if code == chosen else str(code)
            if result.failure:
                lines.append(f"| {label} | no figures: {result.failure} | | | | |")
            else:
                lines.append(f"| {label} | " + " | ".join(cell(result.figures, name) for name in FIGURES) + " |")
        lines += ["", f"No code is picked: {reason}." if chosen is None else f"Code {chosen} has the least AM-PM.", ""]
    return lines


def trimmed_table(results, picks):
    lines = [
        f"| Case | Code | AM-PM (deg) | Small-signal gain (dB) | Output P1dB (dBm) | PAE (%) | Within {AIM_DEG:g} deg |",
        "|---|---|---|---|---|---|---|",
    ]
    reached = 0
    for (corner, freq), (chosen, reason) in picks.items():
        label = f"{corner}, {freq / 1e9:g} GHz"
        if chosen is None:
            lines.append(f"| {label} | none ({reason}) | | | | | no |")
            continue
        figures = results[run_name(corner, freq, chosen)].figures
        within = figures["ampm_deg"] <= AIM_DEG
        reached += within
        lines.append(f"| {label} | {chosen} | " + " | ".join(cell(figures, name) for name in FIGURES[:4]) + f" | {'yes' if within else 'no'} |")
    return lines, reached


def model_section(results, picks, model_result):
    chosen, reason = picks[MODEL_CASE]
    corner, freq = MODEL_CASE
    if chosen is None:
        return [f"The model has no trimmed code to run at: {reason}."], f"{MODEL_RUN}: no trimmed code ({reason})"
    if model_result.failure:
        return [f"The model run at code {chosen} did not give its figures: {model_result.failure}."], f"{MODEL_RUN}: {model_result.failure}"
    if model_result.code != chosen:
        failure = f"{MODEL_RUN}: its latest run is at code {model_result.code}, the trimmed code is now {chosen}"
        return [f"The latest model run is at code {model_result.code}, not at the trimmed code {chosen}, so it is not shown."], failure
    transistors = results[run_name(corner, freq, chosen)].figures
    model_figures = model_result.figures
    return [
        f"The model bench (`signoff sim {CONFIG} model --corner {corner} --at code={chosen}`, commit {model_result.commit}) "
        f"characterises the PA at the trimmed code of {corner} and {freq / 1e9:g} GHz, builds the real-number model "
        "from that run and sweeps it. Its reference P1dB comes from the compression deck inside the same run.",
        "",
        "| Figure | Model | Transistors |",
        "|---|---|---|",
        f"| AM-PM (deg) | {model_figures['ampm_deg']:.2f} | {transistors['ampm_deg']:.2f} (compression bench) |",
        f"| Output P1dB (dBm) | {model_figures['op1db_dbm']:.2f} | {model_figures['reference_op1db_dbm']:.2f} (model bench's reference) |",
    ], ""


def write_doc(results, picks, model_result):
    sweeps = [results[run_name(corner, freq, code)] for corner, freq in CASES for code in CODES]
    done = [result for result in sweeps if not result.failure]
    trimmed, reached = trimmed_table(results, picks)
    unpicked = sum(chosen is None for chosen, _ in picks.values())
    model_lines, model_failure = model_section(results, picks, model_result)
    commits = ", ".join(sorted({result.commit for result in sweeps + [model_result] if result.commit})) or "none"
    netlists = sorted({result.netlists for result in sweeps + [model_result] if result.netlists})
    model_run = f"{MODEL_RUN} at code {model_result.code}" if model_result.commit else "no model run"
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        f"Generated by `make trim` (benches/trim.py) on {stamp} from the runs logged in {BUILD}/ "
        f"({len(done)} of {len(sweeps)} compression runs with figures, {model_run}), of commit {commits}. Do not edit by hand.",
        "",
        "# Trim of the auxiliary bias code",
        "",
        "The auxiliary branch's bias comes from the 4-bit DAC on the code pins, and the PA is signed off at the "
        f"mid code {MID_CODE}. Here we run the compression bench (`signoff sim {CONFIG} compression`, converged "
        f"sweep, sources at -90 deg and equal available power) at codes {', '.join(map(str, CODES))} in each case and "
        f"keep the code of least AM-PM. We aim for {AIM_DEG:g} deg of AM-PM or less in every case, the bar of the "
        "stretch row ampm_1deg, which the specification holds at tt and 28 GHz alone.",
        "",
        f"Reached: {reached} of {len(CASES)} cases hold {AIM_DEG:g} deg at their trimmed code"
        + (f", and {unpicked} {'case has' if unpicked == 1 else 'cases have'} no trimmed code because a run lacks its figures."
           if unpicked else "."),
        "",
        "These are the figures as signoff sim reports them, not a sign-off. It simulates the drawn cells from their "
        "extracted netlists unless it is given --schematic, and each run's table.md and summary line say which. "
        "Of the runs here it said:",
        "",
        *[f"- {line}" for line in netlists or ["nothing yet"]],
        "",
        *case_tables(results, picks),
        "## Trimmed mode",
        "",
        *trimmed,
        "",
        "## Model at the trimmed code",
        "",
        *model_lines,
    ]
    DOC.write_text("\n".join(text).rstrip() + "\n")
    failures = [f"{result.name}: {result.failure}" for result in sweeps if result.failure]
    return failures + [model_failure] * bool(model_failure)


def main(argv=None):
    args = runs.options(__doc__, jobs=7).parse_args(argv)
    os.chdir(ROOT)
    BUILD.mkdir(parents=True, exist_ok=True)
    commit = runs.commit()

    # The document comes from every run's latest log, so --only refreshes some runs and keeps the others.
    chosen = [(corner, freq, code) for corner, freq in CASES for code in CODES if re.search(args.only, run_name(corner, freq, code))]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        list(pool.map(lambda run: compression(*run, commit), chosen))
    names = [run_name(corner, freq, code) for corner, freq in CASES for code in CODES]
    results = {name: collect(name, "compression", FIGURES) for name in names}
    picks = pick(results)

    # The model runs at the code that the latest tt 28 GHz runs pick, once that case has all its figures.
    if re.search(args.only, MODEL_RUN) and picks[MODEL_CASE][0] is not None:
        model(picks[MODEL_CASE][0], commit)
    model_result = collect(MODEL_RUN, "model", MODEL_FIGURES)

    failures = write_doc(results, picks, model_result)
    for failure in failures:
        print(f"missing: {failure}")
    print(f"{DOC}: {len(failures)} runs without their figures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
