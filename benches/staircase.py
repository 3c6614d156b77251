"""Drive schedules for the stepped-level decks, and one ngspice run of such a deck."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError
from measure.model import SOURCE_OHM

# Sources move to a step's values over one ramp, well under a period's worth of settling.
RAMP = 20e-12

# Time-step cap of the stepped runs (design notes, "AM-PM against the simulator's time step")
STEP_CAP = 0.75e-12

# Epi charge of the npn13G2 models
# ngspice loads VBIC's extrinsic base-collector charge with a false current that grows as the
# step shrinks wherever that junction is forward biased, so every stepped run sets qco = 0 on
# each npn13G2 model that ngspice builds, found in its own expanded listing of the deck.
EPI_CHARGE = "epi_charge.sp"
NPN_MODEL = re.compile(r"^\s*\d+\s*:\s*\.model\s+(\S+:npn13g2_nx_vbic)\s", re.IGNORECASE | re.MULTILINE)
ALTERMOD_FAILED = re.compile(r"no such device or model name", re.IGNORECASE)


@dataclass(frozen=True)
class Step:
    """One settled condition: available power per input, auxiliary phase and supply offset."""

    pavail_dbm: float
    settle: float
    phase_deg: float = -90.0
    supply_offset_v: float = 0.0


def peak_volts(pavail_dbm):
    """Peak EMF of a 50 ohm source that makes pavail_dbm available."""
    return math.sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (pavail_dbm / 10.0))


class Schedule:
    """Steps laid end to end, each with its window of whole periods at the end."""

    def __init__(self, steps, freq, periods=10, history=0.0):
        if not steps:
            raise MeasureError("a schedule needs at least one step")
        self.steps = list(steps)
        self.window = periods / freq
        self.starts, self.ends = [], []
        time = 0.0
        for step in self.steps:
            if not step.settle > RAMP:
                raise MeasureError(f"settling of {step.settle:.3g} s is shorter than the source ramp")
            self.starts.append(time)
            time += step.settle + self.window
            self.ends.append(time)

        # The record starts a tenth of a period before the first window, or before history ahead
        # of it, so it holds it whole.
        self.record_start = max(self.ends[0] - self.window - history - 0.1 / freq, 0.0)
        self.stop = self.ends[-1]

    def pwl(self, value):
        """PWL points of one source: value(step) held over each step, ramped at its start."""
        points = [(0.0, value(self.steps[0]))]
        for start, end, step in zip(self.starts, self.ends, self.steps):
            if start > 0.0:
                points.append((start + RAMP, value(step)))
            points.append((end, value(step)))
        return " ".join(f"{time:.15e} {level:.12g}" for time, level in points)

    def write(self, path, sources, step_cap=STEP_CAP, extra=()):
        """The schedule include: one PWL voltage source per (name, node, value), extra lines and the time params."""
        lines = [f"{name} {node} 0 pwl({self.pwl(value)})" for name, node, value in sources] + list(extra)
        lines.append(f".param record_start={self.record_start:.15e} stop={self.stop:.15e} step_cap={step_cap:.6e}")
        Path(path).write_text("\n".join(lines) + "\n")


def drive(step):
    return peak_volts(step.pavail_dbm)


def deck_for_run(deck, params):
    """A bench deck with this run's corner header and cells, and its own includes made absolute."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        if line.startswith(".include ") and line.split()[1] not in ("schedule.sp", EPI_CHARGE):
            line = f".include {(deck.parent / line.split()[1]).resolve()}"
        if line != ".end":
            body.append(line)
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]

    # The last .param wins, so the corner's own values go in after the deck's defaults.
    corner = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([title] + header + body + corner + [".end", ""])


def corner_params(*names):
    """This run's corner values of the named params, from signoff's environment."""
    return {name: os.environ["SIGNOFF_" + name.upper()] for name in names}


def optional_params(*names):
    """The named params that this run sets, from signoff's environment; the deck's defaults stand for the rest."""
    return {name: os.environ["SIGNOFF_" + name.upper()] for name in names if "SIGNOFF_" + name.upper() in os.environ}


def listing_deck(deck_text, folder):
    """The deck without its control blocks, and without the includes that hold one, listing itself expanded."""
    body, control = [], False
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif word.startswith(".include ") and not control:
            included = Path(folder) / line.split()[1]
            if ".control" not in included.read_text().lower():
                body.append(line)
        elif word != ".end" and not control:
            body.append(line)
    return "\n".join(body + [".control", "listing expand", "quit", ".endc", ".end", ""])


def npn_models(folder, deck="run.sp"):
    """Full names of the npn13G2 models that ngspice builds from the deck in folder, one per instance."""
    folder = Path(folder)
    (folder / "listing.sp").write_text(listing_deck((folder / deck).read_text(), folder))
    done = subprocess.run(["ngspice", "-b", "listing.sp"], cwd=folder, capture_output=True, text=True)
    names = NPN_MODEL.findall(done.stdout)
    if done.returncode != 0 or not names:
        (folder / "listing.log").write_text(done.stdout + done.stderr)
        raise MeasureError(f"the expanded listing names no npn13G2 model, see {folder / 'listing.log'}")
    return names


def write_epi_charge(folder, names):
    """The control block that sets qco = 0 on each named npn13G2 model before the analysis."""
    lines = [".control"] + [f"altermod {name} qco=0" for name in names] + [".endc"]
    (Path(folder) / EPI_CHARGE).write_text("\n".join(lines) + "\n")


class Run:
    """One ngspice run of a stepped deck, started in its own folder, with qco = 0 on every npn13G2."""

    def __init__(self, folder, deck, params, schedule, sources, record, step_cap=STEP_CAP, extra=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        schedule.write(self.folder / "schedule.sp", sources, step_cap, extra)
        (self.folder / "run.sp").write_text(deck_for_run(deck, params))
        (self.folder / EPI_CHARGE).write_text("* written once the listing has named the models\n")
        self.models = npn_models(self.folder)
        write_epi_charge(self.folder, self.models)
        self.record = self.folder / record
        with open(self.folder / "run.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)

    def wait(self):
        """The path of the run's record, once ngspice has finished."""
        log = self.folder / "run.log"
        if self.process.wait() != 0 or not self.record.exists():
            raise MeasureError(f"ngspice failed, see {log}")
        if ALTERMOD_FAILED.search(log.read_text(errors="replace")):
            raise MeasureError(f"an npn13G2 model kept its qco, see {log}")
        return self.record

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run(folder, deck, params, schedule, sources, record, step_cap=STEP_CAP):
    """Run deck under ngspice in folder with the schedule; the path of its record."""
    return Run(folder, deck, params, schedule, sources, record, step_cap).wait()
