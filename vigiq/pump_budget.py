"""Pump offset budget: each device group's share of UP less DN, of the dummy's offset and of the loop's correction."""

import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from vigiq.iq_budget import kit_constants, parameters, subckt_lines, vth_sigma
from vigiq.measure import MeasureError
from vigiq.pump_match import MARGIN, mismatch_pct, trim_levels
from vigiq.spice import Corner, Pool, SimulationError, progress, run

# Well inside the linear range: the integrator's input then moves the dummy by a few mV. The
# deck's tight reltol keeps the smallest shares above the solver's scatter.
VTH_SHIFT = 2e-3
# the largest share of UP less DN, and the widest correction
CODES = (0, 31)
POINTS = ("bottom", "top")
# off while the pump idles with en high, so their thresholds cannot move the figures
IDLE_OFF = ("xsu", "xsd", "xmt_off")
UNIT_DEVICES = ("xpm", "xpc", "xnm", "xnc")
UNIT_WIDTHS = {"wp": 7.5, "wn": 3.0}
UNIT_MODELS = {"xpm": ("pfet_01v8", "wp", 0.5), "xpc": ("pfet_01v8", "wp", 0.25),
               "xnm": ("nfet_01v8", "wn", 0.5), "xnc": ("nfet_01v8", "wn", 0.25)}
FIGURES = ("up", "dn", "dummy", "sink", "match")
SHOWN = 12


@dataclass
class Group:
    """Devices of one role, shifted together: count identical devices, each with its own draw.

    A path that the netlist writes as several devices in parallel (m on a kit device, n on a
    unit) counts as that many: shifting it shifts them all, and the kit draws it with
    1/sqrt(mult) of one device's sigma.
    """

    name: str
    paths: list
    model: str
    sigma: float
    counts: list = field(default_factory=list)

    def count(self, paths):
        """How many devices the given paths of this group stand for."""
        return sum(self.counts[self.paths.index(path)] if self.counts else 1 for path in paths)


def leg_side(instance):
    """Base or companion units, and the trim bit of the leg (None for the fixed legs)."""
    match = re.fullmatch(r"x(u|c)(b|\d)(_\d+)?", instance)
    if not match:
        raise SimulationError(f"{instance} is not a unit leg's instance")
    return ("base" if match[1] == "u" else "companion"), (None if match[2] == "b" else int(match[2]))


def leg_on(instance, code):
    side, bit = leg_side(instance)
    if side == "companion" and not code >> 4 & 1:
        return False
    return bit is None or bool(code >> bit & 1)


def device_groups(text, constants):
    """Every FET of the pump that can move the figures, grouped by role.

    The units of one size form one group for each of their four devices, and each pump
    shifts only its code's legs that are on, which all carry the same current.
    """
    groups = {}

    def add(name, path, model, sigma, count):
        group = groups.setdefault(name, Group(name, [], model, sigma))
        if group.model != model or not math.isclose(group.sigma, sigma, rel_tol=1e-9):
            raise SimulationError(f"{'.'.join(path)} differs from the rest of group {name}")
        group.paths.append(path)
        group.counts.append(count)

    for line in subckt_lines(text, "charge_pump")[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or words[0].lower() in IDLE_OFF:
            continue
        instance = words[0].lower()
        cell = next((word.lower() for word in words[1:] if "=" not in word and word.lower().startswith(("sky130_fd_pr__", "charge_pump"))), "")
        values = parameters(words)
        if cell == "charge_pump_unit":
            widths = {key: float(values.get(key, default)) for key, default in UNIT_WIDTHS.items()}
            side, _ = leg_side(instance)
            units = parallel(values, "n", instance)
            for device in UNIT_DEVICES:
                model, width_key, length = UNIT_MODELS[device]
                add(f"{side} units.{device}", (instance, device), model, vth_sigma(model, widths[width_key], length, constants), units)
        elif cell.startswith("sky130_fd_pr__") and "fet" in cell:
            model = cell.removeprefix("sky130_fd_pr__")
            add(re.sub(r"_\d+$", "", instance), (instance,), model, vth_sigma(model, float(values["w"]), float(values["l"]), constants),
                parallel(values, "m", instance))
    return list(groups.values())


def parallel(values, key, instance):
    """The number of devices in parallel that one netlist line writes; m and mult must agree."""
    count = values.get(key, "1")
    if not re.fullmatch(r"[1-9]\d*", str(count)):
        raise SimulationError(f"{instance}: {key}={count} is not a whole number of devices")
    if key == "m" and values.get("mult", count) != count:
        raise SimulationError(f"{instance}: m={count} and mult={values['mult']} differ, so the kit would draw its mismatch for another count")
    return int(count)


def active(group, code):
    """The group's devices that carry current at this code."""
    if not group.name.endswith(UNIT_DEVICES):
        return group.paths
    return [path for path in group.paths if leg_on(path[0], code)]


def device_path(instance, path, model):
    return "@m." + ".".join((instance, *path)) + f".msky130_fd_pr__{model}[delvto]"


def instances(corner):
    """One pump for each code and point, each with out held by its own source."""
    volts = {"bottom": MARGIN, "top": corner.vdd - MARGIN}
    return [(f"xcp_c{code}_{point}", code, point, volts[point]) for code in CODES for point in POINTS]


def probes(name):
    return {"up": f"@m.{name}.xsud.msky130_fd_pr__pfet_01v8[id]", "dn": f"@m.{name}.xsdd.msky130_fd_pr__nfet_01v8[id]",
            "dummy": f"v({name}.dummy)", "sink": f"@m.{name}.xmt_sink.msky130_fd_pr__nfet_01v8[id]",
            "match": f"v({name}.match)"}


def deck(corner, groups, pump):
    name, code, point, volts = pump
    trims = [f"t{k}" for k in range(5)]
    lines = [f"* vigiq pump offset budget at {corner.name}, trim {code}, out at the {point}", f'.include "{corner.header}"',
             f'.include "{corner.netlist}"', "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "v_en_bias en_bias 0 {vdd}",
             "xbias en_bias vbn ibias vbgn vbgp vcm vdd vss bias", "",
             "* idle, both currents into the dummy",
             "v_up up 0 0", "v_upb upb 0 {vdd}", "v_dn dn 0 0", "v_dnb dnb 0 {vdd}", f"v_out out 0 {volts:.4f}",
             *(f"v_{net} {net} 0 {{{level}*vdd}}" for net, level in zip(trims, trim_levels(code).values())),
             f"{name} up upb dn dnb out ibias {' '.join(trims)} vdd vdd vss charge_pump", "",
             # A 2 mV shift moves the current by a few parts in 1e4, which the default reltol
             # of 1e-3 leaves as scatter between operating points.
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"]
    shown = " ".join(probes(name).values())
    control = [".control", "set num_threads=1", "op", "echo budget_run nominal", f"print {shown}"]
    for index, group in enumerate(groups):
        devices = [device_path(name, path, group.model) for path in active(group, code)]
        if not devices:
            continue
        control += ["", f"* {group.name}"]
        # Each op opens a plot of its own, where the vectors of the last one are out of reach,
        # so every value is read and written back within one plot.
        for device in devices:
            control += [f"let shifted = {device} + {VTH_SHIFT}", f"alter {device} = shifted"]
        control += ["op", f"echo budget_run {index}", f"print {shown}"]
        for device in devices:
            control += [f"let restored = {device} - {VTH_SHIFT}", f"alter {device} = restored"]
    return "\n".join([*lines, "", *control, ".endc", ".end", ""])


def read_runs(log, name, labels):
    """The printed figures of every run: the nominal run, then one for each group that the pump holds."""
    blocks = re.split(r"(?m)^budget_run\s+(\S+)\s*$", log)
    found = {}
    for label, text in zip(blocks[1::2], blocks[2::2]):
        values = {}
        for figure, probe in probes(name).items():
            match = re.search(rf"(?m)^{re.escape(probe)}\s*=\s*([-+0-9.eE]+)", text)
            if not match:
                raise SimulationError(f"budget run {label} printed no {probe}")
            values[figure] = float(match[1])
        found[label] = values
    missing = [label for label in ["nominal", *labels] if label not in found]
    if missing:
        raise SimulationError(f"{name}: the budget deck did not reach run {missing[0]}")
    return found


def figures(values, volts):
    return {"mismatch": float(mismatch_pct(values["up"], values["dn"])), "dummy": (values["dummy"] - volts) * 1e3,
            "sink": values["sink"] * 1e6, "match": values["match"]}


def shares(runs, groups, pump):
    """Each group's rms share of every figure at one pump, from its shift and the devices' own draws."""
    _, code, _, volts = pump
    base = figures(runs["nominal"], volts)
    table = {}
    for index, group in enumerate(groups):
        count = group.count(active(group, code))
        if not count:
            continue
        shifted = figures(runs[str(index)], volts)
        scale = group.sigma / VTH_SHIFT / math.sqrt(count)
        table[group.name] = {key: abs(shifted[key] - base[key]) * scale for key in base}
    total = {key: math.sqrt(sum(share[key] ** 2 for share in table.values())) for key in base}
    return base, table, total


def report(corner, groups, pumps, results):
    """The budget as text: the 3-sigma bounds at every pump, then the largest shares at the worst one."""
    lines = [f"Pump offset budget at {corner.name}, {corner.vdd:.2f} V, {corner.temp:g} C, from the kit's threshold mismatch "
             f"of {len(groups)} device groups, each device shifted by {VTH_SHIFT * 1e3:g} mV", "",
             "| Code | out (V) | UP less DN (%) | dummy less out (mV) | sink (uA) | match (V) |",
             "|---|---|---|---|---|---|"]
    for name, code, point, volts in pumps:
        base, _, total = results[name]
        lines.append(f"| {code} | {volts:.3f} | {base['mismatch']:+.3f} ± {3 * total['mismatch']:.3f} "
                     f"| {base['dummy']:+.2f} ± {3 * total['dummy']:.2f} "
                     f"| {base['sink']:.1f} ± {3 * total['sink']:.1f} | {base['match']:.3f} ± {3 * total['match']:.3f} |")
    worst, code, point, _ = max(pumps, key=lambda pump: results[pump[0]][2]["mismatch"])
    table = results[worst][1]
    lines += ["", f"The bounds are 3 sigma. The largest rms shares of UP less DN are at code {code} with out at the {point}:", "",
              "| Group | Devices | Sigma a device (mV) | UP less DN (%) | dummy less out (mV) | sink (uA) |",
              "|---|---|---|---|---|---|"]
    ranked = sorted(table, key=lambda group: -table[group]["mismatch"])
    sigmas = {group.name: (group.sigma, group.count(active(group, code))) for group in groups}
    for group in ranked[:SHOWN]:
        share = table[group]
        sigma, count = sigmas[group]
        lines.append(f"| {group} | {count} | {sigma * 1e3:.2f} | {share['mismatch']:.3f} "
                     f"| {share['dummy']:.3f} | {share['sink']:.2f} |")
    return "\n".join(lines)


def simulate(corner, groups, pump):
    name, code = pump[:2]
    labels = [str(index) for index, group in enumerate(groups) if active(group, code)]
    result = run(corner.folder, f"budget_{name}", deck(corner, groups, pump), minutes=30)
    progress(corner.folder, f"budget_{name}: {result.cpu_seconds:.0f} s")
    return shares(read_runs(result.log, name, labels), groups, pump), result.cpu_seconds


def main():
    try:
        corner = Corner.from_environment()
        groups = device_groups(corner.netlist.read_text(), kit_constants(corner.header))
        pumps = instances(corner)
        pool = Pool(int(os.environ.get("BUDGET_WORKERS", "1")))
        for pump in pumps:
            pool.start(pump[0], simulate, corner, groups, pump)
        results, cpu = {}, 0.0
        for pump in pumps:
            results[pump[0]], seconds = pool.result(pump[0])
            cpu += seconds
        pool.finish()
    except (SimulationError, MeasureError) as error:
        print(f"pump_budget: {error}", file=sys.stderr)
        return 1
    text = report(corner, groups, pumps, results)
    (corner.folder / "pump_budget.txt").write_text(text + "\n")
    print(text)
    bounds = {name: (base, total) for name, (base, _, total) in results.items()}
    print(f"budget_mismatch_3sigma_pct = {max(abs(base['mismatch']) + 3 * total['mismatch'] for base, total in bounds.values()):.4f}")
    print(f"budget_offset_3sigma_mv = {max(abs(base['dummy']) + 3 * total['dummy'] for base, total in bounds.values()):.4f}")
    print(f"budget_sink_low_ua = {min(base['sink'] - 3 * total['sink'] for base, total in bounds.values()):.3f}")
    print(f"budget_match_high_v = {max(base['match'] + 3 * total['match'] for base, total in bounds.values()):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
