"""ngspice runs for the command benches: decks in the run folder, logs read for every failure."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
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


_PROGRESS = threading.Lock()
_LIVE = set()
_LIVE_LOCK = threading.Lock()


def progress(folder, text):
    """A line on stderr and in the run folder's progress.log, for whoever watches a long bench."""
    with _PROGRESS:
        print(text, file=sys.stderr, flush=True)
        with open(Path(folder) / "progress.log", "a") as log:
            log.write(text + "\n")


def failures_in(log):
    """The lines of an ngspice log that say the run failed."""
    return [match.strip() for match in FAILURES.findall(RECOVERED.sub("", log))]


def run(folder, name, deck, minutes=60, command=("ngspice", "-b")):
    """Run deck as folder/name.sp; raise on any failure that the log shows.

    The CPU time is the run's own, read when it is reaped, so that it stays right while
    other runs of the same bench go on beside it.
    """
    folder = Path(folder)
    path, log_path, error_path = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.stderr"
    path.write_text(deck)
    progress(folder, f"{name}: running")
    with open(log_path, "w") as out, open(error_path, "w") as err:
        process = subprocess.Popen([*command, path.name], cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    with _LIVE_LOCK:
        _LIVE.add(process)
    expired = threading.Event()

    def expire():
        expired.set()
        process.kill()

    timer = threading.Timer(minutes * 60, expire)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
        with _LIVE_LOCK:
            _LIVE.discard(process)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text() + error_path.read_text()
    log_path.write_text(log)
    error_path.unlink()
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    failures = failures_in(log)
    if process.returncode != 0 or failures:
        raise SimulationError(f"{name}: ngspice failed ({failures[0] if failures else f'exit {process.returncode}'}); see {log_path}")
    rows = [int(count) for count in ROWS.findall(log)]
    return Result(log, usage.ru_utime + usage.ru_stime, sum(rows))


def stop_runs():
    """Kill every run of this process that is still going."""
    with _LIVE_LOCK:
        processes = list(_LIVE)
    for process in processes:
        if process.poll() is None:
            process.kill()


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


class Pool:
    """A few runs at once, each read back by its own key.

    Results depend only on the keys that the caller asks for, never on which run ends
    first. Any failed run fails the next read, named by its key, and the runs still
    going are killed.
    """

    def __init__(self, workers=3):
        self.executor = ThreadPoolExecutor(max_workers=workers)
        self.futures = {}

    def start(self, key, function, *arguments):
        if key not in self.futures:
            self.futures[key] = self.executor.submit(_named, key, function, arguments)
        return self.futures[key]

    def started(self, key):
        return key in self.futures

    def busy(self):
        return sum(1 for future in self.futures.values() if not future.done())

    def result(self, key):
        if key not in self.futures:
            raise SimulationError(f"{key} was never started")
        wanted = self.futures[key]
        while True:
            self.check()
            if wanted.done():
                return wanted.result()
            wait([future for future in self.futures.values() if not future.done()], return_when=FIRST_COMPLETED)

    def check(self):
        """Raise the first failure among the runs that have ended, in the order they were started."""
        for future in list(self.futures.values()):
            if future.done() and not future.cancelled() and future.exception() is not None:
                self.close()
                raise future.exception()

    def finish(self):
        """Wait for every run, then shut the workers down."""
        for key in list(self.futures):
            self.result(key)
        self.executor.shutdown()

    def close(self):
        self.executor.shutdown(wait=False, cancel_futures=True)
        stop_runs()


def _named(key, function, arguments):
    try:
        return function(*arguments)
    except Exception as error:
        if str(error).startswith(f"{key}:"):
            raise
        try:
            renamed = type(error)(f"{key}: {error}")
        except Exception:
            renamed = SimulationError(f"{key}: {error}")
        raise renamed from error
