"""Each block's shortest bench at the crossing corners of signoff/include/crossings.toml; writes doc/crossings.md."""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = "signoff/include/crossings.toml"
BUILD = Path("build/crossings")
DOC = Path("doc/crossings.md")

# Two signoff runs at once, because a bench with several points already runs them in parallel.
WORKERS = 2

# The capacitor crossings move the auxiliary input network against the transistors, so the
# compression sweep runs there at both band edges.
CAPACITOR_CROSSINGS = ("ss_passive_bcs", "ff_passive_wcs")

# configuration, bench, block, extra arguments, and the corners where not every crossing
RUNS = [
    ("branch", "cell", "branch", []),
    ("bias_mirror", "bias_mirror_cell", "bias_mirror", []),
    ("bias_mirror_aux", "bias_mirror_aux_cell", "bias_mirror_aux", []),
    ("aux_dac", "aux_dac_cell", "aux_dac", []),
    ("anistak", "cas_kick", "cascode_divider, cascode bases", []),
    ("anistak", "mirror_loop", "beta-helper loops", []),
    ("anistak", "tone", "input_match, combiner, whole PA", []),
    ("anistak", "stability", "input_match, combiner, whole PA", []),
    ("anistak", "ripple", "supply_decap", []),
    ("anistak", "quiescent", "quiescent point", ["--samples", "0"]),
    ("anistak", "compression", "whole PA, band edges", ["--at", "freq=26.5e9,29.5e9", "--at", "code=8", "--at", "stress=0", "-j", "2"], CAPACITOR_CROSSINGS),
]

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURE = re.compile(r"^(\S+)(?: ([^(]*?))? \((.*?)\) at (\S+)((?: [^ ;]+=[^ ;]+)*)(?:; (.*))?$")


def read_config(path):
    """Spec rows of a configuration and of everything it includes."""
    data = tomllib.loads(Path(path).read_text())
    includes = data.get("include", [])
    rows = {}
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(read_config(name))
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    return rows


def write_config(name):
    path = BUILD / f"{name}.toml"
    # The name keeps these runs out of build/signoff/NAME.sim.*, which the sign-off runs use.
    path.write_text(f'include = ["signoff/{name}.toml", "{CROSSINGS}"]\nname = "crossings_{name}"\n')
    return path


def condition(text):
    parts = []
    for item in text.split():
        key, _, value = item.partition("=")
        parts.append(f"{float(value) / 1e9:g} GHz" if key == "freq" else f"{key} {value}")
    return ", ".join(parts)


def run(job, corner):
    name, bench, block, extra = job[:4]
    command = ["signoff", "sim", str(BUILD / f"{name}.toml"), bench, "--corner", corner, *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    log = BUILD / "logs" / f"{name}.{bench}.{corner}.log"
    log.write_text(f"$ {' '.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}")

    lines = result.stdout.strip().splitlines()
    last = lines[-1] if lines else ""
    rows = [ROW.match(line) for line in lines]
    rows = [match.groups() for match in rows if match]
    said = (result.stderr.strip().splitlines() or [last])[-1]
    failure = None
    if result.returncode not in (0, 1) or not last.startswith("Not a sign-off"):
        failure = f"did not run (exit {result.returncode}): {said}"
    elif not rows:
        failure = f"no row printed (exit {result.returncode}), see {log}"
    elif result.returncode == 1 and not any(status.startswith(("missed", "not measured")) for _, status, _ in rows):
        failure = f"exit 1 with every row met, see {log}"
    return job, corner, rows, last.split("; runs in")[0], failure


def table_lines(job, corner, rows, failure, specs):
    bench, block = job[1:3]
    lines = []
    for row, status, text in rows:
        spec = specs.get(row, {})
        figure = spec.get("figure", "").partition(".")[2]
        match = FIGURE.match(text)
        if match and not status.startswith("not measured"):
            value, unit, limit, _, where, spread = match.groups()
            value = " ".join(filter(None, [value, unit]))
            if where.strip():
                value += f" at {condition(where)}"
            if spread:
                value += f" ({spread})"
        else:
            value, limit = "", ""
            status = f"{status}: {text.split('; see ')[0]}"
        if corner not in spec.get("corners", [corner]):
            status += f" (information, a {', '.join(spec['corners'])}-only row)"
        lines.append([corner, block, bench, f"{row} ({figure})", value, limit, status])
    if failure:
        lines.append([corner, block, bench, "", "", "", failure])
    return ["| " + " | ".join(cell.replace("|", "\\|") for cell in line) + " |" for line in lines]


def main():
    os.chdir(ROOT)
    definitions = tomllib.loads(Path(CROSSINGS).read_text())["corner"]
    corners = [corner["name"] for corner in definitions]
    (BUILD / "logs").mkdir(parents=True, exist_ok=True)
    configs = {job[0]: write_config(job[0]) for job in RUNS}
    specs = {name: read_config(path) for name, path in configs.items()}

    # Corners of one bench in turn, because each run empties its bench's folder first.
    def bench_runs(job):
        return [run(job, corner) for corner in (job[4] if len(job) > 4 else corners)]

    with ThreadPoolExecutor(WORKERS) as pool:
        results = [result for group in pool.map(bench_runs, RUNS) for result in group]

    # Table
    rows, netlists, failures = [], {}, 0
    for corner in corners:
        for job, run_corner, printed, last, failure in results:
            if run_corner == corner:
                rows += table_lines(job, corner, printed, failure, specs[job[0]])
                failures += failure is not None or any(status.startswith("not measured") for _, status, _ in printed)
                if last.startswith("Not a sign-off"):
                    netlists.setdefault(last, set()).add(job[0])

    # Document
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    defined = ", ".join(
        f"{corner['name']} ({corner['process']}, HBT {corner['hbt']}, res {corner['res']}, cap {corner['cap']}, "
        f"{corner['temp']} C, {corner['vdd']} V)"
        for corner in definitions
    )
    said = " and ".join(
        f'"{text}" for {", ".join(sorted(names))}' for text, names in sorted(netlists.items())
    )
    DOC.write_text(
        f"Generated by `make crossings` from commit {commit} on {stamp}. Do not edit by hand.\n\n"
        "# Crossing runs\n\n"
        "Anistak is signed off at tt, ss_hot, ss_cold and ff_cold. The specification's range of "
        "2.375 to 2.625 V and -40 to 85 C also allows corners that cross those extremes, and we run "
        "each block's shortest bench once at them, outside CI. Slow and cold is ss_cold, a sign-off "
        f"corner already. The other crossings are {defined}. Every figure below is from `signoff sim` on "
        "the netlists that the configuration simulates, extracted for the drawn cells where signoff "
        f"says so. Its last line was {said}. Where that line names schematics, the other cells "
        "are extracted and signoff marks the rows as met or missed \"on the schematic\". "
        "Rows that the specification holds at fewer corners are printed for information only. "
        "The compression sweep runs at both band edges at the capacitor crossings only "
        f"({', '.join(CAPACITOR_CROSSINGS)}), because it takes too long for the others.\n\n"
        "| Corner | Block | Bench | Figure | Value | Limit | Status |\n"
        "|---|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n"
    )
    print(f"{DOC}: {len(rows)} lines, {failures} runs that could not run or left a row unmeasured")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
