"""Device rating bench: the largest voltage across two terminals of any 1.8 V device, over the oscillator's stress moments."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from itertools import combinations
from pathlib import Path

import numpy as np

from vigiq.measure import MeasureError
from vigiq.spice import ROOT, Corner, SimulationError, run, stop_runs
from vigiq import tuning
from vigiq.startup import BAND, KICK_CURRENT, KICK_TIME, KICK_WIDTH, MAX_STEP, WIRING, Bench

RATED = re.compile(r"(?i)^sky130_fd_pr__\w*[np]fet_01v8\w*$")
PMOS = re.compile(r"(?i)pfet")
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = tuple(combinations(range(len(TERMINALS)), 2))
GROUND = {"0", "gnd"}
RATING = 1.95
CORE = "xosc.xcore"
EXT_STACK = "xmp_ext_"
MONITOR = "spice/vctrl_monitor.spice"
SCHEMATIC_CORE = "spice/qvco_core.spice"
TOP_COUNT = 10
# The three configurations share the cores in CI, and there a 170 CPU s case took over 10 minutes.
RUN_MINUTES = 20
# ngspice runs at once, each on one thread; STRESS_WORKERS=1 runs the cases one after another.
# Three keep the longest case (the start at the enable code) the critical path.
WORKERS = 3

# bias enable edges, core off
# vcm ramps up over about 0.5 us and drains over several us. A worst peak in the last share of
# any run fails the bench, since the run would then be too short to show it.
BIAS_EDGE = 1e-9
BIAS_STOP = BIAS_EDGE + 4e-6
LATE_SHARE = 0.15
BIAS_MAX_STEP = 1e-9

# oscillator enable edges, steady swing between them
ENABLE_EDGE = 1e-9
STEADY = 56e-9
TAIL = 14e-9
EDGE_TIME = 50e-12
# The divider leaves reset once the tank has grown, so that its converters switch at full swing
# while the steady swing lasts, as when the loop runs.
DIVIDER_RELEASE = 21e-9
# A case whose swing still moves when en falls runs once more with the steady span this many
# times as long. Its late span stays that of the plain run.
LONGER_STEADY = 2
BANDS = (0, 15)
# Codes 0 and 15 start from the tuning bench's kick, near the final swing, because the lowest
# bands grow by only about 2 % a ns at slow from the start-up kick. The start-up kick itself
# runs at the controller's enable code with vctrl on the middle tap, as the start-up bench does.
# The swing counts as settled when its last two 4 ns spans before en falls agree this closely.
SWING_SPAN = 4e-9
SWING_TOLERANCE = 0.02
# A tank that ends under this peak-to-peak has not started.
STARTED_SWING = 0.1


# netlist

def logical_lines(text):
    """Element and dot lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError("a netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Every subcircuit in text as {name: (ports, element lines)}."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise SimulationError("an .ends closes no subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise SimulationError(f"subcircuit {current[0]} has no .ends")
    return found


def instance(line):
    """(name, nodes, cell) of a subcircuit call, None for any other line."""
    words = line.split()
    if not words or not words[0].startswith("x"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise SimulationError(f"the call {words[0]} names no cell")
    return words[0], positional[:-1], positional[-1]


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    nodes: tuple


def flatten(lines, library, prefix="", ports=None):
    """The rated devices under lines, with hierarchical names and node names as ngspice gives them."""
    ports = ports or {}

    def node(name):
        if name in GROUND:
            return "0"
        if name in ports:
            return ports[name]
        return f"{prefix}{name}"

    devices = []
    for line in lines:
        call = instance(line)
        if call is None:
            continue
        name, nodes, target = call
        path = f"{prefix}{name}"
        if target in library:
            inner_ports, inner_lines = library[target]
            if len(inner_ports) != len(nodes):
                raise SimulationError(f"{path} gives {len(nodes)} nodes to {target}, which has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, (node(word) for word in nodes)))
            devices += flatten(inner_lines, library, f"{path}.", mapping)
        elif RATED.match(target):
            if len(nodes) != len(TERMINALS):
                raise SimulationError(f"{path} is a {target} with {len(nodes)} terminals")
            devices.append(Device(path, target, tuple(node(word) for word in nodes)))
        elif not target.startswith("sky130_fd_pr__"):
            raise SimulationError(f"{path} calls {target}, which is neither a kit device nor a subcircuit of the deck")
    return devices


def device_key(model, nodes):
    """What identifies a transistor in a netlist whatever its name: model, gate, bulk and its two diffusions."""
    drain, gate, source, bulk = nodes
    return model, gate, bulk, tuple(sorted((drain, source)))


def schematic_names(extracted, schematic):
    """{extracted device name: [schematic names]}, matched by model and terminal nets.

    Merged fingers and parallel devices match several schematic names; a device that matches
    none is left out.
    """
    known = {}
    for line in schematic:
        call = instance(line)
        if call and RATED.match(call[2]) and len(call[1]) == len(TERMINALS):
            known.setdefault(device_key(call[2], call[1]), []).append(call[0])
    names = {}
    for line in extracted:
        call = instance(line)
        if call and RATED.match(call[2]) and len(call[1]) == len(TERMINALS):
            match = known.get(device_key(call[2], call[1]))
            if match:
                names[call[0]] = match
    return names


def label(path, aliases):
    """A device's path, with its schematic name where the extraction numbered it."""
    names = aliases.get(path)
    if not names or path.rsplit(".", 1)[-1] in names:
        return path
    more = f" and {len(names) - 1} more" if len(names) > 1 else ""
    return f"{path} ({names[0]}{more})"


def group(path, aliases):
    """A device's group: its parent's path and its schematic name without a trailing index."""
    parent, _, leaf = path.rpartition(".")
    names = aliases.get(path) or [leaf]
    base = re.sub(r"(_\d+)+$", "", leaf if leaf in names else names[0])
    return f"{parent}.{base}" if parent else base


def tap_fraction(lines, tap, top="top"):
    """Where tap sits on the monitor's ladder, as the share of the ladder's units between it and vss."""
    library = subcircuits("\n".join(lines))
    if "vctrl_monitor" not in library:
        raise SimulationError("the netlist has no vctrl_monitor")
    _, body = library["vctrl_monitor"]
    below = {}
    for line in body:
        call = instance(line)
        if call and call[2] == "vctrl_monitor_unit":
            upper, lower, _ = call[1]
            if upper in below:
                raise SimulationError(f"the monitor's ladder branches at {upper}")
            below[upper] = lower
    units = {}
    node, count = "vss", 0
    chain = {lower: upper for upper, lower in below.items()}
    if len(chain) != len(below):
        raise SimulationError("the monitor's ladder joins two units on one node")
    while node in chain:
        node = chain[node]
        count += 1
        units[node] = count
    if node != top or tap not in units:
        raise SimulationError(f"the monitor's ladder does not run from vss through {tap} to {top}")
    return units[tap] / count


def monitor_shares():
    """The vctrl monitor's low and high thresholds as shares of vdd, read from its ladder."""
    monitor = logical_lines((ROOT / MONITOR).read_text())
    return {"low": tap_fraction(monitor, "tap_low"), "high": tap_fraction(monitor, "tap_high")}


# waveforms

def read_raw(path):
    """A binary ngspice rawfile of real vectors as {name: values}, node voltages named without v()."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{Path(path).name} is not a binary rawfile")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) >= 3:
                names.append(words[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            listing = True
    if "complex" in fields.get("flags", "").lower():
        raise SimulationError(f"{Path(path).name} holds complex vectors")
    count, points = int(fields["no. variables"]), int(fields["no. points"])
    if len(names) != count:
        raise SimulationError(f"{Path(path).name} lists {len(names)} of its {count} vectors")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise SimulationError(f"{Path(path).name} holds {values.size} numbers for {points} points of {count} vectors")
    table = values.reshape(points, count)
    plain = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    return {name: table[:, index] for index, name in enumerate(plain)}


def terminal_peak(voltages):
    """(volts, pair, sample) of the largest voltage between any two of a device's terminals.

    voltages is four rows, drain, gate, source and bulk, over the same samples.
    """
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 2 or voltages.shape[0] != len(TERMINALS) or voltages.shape[1] < 1:
        raise MeasureError("a device's waveforms are four rows of equal length")
    if not np.all(np.isfinite(voltages)):
        raise MeasureError("a terminal voltage is not a number")
    across = np.abs(np.array([voltages[first] - voltages[second] for first, second in PAIRS]))
    pair, sample = np.unravel_index(np.argmax(across), across.shape)
    return float(across[pair, sample]), PAIRS[pair], int(sample)


def source_gate_peak(voltages):
    """(volts, sample) of the largest source-gate voltage of a pmos, its source being the higher diffusion."""
    voltages = np.asarray(voltages, dtype=float)
    if voltages.ndim != 2 or voltages.shape[0] != len(TERMINALS):
        raise MeasureError("a device's waveforms are four rows of equal length")
    drain, gate, source, _ = voltages
    across = np.maximum(drain, source) - gate
    sample = int(np.argmax(across))
    return float(across[sample]), sample


def pair_name(pair):
    return "-".join(TERMINALS[index] for index in pair)


def swing_drift(time, tank, end, span=SWING_SPAN):
    """Relative change of the tank's peak-to-peak between the two spans of length span before end."""
    late = (time > end - span) & (time <= end)
    early = (time > end - 2 * span) & (time <= end - span)
    if np.count_nonzero(late) < 2 or np.count_nonzero(early) < 2:
        raise MeasureError("the swing needs samples in both spans before the edge")
    last, before = float(np.ptp(tank[late])), float(np.ptp(tank[early]))
    if last <= 0:
        raise MeasureError("the tank does not swing before en falls")
    return last, (last - before) / last


# bench

@dataclass(frozen=True)
class Case:
    name: str
    moment: str
    band: int = BAND
    threshold: str = ""
    strong: bool = True
    bias_falls: bool = False
    longer: int = 1

    @property
    def run_name(self):
        return self.name if self.longer == 1 else f"{self.name}_longer"

    @property
    def disable_edge(self):
        return ENABLE_EDGE + STEADY * self.longer

    @property
    def stop(self):
        return self.disable_edge + TAIL if self.threshold else BIAS_STOP

    @property
    def late_from(self):
        """The time after which a worst peak means that the run ended too soon."""
        if not self.threshold:
            return (1 - LATE_SHARE) * BIAS_STOP
        return self.stop - LATE_SHARE * (ENABLE_EDGE + STEADY + TAIL)


CASES = (Case("bias_rise", "en_bias rising, core off"),
         Case("bias_fall", "en_bias falling, core off"),
         Case("start", "en rising from the start-up kick, steady swing, en falling", BAND, "middle", False),
         *(Case(f"band{band}_{threshold}", "en rising, steady swing, en falling", band, threshold)
           for band in BANDS for threshold in ("low", "high")),
         Case("fall_together", "en rising, steady swing, en and en_bias falling together", BAND, "middle",
              bias_falls=True))


class Stress:
    def __init__(self, corner):
        self.corner = corner
        self.bench = Bench(corner)
        netlist = corner.netlist.read_text()
        wiring = "\n".join((ROOT / path).read_text() for path in WIRING)
        self.library = subcircuits(netlist + "\n" + wiring)
        self.thresholds = {**monitor_shares(), "middle": 0.5}
        self.cpu = {}

    def aliases(self):
        """Schematic names of the core's devices, for an extracted core whose devices are numbered."""
        if "qvco_core" not in self.library:
            raise SimulationError("the netlist has no qvco_core")
        _, extracted = self.library["qvco_core"]
        _, schematic = subcircuits((ROOT / SCHEMATIC_CORE).read_text())["qvco_core"]
        return {f"{CORE}.{name}": names for name, names in schematic_names(extracted, schematic).items()}

    def devices(self, lines):
        return flatten([line.lower() for line in lines], self.library)

    @staticmethod
    def drive(lines, name, points):
        """lines with the source v_name replaced by a piecewise-linear one through points."""
        source = f"v_{name} "
        found = [index for index, line in enumerate(lines) if line.startswith(source)]
        if len(found) != 1:
            raise SimulationError(f"the start-up circuit has no single source v_{name}")
        words = lines[found[0]].split()
        wave = " ".join(f"{moment:.4e} {value:.4f}" for moment, value in points)
        return [*lines[:found[0]], f"{words[0]} {words[1]} {words[2]} pwl({wave})", *lines[found[0] + 1:]]

    def circuit(self, case):
        vdd = self.corner.vdd
        bits = {f"band{index}": case.band >> index & 1 for index in range(4)}
        if case.name == "bias_rise":
            return self.bench.circuit({"en_bias": BIAS_EDGE}, levels={**bits, "en_osc": 0, "en_rot": 0})
        if case.name == "bias_fall":
            lines = self.bench.circuit({}, levels={**bits, "en_osc": 0, "en_rot": 0})
            return self.drive(lines, "en_bias", [(0, vdd), (BIAS_EDGE, vdd), (BIAS_EDGE + EDGE_TIME, 0)])
        lines = self.bench.circuit({}, levels={**bits, "en_osc": 0})
        falling = [(case.disable_edge, vdd), (case.disable_edge + EDGE_TIME, 0)]
        lines = self.drive(lines, "en_osc", [(0, 0), (ENABLE_EDGE, 0), (ENABLE_EDGE + EDGE_TIME, vdd), *falling])
        if case.bias_falls:
            lines = self.drive(lines, "en_bias", [(0, vdd), *falling])
        lines = self.drive(lines, "div_rst", [(0, vdd), (DIVIDER_RELEASE, vdd), (DIVIDER_RELEASE + EDGE_TIME, 0)])
        lines = self.drive(lines, "vctrl", [(0, self.thresholds[case.threshold] * vdd)])
        if case.strong:
            return lines + tuning.kicks(KICK_TIME)
        return lines + [f"ik_i ip in pulse(0 {KICK_CURRENT:.4e} {KICK_TIME:.4e} 20p 20p {KICK_WIDTH:.4e} 1)",
                        f"ik_q qp qn pulse(0 {KICK_CURRENT:.4e} {KICK_TIME:.4e} 20p 20p {KICK_WIDTH:.4e} 1)"]

    def deck(self, case, lines, nodes):
        step = MAX_STEP if case.threshold else BIAS_MAX_STEP
        includes = [self.corner.header, self.corner.netlist, *(ROOT / path for path in WIRING)]
        saves = [".save " + " ".join(f"v({node})" for node in nodes[index:index + 20])
                 for index in range(0, len(nodes), 20)]
        analysis = [".options method=trap klu", *saves, ".control", "set num_threads=1", "set filetype=binary",
                    f"tran 1p {case.stop:.4e} 0 {step:.4e}", f"write {case.run_name}.raw", ".endc"]
        return "\n".join([f"* vigiq stress bench, {case.name}: {case.moment}",
                          *(f'.include "{path}"' for path in includes), "", *lines, "", *analysis, ".end", ""])

    def simulate(self, case):
        lines = self.circuit(case)
        devices = self.devices(lines)
        nodes = sorted({node for device in devices for node in device.nodes} - {"0"} | {"ip", "in"})
        result = run(self.corner.folder, case.run_name, self.deck(case, lines, nodes), minutes=RUN_MINUTES)
        self.cpu[case.run_name] = result.cpu_seconds
        raw = self.corner.folder / f"{case.run_name}.raw"
        waves = read_raw(raw)
        # A rawfile holds some 25 MB, so it goes once it is read.
        raw.unlink()
        return devices, waves

    def measure(self, case):
        """A case's figures; a swing still moving when en falls reruns it once with a longer steady span."""
        found = self.measure_once(case)
        if case.longer == 1 and "drift" in found and found["swing"] >= STARTED_SWING \
                and abs(found["drift"]) > SWING_TOLERANCE:
            longer = self.measure_once(replace(case, longer=LONGER_STEADY))
            longer["plain_drift"] = found["drift"]
            return longer
        return found

    def measure_once(self, case):
        devices, waves = self.simulate(case)
        time = waves["time"]
        if time.size < 2 or np.any(np.diff(time) < 0):
            raise SimulationError(f"{case.name}: the run has no rising time axis")
        zero = np.zeros_like(time)
        missing = sorted({node for device in devices for node in device.nodes if node != "0" and node not in waves})
        if missing:
            raise SimulationError(f"{case.name}: the rawfile lacks {', '.join(missing[:5])}")
        peaks = {}
        ext = {}
        for device in devices:
            voltages = np.array([zero if node == "0" else waves[node] for node in device.nodes])
            volts, pair, sample = terminal_peak(voltages)
            peaks[device.path] = (volts, pair, float(time[sample]))
            if device.path.startswith(f"{CORE}.") and PMOS.search(device.model):
                ext[device.path] = source_gate_peak(voltages)
        found = dict(case=case, peaks=peaks, ext={path: (volts, float(time[sample]))
                                                  for path, (volts, sample) in ext.items()},
                     stop=float(time[-1]))
        if case.threshold:
            tank = waves["ip"] - waves["in"]
            found["swing"], found["drift"] = swing_drift(time, tank, case.disable_edge)
        return found


def workers():
    """The bench's own number of ngspice runs at once; signoff's OMP_NUM_THREADS=1 is ngspice's
    thread count, and would run the eight cases one after another (about 15 minutes at the
    crossings, past the bench's limit)."""
    try:
        count = int(os.environ.get("STRESS_WORKERS", WORKERS))
    except ValueError:
        raise SimulationError(f"STRESS_WORKERS must be a whole number, not {os.environ['STRESS_WORKERS']!r}")
    if not 1 <= count <= WORKERS:
        raise SimulationError(f"STRESS_WORKERS must be 1 to {WORKERS}, not {count}")
    return count


def ranked(results, labels):
    """Each device's worst over the cases, largest first: (volts, label, pair, case, time)."""
    worst = {}
    for result in results:
        for path, (volts, pair, moment) in result["peaks"].items():
            if path not in worst or volts > worst[path][0]:
                worst[path] = (volts, labels(path), pair, result["case"].name, moment)
    return sorted(worst.values(), key=lambda row: -row[0])


def main():
    try:
        corner = Corner.from_environment()
        stress = Stress(corner)
        aliases = stress.aliases()
        ext_devices = {path for path, names in aliases.items() if all(name.startswith(EXT_STACK) for name in names)}
        if not ext_devices:
            raise SimulationError(f"no device of the core matches the schematic's {EXT_STACK}* stack devices")
        with ThreadPoolExecutor(max_workers=min(workers(), len(CASES))) as pool:
            futures = [pool.submit(stress.measure, case) for case in CASES]
            try:
                results = [future.result() for future in futures]
            except BaseException:
                for future in futures:
                    future.cancel()
                stop_runs()
                raise
        for result in results:
            if not ext_devices <= set(result["ext"]):
                raise SimulationError(f"{result['case'].name}: the flattened netlist lacks a pmos ext stack device")
    except (SimulationError, MeasureError, OSError) as error:
        print(f"stress bench failed: {error}", file=sys.stderr)
        return 1

    paths = {path for result in results for path in result["peaks"]}
    named = {path: label(path, aliases) for path in paths}
    rows = ranked(results, named.get)

    vdd = corner.vdd
    print(f"corner {corner.name}, vdd {vdd:.2f} V, {len(paths)} devices of 1.8 V, rating {RATING:.2f} V, "
          f"{min(workers(), len(CASES))} ngspice run(s) at a time")
    for result in results:
        case = result["case"]
        top = max(result["peaks"], key=lambda path: result["peaks"][path][0])
        volts, pair, moment = result["peaks"][top]
        setting = "" if not case.threshold else (f", band {case.band}, vctrl {stress.thresholds[case.threshold] * vdd:.3f} V "
                                                  f"({case.threshold} {'tap' if case.threshold == 'middle' else 'threshold'})")
        swing = "" if "swing" not in result else (f", tank swing {result['swing']:.3f} V peak to peak, "
                                                  f"{result['drift'] * 100:+.1f} % over the last {SWING_SPAN * 1e9:.0f} ns")
        if "plain_drift" in result:
            swing += (f" (en falling at {case.disable_edge * 1e9:.0f} ns; the plain run's swing still moved "
                      f"{result['plain_drift'] * 100:+.1f} %)")
        print(f"case {case.name}: {case.moment}{setting}{swing}; worst {named[top]} {pair_name(pair)} "
              f"{volts:.3f} V at {moment * 1e9:.2f} ns")
    volts, name, pair, case, moment = rows[0]
    print(f"worst device: {name}, {pair_name(pair)}, {volts:.3f} V, case {case}, at {moment * 1e9:.2f} ns")
    over = {}
    for path in sorted(paths):
        volts, case = max((result["peaks"][path][0], result["case"].name) for result in results)
        if volts > RATING:
            count, peak, worst_case = over.get(group(path, aliases), (0, 0.0, ""))
            over[group(path, aliases)] = (count + 1, *max((peak, worst_case), (volts, case)))
    print(f"devices above {RATING:.2f} V: {sum(count for count, _, _ in over.values())}, by group:")
    for name, (count, peak, case) in sorted(over.items(), key=lambda item: -item[1][1]):
        print(f"  {name}: {count} device(s), up to {peak:.3f} V in case {case}")
    print("top ten devices:")
    for volts, name, pair, case, moment in rows[:TOP_COUNT]:
        print(f"  {volts:.3f} V  {name}  {pair_name(pair)}  case {case} at {moment * 1e9:.2f} ns")
    ext_rows = [(volts, path, result["case"].name, moment) for result in results
                for path, (volts, moment) in result["ext"].items() if path in ext_devices]
    ext_volts, ext_path, ext_case, ext_moment = max(ext_rows)
    print(f"pmos ext stack, largest source-gate: {named[ext_path]}, {ext_volts:.3f} V, case {ext_case}, "
          f"at {ext_moment * 1e9:.2f} ns")
    for name, seconds in stress.cpu.items():
        print(f"cpu seconds, {name}: {seconds:.1f}")
    print(f"cpu seconds in all: {sum(stress.cpu.values()):.1f}")

    failures = []
    for result in results:
        moment = max(result["peaks"].values())[2]
        if moment > result["case"].late_from:
            failures.append(f"{result['case'].name}: the worst device peaks at {moment * 1e9:.1f} ns, "
                            f"after {result['case'].late_from * 1e9:.2f} ns, so the run may end before its peak")
        if "swing" in result and result["swing"] < STARTED_SWING:
            # A code that cannot hold an oscillation stresses nothing beyond its enable edges,
            # which the run covers, so the case stands; the weak start is an item of its own.
            print(f"case {result['case'].name}: the tank swing was {result['swing'] * 1e3:.0f} mV peak to peak "
                  "when en fell; this code does not oscillate here, and its figures are those of the enable "
                  "edges and the decaying kick")
        elif "drift" in result and abs(result["drift"]) > SWING_TOLERANCE:
            failures.append(f"{result['case'].name}: the tank swing still moved {result['drift'] * 100:+.1f} % "
                            "before en fell, so the steady swing was not reached")
    for failure in failures:
        print(f"stress bench failed: {failure}", file=sys.stderr)
    if failures:
        return 1
    print(f"max_v = {rows[0][0]:.4f}")
    print(f"ext_source_gate_v = {ext_volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
