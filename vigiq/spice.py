"""ngspice runs for the command benches: decks in the run folder, logs read for every failure."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice says these and may still exit 0.
FAILURES = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*|"
                      r"fatal.*|.*no such vector.*|.*could not find a valid modelname.*|.*unable to find definition.*)$")
# A singular matrix met while source stepping finds the operating point is recovered when the
# stepping completes, so such a block is left out of the scan; a failed stepping still shows.
RECOVERED = re.compile(r"(?ims)^\s*Note: Starting source stepping\s*$(?:(?!Note: Starting source stepping).)*?"
                       r"^\s*Note: Source stepping completed\s*$")
ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")


class SimulationError(RuntimeError):
    """ngspice did not give a complete, clean result."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("run this through signoff: " + ", ".join(missing) + " not set")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        return corner


@dataclass
class Result:
    log: str
    cpu_seconds: float
    rows: int


def progress(folder, text):
    """A line on stderr and in the run folder's progress.log, for whoever watches a long bench."""
    print(text, file=sys.stderr, flush=True)
    with open(Path(folder) / "progress.log", "a") as log:
        log.write(text + "\n")


def failures_in(log):
    """The lines of an ngspice log that say the run failed."""
    return [match.strip() for match in FAILURES.findall(RECOVERED.sub("", log))]


def run(folder, name, deck, minutes=60):
    """Run deck as folder/name.sp; raise on any failure that the log shows."""
    folder = Path(folder)
    path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    progress(folder, f"{name}: running")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    failures = failures_in(log)
    if done.returncode != 0 or failures:
        raise SimulationError(f"{name}: ngspice failed ({failures[0] if failures else f'exit {done.returncode}'}); see {log_path}")
    rows = [int(count) for count in ROWS.findall(log)]
    return Result(log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), sum(rows))


def measures(log, names):
    """The values of `name = number` lines; every name must be there, and a number."""
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s", log + "\n")
        if not matches:
            raise SimulationError(f"the measure {name} is missing or failed")
        found[name] = float(matches[-1])
    return found


def table(path, columns):
    """A wrdata table written with wr_singlescale and wr_vecnames, as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [column for column in columns if column not in names]
    if missing:
        raise SimulationError(f"{path.name} lacks {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name} has {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {column: data[:, names.index(column)] for column in columns}


def body(path, name):
    """The element lines of subcircuit name in path, with its ports, for use at the top of a deck."""
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$\n(.*?)^\.ends", text)
    if not match:
        raise SimulationError(f"{path} has no subcircuit {name}")
    ports = match[1].split()
    lines = [line for line in match[2].split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines
