"""Shared pieces of the design-record scripts that drive signoff sim and write a document."""

import argparse
import re
import subprocess
from pathlib import Path

PRINTED = re.compile(r"^(\w+) = (\S+)$")


def sweep_at(code=8):
    """signoff sim options for the whole compression sweep at one code alone.

    Without them, the code rows' stress runs at codes 0 and 15 are made beside it.
    """
    return ["--at", f"code={code}", "--at", "stress=0"]


def options(description, jobs):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-j", "--jobs", type=int, default=jobs, help="runs side by side")
    parser.add_argument("--only", default="", help="run only what this regular expression matches by name")
    return parser


def commit():
    return subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()


def logged(command, log, commit):
    """Run a command and keep its commit, command line, exit and output in log; its exit status."""
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(f"commit {commit}\n$ {' '.join(command)}\nexit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.returncode


def printed(path):
    """The 'name = number' lines of a run's output; a word that is not a number is left out."""
    figures = {}
    if path.exists():
        for line in path.read_text().splitlines():
            match = PRINTED.match(line.strip())
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures
