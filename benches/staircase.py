"""Drive schedules for the stepped-level decks, and one ngspice run of such a deck."""

import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError
from measure.model import SOURCE_OHM

# Sources move to a step's values over one ramp, well under a period's worth of settling.
RAMP = 20e-12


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

    def __init__(self, steps, freq, periods=10):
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

        # The record starts a tenth of a period before the first window, so it holds it whole.
        self.record_start = self.ends[0] - self.window - 0.1 / freq
        self.stop = self.ends[-1]

    def pwl(self, value):
        """PWL points of one source: value(step) held over each step, ramped at its start."""
        points = [(0.0, value(self.steps[0]))]
        for start, end, step in zip(self.starts, self.ends, self.steps):
            if start > 0.0:
                points.append((start + RAMP, value(step)))
            points.append((end, value(step)))
        return " ".join(f"{time:.15e} {level:.12g}" for time, level in points)

    def write(self, path, sources):
        """The schedule include: one PWL voltage source per (name, node, value) and the time params."""
        lines = [f"{name} {node} 0 pwl({self.pwl(value)})" for name, node, value in sources]
        lines.append(f".param record_start={self.record_start:.15e} stop={self.stop:.15e}")
        Path(path).write_text("\n".join(lines) + "\n")


def drive(step):
    return peak_volts(step.pavail_dbm)


def deck_for_run(deck, params):
    """A bench deck with this run's corner header and cells, and its own includes made absolute."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    title, body = lines[0], []
    for line in lines[1:]:
        if line.startswith(".include ") and line.split()[1] != "schedule.sp":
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


class Run:
    """One ngspice run of a stepped deck, started in its own folder."""

    def __init__(self, folder, deck, params, schedule, sources, record):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        schedule.write(self.folder / "schedule.sp", sources)
        (self.folder / "run.sp").write_text(deck_for_run(deck, params))
        self.record = self.folder / record
        with open(self.folder / "run.log", "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)

    def wait(self):
        """The path of the run's record, once ngspice has finished."""
        if self.process.wait() != 0 or not self.record.exists():
            raise MeasureError(f"ngspice failed, see {self.folder / 'run.log'}")
        return self.record

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run(folder, deck, params, schedule, sources, record):
    """Run deck under ngspice in folder with the schedule; the path of its record."""
    return Run(folder, deck, params, schedule, sources, record).wait()
