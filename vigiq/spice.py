"""ngspice runs for the command benches: decks in the run folder, logs read for every failure."""

import os
import re
import signal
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
# When gmin and source stepping both fail, ngspice takes the end of a short transient as the
# operating point, says so in a note and goes on: that state may drop .ic and leave weakly held
# nodes far from DC. It is never recovered, whatever stepping completed before it.
FALLBACK = re.compile(r"(?im)^\s*(?:note:\s*)?transient op started.*$")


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
    """The lines of an ngspice log that say the run failed, a fallback to a transient operating point first."""
    fallbacks = [f"{match.strip()}: gmin and source stepping failed" for match in FALLBACK.findall(log)]
    return fallbacks + [match.strip() for match in FAILURES.findall(RECOVERED.sub("", log))]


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


# Dot lines that an op pass leaves out of a deck: the analyses, what they save and their presets.
NOT_IN_OP_PASS = {".tran", ".ac", ".dc", ".op", ".noise", ".four", ".meas", ".measure", ".save", ".probe", ".ic", ".nodeset"}
NODE_VALUE = re.compile(r"(?m)^\s*([^\s=#()]+)\s*=\s*([-+0-9.eE]+)\s*$")
IC_NODE = re.compile(r"(?i)v\(\s*([^)\s]+)\s*\)\s*=")
END = re.compile(r"(?im)^\.end\s*$(?![\s\S]*^\.end\s*$)")


IC_VALUE = re.compile(r"(?i)v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)")
OP_IC = re.compile(r"(?i)op_ic\d+$")


def op_pass_deck(deck):
    """The deck's netlist with an op analysis that prints every node voltage in place of its own analyses.

    Each node that the deck's .ic sets is held there by a source through 1 ohm, as the
    transient's own operating point holds it, so that the op pass solves the same problem.
    """
    kept, held, control = [], [], False
    for line in deck.replace("\n+", " ").split("\n"):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        if word == ".ic" and not control:
            held += IC_VALUE.findall(line)
        if not (control or word in NOT_IN_OP_PASS or word == ".end"):
            kept.append(line)
        if word == ".endc":
            control = False
    # through 1 ohm, since two held nodes may be joined by a current meter
    sources = [line for index, (node, value) in enumerate(held)
               for line in (f"v_op_ic{index} op_ic{index} 0 dc {value}", f"r_op_ic{index} op_ic{index} {node} 1")]
    return "\n".join([*kept, *sources, ".control", "set num_threads=1", "op", "set numdgt=12", "print all", ".endc", ".end", ""])


def nodesets(log, deck, card=".nodeset"):
    """card lines (.nodeset or .ic) for the node voltages that an op pass printed, but for the nodes
    that deck's .ic sets.

    Branch currents and devices' internal nodes (names with #) are left out."""
    held = {node.lower() for line in deck.replace("\n+", " ").split("\n") if line.strip().lower().startswith(".ic")
            for node in IC_NODE.findall(line)}
    values = [(node, value) for node, value in NODE_VALUE.findall(log) if node.lower() not in held and not OP_IC.match(node)]
    if not values:
        raise SimulationError("the op pass printed no node voltages")
    return [f"{card} v({node})={value}" for node, value in values]


def without(deck, instances):
    """deck with the lines of the named instances left out."""
    names = {name.lower() for name in instances}
    return "\n".join(line for line in deck.split("\n") if not (line.split() and line.split()[0].lower() in names))


def run_from_op(folder, name, deck, minutes=60, command=("ngspice", "-b"), first=()):
    """Run deck from the node voltages of an op pass of the same netlist, given to it as .ic.

    The op pass (folder/name_op) solves the netlist with the deck's .ic nodes held by sources
    and without its analyses. Where the whole netlist defeats gmin and source stepping, first
    names instances that a pre-pass (folder/name_pre) leaves out, and its node voltages seed the
    op pass as .nodeset. The run then holds every node at the op pass's value (.ic) while it solves
    its own operating point, so it starts from the op pass's solution. Every pass fails on a
    fallback to a transient op, as any run does. The CPU time is every pass's.
    """
    if not END.search(deck):
        raise SimulationError(f"{name}: the deck has no .end line")

    def seeded(text, log, card=".nodeset"):
        return END.sub(lambda match: "\n".join([*nodesets(log, deck, card), match[0]]), text)

    passes = []
    operating = op_pass_deck(deck)
    if without(deck, first) != deck:
        passes.append(run(folder, f"{name}_pre", op_pass_deck(without(deck, first)), minutes, command))
        operating = seeded(operating, passes[-1].log)
    passes.append(run(folder, f"{name}_op", operating, minutes, command))
    # The run holds every node at the op pass's value while it solves its own operating point: at
    # slow the loop's settling deck failed every kind of stepping from the same values as .nodeset,
    # and converged by dynamic gmin stepping with them as .ic.
    result = run(folder, name, seeded(deck, passes[-1].log, ".ic"), minutes, command)
    return Result(result.log, sum(part.cpu_seconds for part in passes) + result.cpu_seconds, result.rows)


# Pipe-mode replies that mean a command did nothing. They are harmless in a deck's own
# control block, so only a session fails on them.
UNDONE = re.compile(r"(?im)^.*(?:no such command available|is not available or has zero length).*$")
MARK = "@@MARK"
BATCH_LINES = 20000


class Session:
    """One ngspice process in pipe mode, fed batches of commands on stdin.

    The deck is loaded once, so every run of the session sees the same mismatch draws.
    Each batch ends with an echo of MARK, and its output is read up to that line and
    scanned as run scans a log. A batch that prints more than `lines` lines is taken as
    a runaway. On any failure the process is killed, and the whole transcript is in
    folder/name.log either way.
    """

    def __init__(self, folder, name, minutes=60, lines=BATCH_LINES, command=("ngspice", "-p")):
        self.folder = Path(folder)
        self.name = name
        self.minutes = minutes
        self.lines = lines
        self.command = command
        self.log_path = self.folder / f"{name}.log"
        self.process = None
        self.cpu_seconds = 0.0
        self.batches = 0
        self.expired = threading.Event()
        self.timer = None
        self.transcript = None

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False

    @property
    def started(self):
        return self.process is not None

    def start(self, deck):
        """Write deck as folder/name.sp, start ngspice on it and read what the load printed."""
        if self.started:
            raise SimulationError(f"{self.name}: the session has already loaded a deck")
        (self.folder / f"{self.name}.sp").write_text(deck)
        progress(self.folder, f"{self.name}: loading")
        self.transcript = open(self.log_path, "w")
        self.process = subprocess.Popen([*self.command, f"{self.name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        with _LIVE_LOCK:
            _LIVE.add(self.process)

        def expire():
            self.expired.set()
            self.signal_kill()

        self.timer = threading.Timer(self.minutes * 60, expire)
        self.timer.daemon = True
        self.timer.start()
        return self.batch([])

    def batch(self, commands):
        """Send commands, then read their output up to the mark; raise on any failure in it."""
        if not self.started or self.transcript.closed:
            raise SimulationError(f"{self.name}: no ngspice process is running")
        self.batches += 1
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {MARK}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            self.fail("ngspice stopped reading its commands")
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.fail("ngspice ended before the batch did")
            self.transcript.write(line)
            if line.strip() == MARK:
                break
            output.append(line)
            if len(output) > self.lines:
                self.fail(f"the batch printed more than {self.lines} lines")
        self.transcript.flush()
        text = "".join(output)
        failures = failures_in(text) + [match.strip() for match in UNDONE.findall(text)]
        if failures:
            self.fail(failures[0])
        return text

    def fail(self, reason):
        self.kill()
        if self.expired.is_set():
            reason = f"ngspice ran past {self.minutes} minutes"
        raise SimulationError(f"{self.name}: {reason} (batch {self.batches}); see {self.log_path}")

    def close(self):
        """Quit ngspice, reap it and keep its CPU time; a failure in its last output still fails."""
        if not self.started or self.transcript.closed:
            return self.cpu_seconds
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        rest = self.process.stdout.read()
        self.transcript.write(rest)
        self.reap()
        failures = failures_in(rest)
        if self.expired.is_set():
            raise SimulationError(f"{self.name}: ngspice ran past {self.minutes} minutes; see {self.log_path}")
        if self.process.returncode != 0 or failures:
            raise SimulationError(f"{self.name}: ngspice failed on quitting "
                                  f"({failures[0] if failures else f'exit {self.process.returncode}'}); see {self.log_path}")
        return self.cpu_seconds

    def kill(self):
        if self.started and not self.transcript.closed:
            if self.process.returncode is None:
                self.signal_kill()
            self.reap()

    def signal_kill(self):
        # Popen.kill would poll, and so reap, the process before wait4 reads its CPU time.
        try:
            os.kill(self.process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def reap(self):
        if self.process.returncode is None:
            try:
                _, status, usage = os.wait4(self.process.pid, 0)
                self.process.returncode = os.waitstatus_to_exitcode(status)
                self.cpu_seconds = usage.ru_utime + usage.ru_stime
            except ChildProcessError:
                # stop_runs polls every live process, which may reap one that has just
                # ended; its CPU time is then lost.
                if self.process.returncode is None:
                    self.process.returncode = -signal.SIGKILL
        self.timer.cancel()
        with _LIVE_LOCK:
            _LIVE.discard(self.process)
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass
        self.transcript.close()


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
