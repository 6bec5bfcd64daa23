"""I/Q budget: each device's share of the lag errors, from deterministic shifts times the kit's mismatch sigmas."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vigiq import qvco
from vigiq.measure import MeasureError
from vigiq.spice import Corner, Pool, Session, SimulationError, progress, run, table

PAIRS = ("clk0", "clk90", "clk180", "clk270")

# Shifts well above the devices' sigmas, so that the change stands clear of the
# solver's own scatter, and small enough to stay linear.
VTH_SHIFT = 5e-3
RESISTANCE_SHIFT = 0.01
CAPACITANCE_SHIFT = 1e-15

# The kit's matching constants, as named in its global model file
MOS_CONSTANT = "sw_mm_vth0_{model}"
RESISTOR_BODY_CONSTANT = "sw_mm_sky130_fd_pr__res_high_po"
RESISTOR_HEAD_CONSTANT = "sw_mm_sky130_fd_pr__res_generic_po_head"
MIM_CONSTANT = "sw_mm_cmim"
RESISTOR_LENGTH_OFFSET = 0.247
RESISTOR_HEAD_WIDTH = 0.1558


@dataclass
class Probe:
    """One device (or one group of identical parallel devices) shifted alone.

    The circuit repeats every quarter turn (ip to qp to in to qn), so the same device a
    quarter turn on shifts the same lag errors one pair on. steps lists, in quarter
    turns from the probed one, every position where the device stands: four buffers and
    four tank nodes, but one receiver a tank, so the I receiver is the Q one a quarter
    turn back. copies counts identical devices in parallel at one position, each with
    its own draw; 0 takes every device that matches.
    """

    name: str
    cell: str
    instance: str
    kind: str
    pattern: tuple
    copies: int = 1
    steps: tuple = (0, 1, 2, 3)


def buffer_probe(name, device, kind="vth", copies=1):
    return Probe(name, "clk_buffer", "xbuf90", kind, ("name", device), copies)


def receiver_probe(name, device, kind="vth"):
    return Probe(name, "div_input", "xrxq", kind, ("name", device), steps=(0, -1))


def core_probe(name, ends, gate, model, copies=1):
    return Probe(name, "qvco_core", "", "vth", ("nets", frozenset(ends), gate, model), copies)


PROBES = [
    buffer_probe("buffer pair, straight, + input", "xin_ap"),
    buffer_probe("buffer pair, straight, - input", "xin_an"),
    buffer_probe("buffer pair, crossed, + input", "xin_bp"),
    buffer_probe("buffer pair, crossed, - input", "xin_bn"),
    buffer_probe("buffer tail select, straight", "xsel_a"),
    buffer_probe("buffer tail select, crossed", "xsel_b"),
    buffer_probe("buffer tail", "xtail"),
    buffer_probe("buffer reference diode", "xref_ndio"),
    buffer_probe("buffer reference mirror output", "xref_pout"),
    buffer_probe("buffer reference mirror diode", "xref_pdio"),
    buffer_probe("buffer reference sink", "xref_sink"),
    Probe("buffer load, + output", "clk_buffer", "xbuf90", "res", ("resistor", frozenset(("vdd", "outp"))), 0),
    Probe("buffer load, - output", "clk_buffer", "xbuf90", "res", ("resistor", frozenset(("vdd", "outn"))), 0),
    receiver_probe("receiver pair, + input", "xin_p"),
    receiver_probe("receiver pair, - input", "xin_n"),
    receiver_probe("receiver cascode, + side", "xcas_p"),
    receiver_probe("receiver load, + output", "xload_p", "res"),
    receiver_probe("receiver tail", "xtail"),
    receiver_probe("receiver reference sink", "xref_sink"),
    core_probe("nmos stack int", ("ip", "nm_ip"), "gn_in", "nfet_01v8_lvt"),
    core_probe("nmos stack mid", ("nm_ip", "ne_ip"), "gn_qp", "nfet_01v8_lvt"),
    core_probe("nmos stack ext", ("ne_ip", "nrail"), "gn_qn", "nfet_01v8_lvt"),
    core_probe("pmos stack int", ("ip", "pm_ip"), "gp_in", "pfet_01v8"),
    core_probe("pmos stack mid", ("pm_ip", "pe_ip"), "gp_qp", "pfet_01v8"),
    core_probe("pmos stack ext", ("pe_ip", "prail"), "gp_qn", "pfet_01v8"),
    core_probe("bank switch, bit 1", ("sa_i1", "sb_i1"), "band1", "nfet_01v8"),
    core_probe("bank switch, bit 2", ("sa_i2", "sb_i2"), "band2", "nfet_01v8"),
    core_probe("varactor cell, lower group", ("vss",), "vg_ip_lo", "pfet_01v8", copies=14),
    core_probe("varactor cell, upper group", ("vb_sd",), "vg_ip_hi", "pfet_01v8", copies=14),
    Probe("buffer output load capacitor, + side", "", "xload_clk90p", "cap", ("top",)),
    Probe("bank capacitors switched on, through the tank node", "", "ip", "tank", ("top",)),
]


# Netlist edits

def subckt_lines(text, cell):
    """The lines of subcircuit cell, from .subckt to .ends, with continuations joined."""
    lines = text.replace("\n+", " ").split("\n")
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise SimulationError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"subcircuit {cell} has no .ends")
    return lines[start:end + 1]


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def matches(words, pattern):
    """Whether an element line is the probed device."""
    if pattern[0] == "name":
        return words[0].lower() == pattern[1]
    if pattern[0] == "resistor":
        return (len(words) > 4 and words[4].lower().startswith("sky130_fd_pr__res_")
                and {words[1].lower(), words[2].lower()} == pattern[1])
    _, ends, gate, model = pattern
    return (words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() == f"sky130_fd_pr__{model}"
            and words[2].lower() == gate and {words[1].lower(), words[3].lower()} == ends)


def find_device(lines, pattern, copies=1):
    """The first of the devices that match, and their count: one by name, copies by nets (0: any number)."""
    found = [line for line in lines[1:-1] if line.split() and matches(line.split(), pattern)]
    wanted = 1 if pattern[0] == "name" else copies
    if not found or (wanted and len(found) != wanted):
        raise SimulationError(f"{len(found)} devices match {pattern}, not {wanted or 'one or more'}")
    return found[0], len(found)


def shifted_cell(lines, pattern, kind, new_name, copies=1):
    """A copy of a subcircuit, renamed, with the probed device shifted by a source or a series resistor."""
    device, count = find_device(lines, pattern, copies)
    words = device.split()
    edited = []
    for line in lines:
        if line is device:
            if kind == "vth":
                # the gate through a source: a threshold higher by VTH_SHIFT for an nfet, lower for a pfet
                edited += [" ".join([words[0], words[1], "gate_probe", *words[3:]]),
                           f"v_probe gate_probe {words[2]} dc {-VTH_SHIFT}"]
            elif kind == "res":
                edited += [" ".join([words[0], "end_probe", *words[2:]]), f"r_probe end_probe {words[1]} {{probe_ohms}}"]
            else:
                raise SimulationError(f"no shift of kind {kind} inside a cell")
        elif line is lines[0]:
            edited.append(" ".join([".subckt", new_name, *line.split()[2:]]))
        else:
            edited.append(line)
    return edited, device, count


# Kit matching constants and device sigmas

def kit_constants(header):
    """Matching constants from the global model file that the corner's header includes."""
    includes = re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', Path(header).read_text())
    found = [Path(path) for path in includes if Path(path).name == "models_global.spice"]
    if not found or not found[0].is_file():
        raise SimulationError(f"{header} includes no models_global.spice")
    text = found[0].read_text()
    constants = {}
    for name, value in re.findall(r"(?m)^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text):
        constants[name] = float(value)
    return constants


def nfet_factor(width, length):
    """The geometry factor that the kit's nfet_01v8 applies to its threshold shift, mismatch included."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def vth_sigma(model, width, length, constants):
    """Threshold sigma of one device, width and length in um, as the kit draws it.

    The kit's nfet_01v8 draws its mismatch inside the corner shift that the geometry
    factor scales. The other models add the draw after their factor, so theirs is plain.
    """
    key = MOS_CONSTANT.format(model=f"sky130_fd_pr__{model}")
    if key not in constants:
        raise SimulationError(f"the kit has no matching constant {key}")
    sigma = constants[key] / math.sqrt(width * length)
    return sigma * nfet_factor(width, length) if model == "nfet_01v8" else sigma


def mos_sigma(line, constants):
    words = line.split()
    values = parameters(words)
    return vth_sigma(words[5].lower().removeprefix("sky130_fd_pr__"), float(values["w"]), float(values["l"]), constants)


def resistor_sigma(line, constants, head_ohms, body_ohms_per_um):
    """Sigma of a high-poly resistor in ohms: body and head drawn apart, as the kit does."""
    values = parameters(line.split())
    width, length = float(values.get("w", 5.73)), float(values["l"])
    body = body_ohms_per_um * (length + RESISTOR_LENGTH_OFFSET)
    body_sigma = body * constants[RESISTOR_BODY_CONSTANT] / math.sqrt(width * (length + RESISTOR_LENGTH_OFFSET))
    head_sigma = head_ohms * constants[RESISTOR_HEAD_CONSTANT] / math.sqrt(width + RESISTOR_HEAD_WIDTH)
    return math.hypot(body_sigma, head_sigma), body + head_ohms


def mim_sigma(width, length, capacitance, constants):
    return capacitance * constants[MIM_CONSTANT] / math.sqrt(width * length)


# Rotation over the positions of a probed device

def expanded(shift, steps):
    """Lag-error shifts of the same device at each position, from the one probed."""
    shift = np.asarray(shift, dtype=float)
    if shift.shape != (4,):
        raise MeasureError("a lag-error shift has four pairs")
    return [np.roll(shift, step) for step in steps]


def pair_sigmas(rows):
    """rms of each pair's lag error, from per-unit shifts and sigmas of independent devices.

    rows holds (per-unit shift of the four lag errors at the probed position, sigma,
    copies, steps).
    """
    variance = np.zeros(4)
    for shift, sigma, copies, steps in rows:
        for rotated in expanded(shift, steps):
            variance += copies * (np.asarray(rotated) * sigma) ** 2
    return np.sqrt(variance)


# Bench

class Budget:
    def __init__(self, corner, code, vctrl, workers):
        self.corner = corner
        self.code = code
        self.vctrl = vctrl
        self.pool = Pool(workers)
        self.text = corner.netlist.read_text()
        self.constants = kit_constants(corner.header)
        self.cpu = 0.0

    def lines(self, name, netlist, replacements=(), extra=()):
        vctrl = ("* vctrl at the lock point through 5 kohm", f"v_vctrl vctrl_drive 0 dc {self.vctrl:.5f}",
                 "r_vctrl vctrl_drive vctrl 5k")
        circuit = qvco.circuit(self.corner, self.code, title=f"I/Q budget, {name}", vctrl=vctrl)
        circuit = [line.replace(str(self.corner.netlist), str(netlist)) for line in circuit]
        for old, new in replacements:
            circuit = [new if line.split()[:1] == [old] else line for line in circuit]
        return [*circuit, *extra, ".save " + " ".join(qvco.SAVED), ".options method=trap klu", ".control",
                "set num_threads=1", "set wr_singlescale", "set wr_vecnames", qvco.transient(qvco.SETTLED, qvco.STOP),
                *qvco.OUTPUTS, f"wrdata {name}.txt " + " ".join(qvco.COLUMNS), ".endc", ".end", ""]

    def simulate(self, name, lines):
        result = run(self.corner.folder, name, "\n".join(lines), minutes=20)
        self.cpu += result.cpu_seconds
        figures = qvco.figures(table(self.corner.folder / f"{name}.txt", ["time", *qvco.COLUMNS]))
        progress(self.corner.folder, f"{name}: " + ", ".join(f"{figures[f'lag_error_{pair}_deg']:+.4f}" for pair in PAIRS)
                 + f" deg, {result.cpu_seconds:.0f} s")
        return figures

    def probe_run(self, index, probe, resistor):
        name = f"probe_{index:02d}"
        if probe.kind in ("vth", "res"):
            lines = subckt_lines(self.text, probe.cell)
            cell = f"{probe.cell}_probe"
            edited, device, count = shifted_cell(lines, probe.pattern, probe.kind, cell, probe.copies)
            if probe.kind == "vth":
                sigma, unit, scale = mos_sigma(device, self.constants), VTH_SHIFT, 1e3
            else:
                sigma, ohms = resistor_sigma(device, self.constants, *resistor)
                unit, scale = RESISTANCE_SHIFT * ohms, 1.0
                edited = [line.replace("{probe_ohms}", f"{unit:.5g}") for line in edited]
            netlist = self.corner.folder / f"{name}.spice"
            if probe.instance:
                netlist.write_text(self.text + "\n" + "\n".join(edited) + "\n")
                top = [line for line in qvco.circuit(self.corner, self.code) if line.split()[:1] == [probe.instance]]
                if len(top) != 1:
                    raise SimulationError(f"the bench has no instance {probe.instance}")
                words = top[0].split()
                replacements = [(probe.instance, " ".join([*words[:-1], cell]))]
            else:
                netlist.write_text(self.edit_in_place(probe.cell, edited))
                replacements = []
            figures = self.simulate(name, self.lines(name, netlist, replacements))
            return figures, sigma * scale, unit * scale, count
        if probe.kind == "cap":
            capacitance = self.mim_capacitance(6.8, 6.8)
            sigma = mim_sigma(6.8, 6.8, capacitance, self.constants)
            extra = [f"c_probe {probe.instance.removeprefix('xload_')} vss {CAPACITANCE_SHIFT:.3e}"]
            figures = self.simulate(name, self.lines(name, self.corner.netlist, extra=extra))
            return figures, sigma * 1e15, CAPACITANCE_SHIFT * 1e15, 1
        if probe.kind == "tank":
            extra = [f"c_probe {probe.instance} vss {CAPACITANCE_SHIFT:.3e}"]
            figures = self.simulate(name, self.lines(name, self.corner.netlist, extra=extra))
            return figures, self.bank_sigma(), CAPACITANCE_SHIFT * 1e15, 1
        raise SimulationError(f"no probe of kind {probe.kind}")

    def edit_in_place(self, cell, edited):
        lines = self.text.replace("\n+", " ").split("\n")
        original = subckt_lines(self.text, cell)
        start = lines.index(original[0])
        renamed = [" ".join([".subckt", cell, *edited[0].split()[2:]]), *edited[1:]]
        return "\n".join([*lines[:start], *renamed, *lines[start + len(original):]]) + "\n"

    def passives(self):
        """Head and body of the 5.73 um high-poly resistor, and the MIM capacitance per area, at the corner."""
        deck = [f"* vigiq I/Q budget, passives at {self.corner.name}", f'.include "{self.corner.header}"', "",
                "v_short a 0 1", "xr_short a 0 0 sky130_fd_pr__res_high_po_5p73 l=4",
                "v_long b 0 1", "xr_long b 0 0 sky130_fd_pr__res_high_po_5p73 l=8",
                "v_cap c 0 dc 0 ac 1", "xc_probe c 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8",
                ".control", "set num_threads=1", "op", "let r_short = -1/i(v_short)", "let r_long = -1/i(v_long)",
                "print r_short", "print r_long",
                "ac lin 1 1meg 1meg", "let farads = imag(-i(v_cap)) / (2 * pi * 1e6)", "print farads", ".endc", ".end", ""]
        result = run(self.corner.folder, "passives", "\n".join(deck), minutes=5)
        self.cpu += result.cpu_seconds
        values = [float(value) for value in re.findall(r"(?m)^\s*r_(?:short|long)\s*=\s*([-+0-9.eE]+)", result.log)]
        farads = re.findall(r"(?m)^\s*farads\s*=\s*([-+0-9.eE]+)", result.log)
        if len(values) != 2 or len(farads) != 1:
            raise SimulationError("the passives run printed no resistances or capacitance")
        short, long = values
        per_um = (long - short) / 4.0
        head = short - per_um * (4.0 + RESISTOR_LENGTH_OFFSET)
        if not (per_um > 0 and head > 0):
            raise SimulationError(f"the resistor split came out as {head:.3g} ohm of head and {per_um:.3g} ohm/um")
        self.capacitance = float(farads[0])
        return head, per_um

    def mim_capacitance(self, width, length):
        """A MIM capacitor's value, scaled by area from the 6.8 um square of the passives run."""
        return self.capacitance * width * length / (6.8 * 6.8)

    def bank_sigma(self):
        """Sigma in fF of the bank capacitors that the code switches onto tank node ip.

        A bank capacitor whose switch is off sits in series with the switch's small drain
        capacitance, so its own mismatch barely reaches the tank and is left out.
        """
        variance = 0.0
        for line in subckt_lines(self.text, "qvco_core")[1:-1]:
            words = line.split()
            if len(words) < 4 or words[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
                continue
            ends = {words[1].lower(), words[2].lower()}
            bank = [end for end in ends if re.fullmatch(r"sa_i[0-3]", end)]
            if "ip" in ends and bank and (self.code >> int(bank[0][-1])) & 1:
                values = parameters(words)
                width, length = float(values["w"]), float(values["l"])
                variance += (mim_sigma(width, length, self.mim_capacitance(width, length), self.constants) * 1e15) ** 2
        return math.sqrt(variance)

    def measure(self, probes=PROBES):
        resistor = self.passives()
        self.pool.start("nominal", self.simulate, "nominal", self.lines("nominal", self.corner.netlist))
        for index, probe in enumerate(probes):
            self.pool.start(f"probe_{index:02d}", self.probe_run, index, probe, resistor)
        nominal = self.pool.result("nominal")
        base = np.array([nominal[f"lag_error_{pair}_deg"] for pair in PAIRS])
        rows = []
        for index, probe in enumerate(probes):
            figures, sigma, unit, count = self.pool.result(f"probe_{index:02d}")
            shifted = np.array([figures[f"lag_error_{pair}_deg"] for pair in PAIRS])
            rows.append((probe, (shifted - base) / unit, sigma, count))
        self.pool.finish()
        return nominal, base, rows


def report(corner, nominal, base, rows):
    """The budget table as text: each device's per-unit shift, sigma and rms share a pair."""
    lines = [f"I/Q budget at {corner.name}: band code {nominal.get('band_code', '')}, {nominal['frequency_ghz']:.4f} GHz, "
             f"tank {nominal['tank_amplitude_v']:.3f} V a node",
             "nominal lag errors (deg): " + ", ".join(f"{value:+.4f}" for value in base), "",
             "device | sigma | shift a unit at the probed position (deg) | copies x positions | rms a pair (deg)"]
    budget_rows = []
    for probe, per_unit, sigma, count in rows:
        share = pair_sigmas([(per_unit, sigma, count, probe.steps)])
        budget_rows.append((per_unit, sigma, count, probe.steps))
        unit = {"vth": "mV", "res": "ohm", "cap": "fF", "tank": "fF"}[probe.kind]
        lines.append(f"{probe.name} | {sigma:.3f} {unit} | " + ", ".join(f"{value:+.4f}" for value in per_unit)
                     + f" | {count} x {len(probe.steps)} | " + ", ".join(f"{value:.3f}" for value in share))
    total = pair_sigmas(budget_rows)
    lines += ["", "total rms a pair (deg): " + ", ".join(f"{value:.3f}" for value in total)]
    return "\n".join(lines), total


def main():
    """The budget at the corner's operating point, found by the controller's rules as the qvco bench finds it."""
    try:
        corner = Corner.from_environment()
        with Session(corner.folder, "calibration", minutes=30) as session:
            point = qvco.calibrate(session, qvco.bench_circuit, corner)
        progress(corner.folder, f"band {point.code}, lock at {point.vctrl:.4f} V, {session.cpu_seconds:.0f} s")
        budget = Budget(corner, point.code, point.vctrl, int(os.environ.get("BUDGET_WORKERS", "4")))
        nominal, base, rows = budget.measure()
    except (SimulationError, MeasureError) as error:
        print(f"iq_budget: {error}", file=sys.stderr)
        return 1
    nominal["band_code"] = point.code
    text, total = report(corner, nominal, base, rows)
    (corner.folder / "iq_budget.txt").write_text(text + "\n")
    print(text)
    print(f"lock_vctrl_v = {point.vctrl:.5f}")
    for pair, value in zip(PAIRS, total):
        print(f"budget_rms_{pair}_deg = {value:.4f}")
    print(f"cpu_seconds = {budget.cpu + session.cpu_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
