"""Largest voltage across any two terminals of kit devices, from a flattened netlist and its waveforms."""

import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from vigiq.measure import MeasureError

# the kit's rating for its 1.8 V devices
RATING = 1.95
KIT_PREFIX = "sky130_fd_pr__"
GROUND = "0"


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    terminals: tuple


@dataclass(frozen=True)
class Stress:
    device: Device
    voltage: float
    pair: tuple
    time: float


def subcircuits(*paths):
    """Every subcircuit in the files, by lower-case name, as its ports and element lines."""
    found = {}
    for path in paths:
        text = Path(path).read_text().replace("\n+", " ")
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
            ports = [word for word in match[2].split() if "=" not in word]
            lines = [line for line in match[3].split("\n") if line.strip() and not line.lstrip().startswith("*")]
            found[match[1].lower()] = (ports, lines)
    return found


def nodes_and_model(line):
    """An instance line's nodes and the subcircuit or kit model it names."""
    words = line.split("$")[0].split()
    words = [word for word in words[1:] if "=" not in word]
    if not words:
        raise MeasureError(f"the instance line {line!r} names no model")
    return [word.lower() for word in words[:-1]], words[-1].lower()


def flatten(lines, library, prefix="", mapping=None, depth=0):
    """The kit devices under lines, each with the top-level or hierarchical node of every terminal."""
    if depth > 10:
        raise MeasureError("the subcircuits nest more than ten deep")
    mapping = mapping or {}
    devices = []
    for line in lines:
        if not line.split()[0].lower().startswith("x"):
            continue
        name = line.split()[0].lower()
        nodes, model = nodes_and_model(line)
        terminals = [mapping.get(node, node if node == GROUND or not prefix else prefix + node) for node in nodes]
        if model.startswith(KIT_PREFIX):
            devices.append(Device(prefix + name, model, tuple(terminals)))
            continue
        if model not in library:
            raise MeasureError(f"{prefix + name} names {model}, which no file defines")
        ports, body = library[model]
        if len(ports) != len(terminals):
            raise MeasureError(f"{prefix + name} has {len(terminals)} nodes for the {len(ports)} ports of {model}")
        devices += flatten(body, library, f"{prefix}{name}.", dict(zip((port.lower() for port in ports), terminals)),
                           depth + 1)
    return devices


def stresses(devices, waves, time):
    """Each device's largest voltage across a pair of its terminals, largest first.

    waves maps a node to its voltage over time; the ground node reads zero.
    """
    time = np.asarray(time, dtype=float)
    found = []
    for device in devices:
        best = None
        for first, second in combinations(sorted(set(device.terminals)), 2):
            try:
                difference = np.abs(voltage(waves, first, time) - voltage(waves, second, time))
            except KeyError as missing:
                raise MeasureError(f"{device.path}: node {missing} was not saved") from None
            index = int(np.argmax(difference))
            if best is None or difference[index] > best.voltage:
                best = Stress(device, float(difference[index]), (first, second), float(time[index]))
        if best is not None:
            found.append(best)
    return sorted(found, key=lambda stress: -stress.voltage)


def voltage(waves, node, time):
    if node == GROUND:
        return np.zeros_like(time)
    values = np.asarray(waves[node], dtype=float)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise MeasureError(f"node {node} has no finite waveform on the time axis")
    return values
