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

# Pipe-mode messages
# ngspice ends a failed analysis with "run simulation(s) aborted", or "simulation aborted" on resume.
SIMULATION_ABORTED = re.compile(r"simulation(\(s\))? aborted", re.IGNORECASE)
COMMAND_ERROR = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)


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

    def write(self, path, sources, step_cap=STEP_CAP):
        """The schedule include: one PWL voltage source per (name, node, value) and the time params."""
        lines = [f"{name} {node} 0 pwl({self.pwl(value)})" for name, node, value in sources]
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


def prepare(folder, deck_text, schedule, sources, step_cap):
    """Write a run's deck, schedule and epi-charge block into folder; the npn13G2 models it sets."""
    folder.mkdir(parents=True, exist_ok=True)
    schedule.write(folder / "schedule.sp", sources, step_cap)
    (folder / "run.sp").write_text(deck_text)
    (folder / EPI_CHARGE).write_text("* written once the listing has named the models\n")
    models = npn_models(folder)
    write_epi_charge(folder, models)
    return models


class Run:
    """One ngspice run of a stepped deck, started in its own folder, with qco = 0 on every npn13G2."""

    def __init__(self, folder, deck, params, schedule, sources, record, step_cap=STEP_CAP):
        self.folder = Path(folder)
        self.models = prepare(self.folder, deck_for_run(deck, params), schedule, sources, step_cap)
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


def without_include(deck_text, included):
    """A deck from deck_for_run without its one include of the file included."""
    line = f".include {Path(included).resolve()}"
    lines = deck_text.splitlines()
    if lines.count(line) != 1:
        raise MeasureError(f"the deck includes {included} {lines.count(line)} times, once expected")
    lines.remove(line)
    return "\n".join(lines) + "\n"


def record_commands(path):
    """The commands of a record deck's control block, those before its run and those after it."""
    commands, control = [], False
    for line in Path(path).read_text().splitlines():
        word = line.strip()
        if word.lower().startswith(".control"):
            control = True
        elif word.lower().startswith(".endc"):
            control = False
        elif control and word.startswith("+") and commands:
            commands[-1] += " " + word[1:].strip()
        elif control and word and not word.startswith("*"):
            commands.append(word)
    if commands.count("run") != 1:
        raise MeasureError(f"{path}: the control block holds {commands.count('run')} run commands, one expected")
    split = commands.index("run")
    return commands[:split], commands[split + 1:]


class LevelRun:
    """One ngspice run of a stepped deck, held in pipe mode and run on one level at a time.

    ngspice -p carries out a deck's control blocks as it loads it, so the deck goes without its
    record include. The record's commands come through the pipe instead: its settings ahead of
    the analysis, and its let and wrdata lines at every stop.
    """

    def __init__(self, folder, deck, record_deck, params, schedule, sources, record, step_cap=STEP_CAP):
        self.folder = Path(folder)
        deck_text = without_include(deck_for_run(deck, params), record_deck)
        self.models = prepare(self.folder, deck_text, schedule, sources, step_cap)
        self.record = self.folder / record
        self.log_path = self.folder / "run.log"

        # The run keeps every vector, without the record's saves. After a resume, ngspice 45
        # garbles the names of some saved currents, and the record's let lines then miss them.
        setup, self.readout = record_commands(record_deck)
        self.setup = [command for command in setup if not command.startswith("save ")]

        # ngspice
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "run.sp"],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        self.exchanges = 0
        self.started = False
        self.busy = False

        # The epi-charge block runs as the deck loads, so its altermod errors come back here.
        try:
            output = self.exchange(self.setup)
            if ALTERMOD_FAILED.search(output):
                raise MeasureError(f"an npn13G2 model kept its qco, see {self.log_path}")
            self.check(output)
        except MeasureError:
            self.stop()
            raise

    def exchange(self, commands):
        """Send commands, then an echo of a marker; ngspice's output up to the marker."""
        self.exchanges += 1
        marker = f"@exchange{self.exchanges}"
        self.busy = True
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands + [f"echo {marker}"]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError(f"ngspice failed, see {self.log_path}") from None

        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                self.busy = False
                return "".join(output)
            output.append(line)
        self.log.flush()
        raise MeasureError(f"ngspice failed, see {self.log_path}")

    def check(self, output):
        """Fail on any command error.

        ngspice carries on after one, and a let that fails keeps the vector of the last stop,
        which wrdata then writes beside longer ones.
        """
        if COMMAND_ERROR.search(output):
            raise MeasureError(f"ngspice reported an error, see {self.log_path}")

    def advance(self, end):
        """Run on to the first time point past end, and write the record; its path.

        end must be a breakpoint of the schedule, where ngspice puts a time point anyway, so that
        the stop leaves every time step as in a run without it.
        """
        self.record.unlink(missing_ok=True)
        stop = f"stop when time > {end:.15e}"
        commands = ["delete all", stop, "resume"] if self.started else [stop, "run"]
        self.started = True

        output = self.exchange(commands + self.readout)
        if SIMULATION_ABORTED.search(output):
            raise MeasureError(f"ngspice stopped before {end:.6g} s, see {self.log_path}")
        self.check(output)
        if not self.record.exists():
            raise MeasureError(f"ngspice wrote no record at {end:.6g} s, see {self.log_path}")
        return self.record

    def stop(self):
        """Quit ngspice between levels, or end it in the middle of one."""
        if self.process.poll() is None and self.busy:
            self.process.kill()
        elif self.process.poll() is None:
            self.process.stdin.write("quit\n")
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        self.process.stdout.close()
        self.process.wait()
        self.log.close()


def run(folder, deck, params, schedule, sources, record, step_cap=STEP_CAP):
    """Run deck under ngspice in folder with the schedule; the path of its record."""
    return Run(folder, deck, params, schedule, sources, record, step_cap).wait()
