"""Merge the parallel fingers of Magic's extraction into one multi-finger device each.

Magic writes every finger of a generated transistor as a device of its own, which makes the
extracted core about three times as many MOSFETs as the schematic and the benches about four
times slower. Fingers that share all four nets, the model and the length are the same
transistor, so they are written back as one device with the summed width, nf = the number of
fingers, and the junction areas and perimeters summed on each net. Capacitors, resistors and
the parasitic capacitance are copied as they are.

MOS varactors (source and drain on one net) keep one device a finger. The kit's model shifts
the threshold with each instance's total width and gives each instance its own body network,
so one 100 um device tunes the tank about a quarter less than ten 10 um ones. Magic lists each
such finger's own diffusion as its drain and puts the rest of the net's diffusion, the net's tap
rings included, on one finger's source, where it would stand as a junction to the varactor's
well (vctrl). Each finger gets its own drain share for its source too.

    python3 layout/merge_fingers.py build/extracted/qvco_core.spice build/layout/qvco_core.pex.spice
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{text} is not a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOSFET line, or None."""
    match = MOS.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = {key: number(value) for key, value in PARAMETER.findall(rest)}
    missing = [key for key in NEEDED if key not in parameters]
    if missing:
        raise MergeError(f"{name} lacks {', '.join(missing)}")
    if parameters.get("nf", 1) != 1 or parameters.get("m", 1) != 1:
        raise MergeError(f"{name} is already a multi-finger or multiplied device")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """The netlist lines with parallel fingers merged; the first finger's name is kept."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if drain == source:
            continue
        key = (model, gate, bulk, parameters["l"], parameters["w"]) + tuple(sorted((drain, source)))
        if key not in groups:
            groups[key] = {"index": index, "name": name, "drain": drain, "source": source, "fingers": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["area"][drain] += parameters["ad"]
        group["perimeter"][drain] += parameters["pd"]
        group["area"][source] += parameters["as"]
        group["perimeter"][source] += parameters["ps"]

    merged = {}
    for key in order:
        model, gate, bulk, length, width = key[:5]
        group = groups[key]
        drain, source = group["drain"], group["source"]
        fingers = group["fingers"]
        area_d, area_s = group["area"][drain], group["area"][source]
        perimeter_d, perimeter_s = group["perimeter"][drain], group["perimeter"][source]
        merged[group["index"]] = (
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"ad={area_d:.6g} pd={perimeter_d:.6g} as={area_s:.6g} ps={perimeter_s:.6g} "
            f"w={width * fingers:.6g} l={length:.6g} nf={fingers}"
        )

    out = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if index in merged:
            out.append(merged[index])
        elif device is None:
            out.append(line)
        elif device[1] == device[3]:
            name, drain, gate, source, bulk, model, parameters = device
            extra = " ".join(f"{key}={parameters[key]:.6g}" for key in parameters if key not in NEEDED)
            out.append(f"{name} {drain} {gate} {source} {bulk} {model} ad={parameters['ad']:.6g} pd={parameters['pd']:.6g} "
                       f"as={parameters['ad']:.6g} ps={parameters['pd']:.6g} w={parameters['w']:.6g} l={parameters['l']:.6g}"
                       + (f" {extra}" if extra else ""))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.startswith(".subckt") for line in lines) or not any(parse_mos(line) for line in lines):
        print(f"{argv[1]} holds no subcircuit with transistors", file=sys.stderr)
        return 1
    out = merge(lines)
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in out if MOS.match(line))
    with open(argv[2], "w") as handle:
        handle.write("* written by layout/merge_fingers.py from Magic's extraction\n")
        handle.write("\n".join(out) + "\n")
    print(f"{before} fingers merged into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
