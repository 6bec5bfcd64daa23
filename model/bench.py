"""Block runs that feed the loop model at one corner: tuning, vctrl load, pump, filter and noise."""

import math
import re
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from functools import partial

import numpy as np
from scipy import optimize

from model import isf, rules
from vigiq import measure
from vigiq.spice import ROOT, SimulationError, body, measures, run, table

TOP = "spice/vigiq.spice"
WIRING = ["spice/qvco.spice"]
OSCILLATOR_BLOCKS = {"bias", "qvco", "clk_buffer", "div_input"}
CLOCK_OUTPUTS = ["clk0p", "clk0n", "clk90p", "clk90n", "clk180p", "clk180n", "clk270p", "clk270n"]
RECEIVER_OUTPUTS = ["divck_p", "divck_n", "qck_p", "qck_n"]
TANK = ["ip", "in", "qp", "qn"]
GATES = ["gn_ip", "gn_in", "gn_qp", "gn_qn", "gp_ip", "gp_in", "gp_qp", "gp_qn", "nrail"]
F_TARGET = rules.REF_HZ * rules.RATIO

# ngspice runs at once, each on one thread
WORKERS = 3

# oscillator runs
STEP = 1.25e-12
SETTLE = 8e-9
FREQUENCY_STEP = 5e-12
RUN_TIME = 8e-9
LONG_RUN_TIME = 16e-9
SETTLE_TOLERANCE = 1.5e-3
WINDOW = 1.0e-9
TUNING_DELTA = 0.05
BIAS_DELTA = 0.05

# charge kicks, 10 fC each, 1 ns apart
KICKS_PER_TANK = 20
KICK_GAP = 1e-9
KICK_CURRENT = 1.25e-3
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
KICK_CHARGE = KICK_CURRENT * (KICK_FLAT + KICK_RISE)
# varactor gate network
VARACTOR_GROUPS = {"lo": "vb_lo", "hi": "vb_hi"}
VARACTOR_SWEEP = "dec 10 1e5 1e8"
VARACTOR_DELTA = 0.1
# Each group's gain comes from its own pair of settled runs, so the sum agrees with the
# lock point's Kvco only as well as the C-V curve is straight over 0.1 V.
VARACTOR_GAIN_TOLERANCE = 0.25
# One R and C stand for both groups' gate networks, whose taps differ, so the fit
# misses the AC run by about 1 % and no tighter bound holds at every corner.
VARACTOR_FIT_TOLERANCE = 0.02

KICKED = ["ip", "qp"]
KICK_VECTORS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vcm)", "v(vbgn)", "v(vbgp)", *(f"v(xosc.xcore.{net})" for net in GATES)]
BIAS_POINTS = 32
BIAS_NODES = {"vcm": "vcm", "vbgn": "xosc.xcore.gn_ip", "vbgp": "xosc.xcore.gp_ip"}
NOISE_SWEEP = "dec 1 1e4 1e10"
EDGE_WHITE_AT = 1e9
# The poly resistors' own distributed capacitance, which the lumped fit lacks, leaves up to
# 12 % at 10 to 100 MHz at the slow corner with R1 at 12 kohm, far above the loop's crossover.
FIT_TOLERANCE = 0.15
WHITE_AT = 4e9

# The pump current is smooth over its window, so 22 steps read it at the lock point to 1e-5.
PUMP_SWEEP_STEPS = 22


def block_of(line):
    words = line.split()
    return words[-1] if words and words[0].lower().startswith("x") else None


def gather(tasks, workers=1):
    """Results of independent measurements (name: callable), in the order of tasks, at most workers at a time.

    The first failure cancels what has not started and waits for what has. The failure
    raised is the first in the order of tasks, so the message does not depend on timing.
    """
    names = list(tasks)
    if workers <= 1:
        results = {}
        for name in names:
            try:
                results[name] = tasks[name]()
            except (SimulationError, ValueError) as error:
                raise named_error(name, error) from error
        return results
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(tasks[name]) for name in names}
        wait(futures.values(), return_when=FIRST_EXCEPTION)
        for future in futures.values():
            future.cancel()
    for name in names:
        future = futures[name]
        if future.cancelled():
            continue
        error = future.exception()
        if isinstance(error, (SimulationError, ValueError)):
            raise named_error(name, error) from error
        if error is not None:
            raise error
    return {name: futures[name].result() for name in names}


def named_error(name, error):
    text = str(error)
    return SimulationError(text if text.startswith(name) else f"{name}: {text}")


class Runs:
    """Decks for one corner, each run once, with its CPU time kept."""

    def __init__(self, corner, workers=1):
        self.corner = corner
        self.workers = workers
        _, self.top = body(ROOT / TOP, "vigiq")
        self.cpu = {}
        self.tunings = {}

    def run(self, name, title, lines, includes=(), minutes=30, netlist=None):
        paths = [self.corner.header, netlist or self.corner.netlist, *(ROOT / path for path in includes)]
        deck = "\n".join([f"* vigiq model bench, {title}", *(f'.include "{path}"' for path in paths), "", *lines, ".end", ""])
        result = run(self.corner.folder, name, deck, minutes=minutes)
        self.cpu[name] = result.cpu_seconds
        return result

    def gather(self, tasks):
        return gather(tasks, self.workers)

    # oscillator with its loads

    def oscillator(self, renames=None):
        """Bias, QVCO, four buffers into 100 fF a side and both div_input copies, from the top level."""
        kept = [line for line in self.top if block_of(line) in OSCILLATOR_BLOCKS]
        if renames:
            kept = [self.rename(line, renames) if block_of(line) == "bias" else line for line in kept]
        nets = {word for line in kept for word in line.split()[1:-1]}
        wires = [line for line in self.top if not block_of(line) and line.split()[1] in nets]
        loads = [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in CLOCK_OUTPUTS]
        # The receivers' cascodes hide their next stage, so the divider's clock pair and
        # the rotation detector stand as about 10 fF a side.
        loads += [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2" for net in RECEIVER_OUTPUTS]
        return kept + wires + loads

    @staticmethod
    def rename(line, renames):
        words = line.split()
        return " ".join([words[0], *(renames.get(word, word) for word in words[1:-1]), words[-1]])

    def controls(self, code):
        levels = {f"band{bit}": (code >> bit) & 1 for bit in range(4)} | {"swap": 0, "en_bias": 1, "en_osc": 1}
        lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
        for name, level in levels.items():
            lines += [f"v_{name} {name}_drive 0 dc {{{level}*vdd}}", f"r_{name} {name}_drive {name} 1k"]
        return lines

    def transient(self, name, title, code, volts, stop, vectors, extra=(), renames=None, step=STEP, netlist=None):
        """One oscillator run at a fixed vctrl (driven through 10 ohm), from kicks on both tanks."""
        # Both tanks are kicked near their final swing, Q a quarter period after I, so that
        # every run settles within a few nanoseconds even at the weakest band.
        lines = [*self.oscillator(renames), *self.controls(code), f"v_vctrl vctrl_drive 0 dc {volts:.5f}",
                 "r_vctrl vctrl_drive vctrl 10", *extra, "i_start_i ip in pulse(0 12m 20p 10p 10p 40p 1)",
                 "i_start_q qp qn pulse(0 12m 80p 10p 10p 40p 1)",
                 ".options method=trap klu", ".save " + " ".join(vectors), f".tran {step / 2:.3e} {stop:.5e} 0 {step:.3e}",
                 ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {name}.txt " + " ".join(vectors), ".endc"]
        self.run(name, title, lines, WIRING, netlist=netlist)
        return table(self.corner.folder / f"{name}.txt", ["time", *vectors])

    @staticmethod
    def frequency(waves, stop):
        swing = waves["v(ip)"] - waves["v(in)"]
        inside = (waves["time"] > stop - WINDOW) & (waves["time"] <= stop)
        if np.ptp(swing[inside]) < 0.2:
            raise SimulationError(f"the oscillator swings {np.ptp(swing[inside]):.3f} V differential before {stop * 1e9:.2f} ns")
        return measure.frequency(waves["time"][inside], swing[inside], 0.0, skip=0)

    def settled_frequency(self, name, title, code, volts, extra=(), renames=None, netlist=None):
        """Frequency over the last WINDOW of a run at vctrl = volts, run longer when the window before it differs."""
        for stop, suffix in ((RUN_TIME, ""), (LONG_RUN_TIME, "_long")):
            waves = self.transient(name + suffix, title, code, volts, stop, ["v(ip)", "v(in)"], extra, renames, FREQUENCY_STEP,
                                   netlist)
            last, before = self.frequency(waves, stop), self.frequency(waves, stop - WINDOW)
            if abs(last - before) < SETTLE_TOLERANCE * last:
                return last
        raise SimulationError(f"{name}: the frequency moved from {before / 1e9:.4f} to {last / 1e9:.4f} GHz over the last "
                              f"nanosecond of {LONG_RUN_TIME * 1e9:.0f} ns")

    # band search and calibration by the controller's rules

    def tap_volts(self, tap):
        return rules.TAPS[tap] * self.corner.vdd

    def band_frequency(self, code):
        if code not in self.tunings:
            frequency = self.settled_frequency(f"band_{code}", f"band {code} at the middle tap", code, self.tap_volts("mid"))
            self.tunings[code] = frequency
        return self.tunings[code]

    def band_frequencies(self, codes):
        missing = [code for code in codes if code not in self.tunings]
        found = self.gather({f"band_{code}": partial(self.settled_frequency, f"band_{code}", f"band {code} at the middle tap", code,
                                                     self.tap_volts("mid")) for code in missing})
        for code in missing:
            self.tunings[code] = found[f"band_{code}"]

    def band_search(self):
        def count(code):
            return round(rules.ideal_count(self.band_frequency(code), rules.BAND_COUNT_CYCLES))

        # the rule always counts both end codes and then the middle one
        self.band_frequencies([0, rules.BAND_CODES - 1, rules.BAND_CODES // 2])
        result = rules.band_search(count)
        if not result.ok:
            raise SimulationError(f"band search ended {result.outcome} at code {result.code}")
        return result

    def tuning_curve(self, code, residual):
        """Frequencies at the three taps, the calibration's delta and trim, the lock point and Kvco there."""
        taps = ["low", "mid", "high"]
        frequencies = {"mid": self.band_frequency(code)}
        found = self.gather({f"tap_{tap}": partial(self.settled_frequency, f"tap_{tap}", f"{tap} tap at code {code}", code,
                                                   self.tap_volts(tap)) for tap in ("low", "high")})
        frequencies |= {tap: found[f"tap_{tap}"] for tap in ("low", "high")}
        hertz = [frequencies[tap] for tap in taps]
        lower, upper = rules.gain_taps(residual)
        counts = {tap: round(rules.ideal_count(frequencies[tap], rules.GAIN_COUNT_CYCLES)) for tap in (lower, upper)}
        delta = counts[upper] - counts[lower]
        trim = rules.trim_code(delta)
        if trim is None:
            raise SimulationError(f"the calibration's count difference is {delta}, below {rules.GAIN_DELTA_MIN}")
        chord = (frequencies[upper] - frequencies[lower]) / (self.tap_volts(upper) - self.tap_volts(lower))
        volts = np.array([self.tap_volts(tap) for tap in taps])
        fit = np.polyfit(volts, np.array(hertz) - F_TARGET, 2)
        roots = np.roots(fit)
        roots = roots[np.isreal(roots)].real
        if roots.size == 0:
            raise SimulationError(f"the tuning curve at code {code} does not reach {F_TARGET / 1e9:.2f} GHz")
        lock = float(roots[np.argmin(np.abs(roots - volts[1]))])
        if not 0.35 <= lock <= self.corner.vdd - 0.35:
            raise SimulationError(f"the lock point {lock:.3f} V lies outside the pump's window")
        return {"frequencies": frequencies, "delta": delta, "trim": trim, "chord": chord, "lock": lock, "fit": fit}

    def lock_tasks(self, code, lock):
        """Runs either side of the lock point, each from its own operating point.

        The varactor gates are biased through resistors with a time constant of tens of
        nanoseconds, so a vctrl step inside one run would read a slope that has not settled.
        """
        return {"lock_low": partial(self.settled_frequency, "lock_low", f"lock point less {TUNING_DELTA} V", code, lock - TUNING_DELTA),
                "lock_high": partial(self.settled_frequency, "lock_high", f"lock point plus {TUNING_DELTA} V", code, lock + TUNING_DELTA)}

    @staticmethod
    def lock_point(found):
        f_low, f_high = found["lock_low"], found["lock_high"]
        return {"slope": (f_high - f_low) / (2 * TUNING_DELTA), "f_low": f_low, "f_high": f_high}

    def varactor_tasks(self, code, lock):
        """AC run on vctrl, and runs with each varactor group's bias tap raised by VARACTOR_DELTA."""
        tasks = {"vctrl_ac": partial(self.vctrl_ac, code, lock)}
        for group in VARACTOR_GROUPS:
            tasks[f"varactor_{group}"] = partial(self.settled_frequency, f"varactor_{group}", f"{group} varactor tap raised", code,
                                                 lock, netlist=self.shifted_tap(group))
        return tasks

    def vctrl_ac(self, code, lock):
        """Admittance into vctrl and each group's transfer from vctrl to the voltage across it, from the operating point."""
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"ac {VARACTOR_SWEEP}",
                   "let y_re = real(-i(v_vctrl))", "let y_im = imag(-i(v_vctrl))"]
        columns = ["y_re", "y_im"]
        for group in VARACTOR_GROUPS:
            gates = " + ".join(f"v(xosc.xcore.vg_{node}_{group})" for node in TANK)
            control += [f"let t_{group} = 1 - ({gates}) / {len(TANK)}", f"let t_{group}_re = real(t_{group})",
                        f"let t_{group}_im = imag(t_{group})"]
            columns += [f"t_{group}_re", f"t_{group}_im"]
        control += ["wrdata vctrl_ac.txt " + " ".join(columns), ".endc"]
        circuit = [*self.oscillator(), *self.controls(code), f"v_vctrl vctrl 0 dc {lock:.5f} ac 1", *control]
        self.run("vctrl_ac", "vctrl admittance and varactor transfer", circuit, WIRING)
        waves = table(self.corner.folder / "vctrl_ac.txt", ["frequency", *columns])
        return {"frequency": waves["frequency"], "admittance": waves["y_re"] + 1j * waves["y_im"],
                **{group: waves[f"t_{group}_re"] + 1j * waves[f"t_{group}_im"] for group in VARACTOR_GROUPS}}

    def shifted_tap(self, group):
        """A copy of the netlist whose qvco_core feeds one varactor group's gate resistors from its tap plus VARACTOR_DELTA.

        The gate resistors are found by their nets, one from the tap to each tank's vg net,
        because an extracted core renumbers its devices and may list a resistor's ends either way.
        """
        tap = VARACTOR_GROUPS[group]
        wanted = {f"vg_{node}_{group}" for node in TANK}
        moved = []

        def shift(words, line):
            if not is_resistor(words):
                return line
            ends = [word.lower() for word in words[1:3]]
            if tap in ends and set(ends) & wanted:
                moved.extend(end for end in ends if end in wanted)
                return " ".join([words[0], *(f"{tap}_shift" if end == tap else end for end in ends), *words[3:]])
            return line

        lines = self.edited_cell("qvco_core", shift, [f"v_{tap}_shift {tap}_shift {tap} dc {VARACTOR_DELTA}"])
        if sorted(moved) != sorted(wanted):
            raise SimulationError(f"qvco_core has gate resistors from {tap} to {', '.join(sorted(moved)) or 'no vg net'}, "
                                  f"not one to each of {', '.join(sorted(wanted))}")
        path = self.corner.folder / f"cells_{tap}_shift.spice"
        path.write_text("\n".join(lines))
        return path

    def edited_cell(self, cell, edit, appended):
        """The netlist's lines with edit(words, line) applied inside cell, and appended before its .ends."""
        lines, inside = [], False
        for line in self.corner.netlist.read_text().replace("\n+", " ").split("\n"):
            words = line.split()
            lowered = [word.lower() for word in words[:2]]
            if lowered == [".subckt", cell]:
                inside = True
            elif inside and lowered[:1] == [".ends"]:
                lines += appended
                inside = False
            elif inside and words:
                line = edit(words, line)
            lines.append(line)
        return lines

    def varactor_network(self, found, base, kvco):
        """The gate network fitted to the AC run, each group's Kvco, and the vctrl capacitance at 1 MHz.

        Each group's transfer is weighted by its share of Kvco before the fit.
        """
        # Raising a group's gates lowers the voltage across it, so its own Kvco is minus the shift's slope.
        gains = {group: (base - found[f"varactor_{group}"]) / VARACTOR_DELTA for group in VARACTOR_GROUPS}
        total = sum(gains.values())
        if not all(gain > 0 for gain in gains.values()) or abs(total - kvco) > VARACTOR_GAIN_TOLERANCE * kvco:
            raise SimulationError("the varactor groups' gains " + ", ".join(f"{gain / 1e6:.1f}" for gain in gains.values()) +
                                  f" MHz/V do not add up to Kvco, {kvco / 1e6:.1f} MHz/V")
        ac = found["vctrl_ac"]
        transfer = sum(gain * ac[group] for group, gain in gains.items()) / total
        network = fit_varactor(ac["frequency"], ac["admittance"], transfer)
        return network, gains, float(np.interp(1e6, ac["frequency"], ac["admittance"].imag) / (2 * np.pi * 1e6))

    def varactor_parameters(self, code, lock):
        """c_vctrl and the varactor network for LoopParameters, from runs at the lock point alone."""
        found = self.gather(self.varactor_tasks(code, lock) | self.lock_tasks(code, lock))
        point = self.lock_point(found)
        return self.varactor_network(found, (point["f_low"] + point["f_high"]) / 2, point["slope"])[0]

    def sensitivity_tasks(self, code, lock, nets):
        """Runs with BIAS_DELTA in series with each bias output, for df/dV against the lock point's frequency."""
        return {f"sensitivity_{net}": partial(self.settled_frequency, f"sensitivity_{net}", f"{net} sensitivity", code, lock,
                                              [f"v_{net}_delta {net}_bias {net} dc {BIAS_DELTA}"], {net: f"{net}_bias"})
                for net in nets}

    # charge kicks

    def kick_times(self, node):
        period = 1 / F_TARGET
        first = SETTLE + KICKED.index(node) * KICKS_PER_TANK * KICK_GAP
        return first + np.arange(KICKS_PER_TANK) * (KICK_GAP + period / KICKS_PER_TANK)

    def kick_stop(self):
        return SETTLE + len(KICKED) * KICKS_PER_TANK * KICK_GAP + 4 / F_TARGET + 0.5e-9

    def kick_tasks(self, code, lock):
        """The unkicked run and the kicked run, both from the same start.

        Both tanks are kicked in one run, ip first. The last kicks on ip have not settled
        within their 1 ns gap at slow, and splitting the run per tank moved those remainders
        and with them the ISF's mean, which took the QVCO's jitter at slow from 0.12 to 0.50 ps.
        """
        sources = []
        for node in KICKED:
            wave = ["0 0"]
            for time in self.kick_times(node):
                wave += [f"{time:.5e} 0", f"{time + KICK_RISE:.5e} {KICK_CURRENT}", f"{time + KICK_RISE + KICK_FLAT:.5e} {KICK_CURRENT}",
                         f"{time + 2 * KICK_RISE + KICK_FLAT:.5e} 0"]
            sources.append(f"ikick_{node} 0 {node} pwl(" + " ".join(wave) + ")")
        return {"unkicked": partial(self.transient, "unkicked", f"unkicked run at code {code}", code, lock, self.kick_stop(), KICK_VECTORS),
                "kicked": partial(self.transient, "kicked", f"kicked run at code {code}", code, lock, self.kick_stop(), KICK_VECTORS[:4],
                                  sources)}

    def kicks(self, found):
        """Kick phases and shifts per charge on each kicked tank, with the unkicked run and its first tank's edges."""
        reference = found["unkicked"]
        last, before = self.frequency(reference, SETTLE), self.frequency(reference, SETTLE - WINDOW)
        if abs(last - before) > SETTLE_TOLERANCE * last:
            raise SimulationError(f"unkicked: the oscillator has not settled when the kicks begin ({before / 1e9:.4f} "
                                  f"against {last / 1e9:.4f} GHz)")

        def edges(waves):
            return [measure.crossings(waves["time"], waves[f"v({plus})"] - waves[f"v({minus})"], 0.0)
                    for plus, minus in (("ip", "in"), ("qp", "qn"))]

        reference_edges = edges(reference)
        # every gap between two kicks, on either tank, is one settling window
        centres = np.concatenate([self.kick_times(node) for node in KICKED]) + KICK_RISE + KICK_FLAT / 2
        phases, shifts = isf.kick_phase_shifts(reference_edges, edges(found["kicked"]), centres)
        result = {node: (phases[index * KICKS_PER_TANK:(index + 1) * KICKS_PER_TANK],
                         shifts[index * KICKS_PER_TANK:(index + 1) * KICKS_PER_TANK] / KICK_CHARGE)
                  for index, node in enumerate(KICKED)}
        return result, reference, reference_edges[0]

    def bias_points(self, reference, edges):
        """Node voltages at BIAS_POINTS phases of the last whole unkicked cycle before the kicks."""
        names = dict(zip(["ip", "in", "qp", "qn", "vcm", "vbgn", "vbgp", *GATES], KICK_VECTORS))
        return cycle_samples(reference["time"], {net: reference[vector] for net, vector in names.items()}, edges,
                             SETTLE - 0.1e-9, BIAS_POINTS)

    # device noise at frozen bias points

    def device_noise(self, code, lock, voltages):
        """White and flicker current PSD into each tank node at each bias point, from .noise of the core."""
        ports, lines = body(self.corner.netlist, "qvco_core")
        forced = [*TANK, *GATES]
        circuit = list(lines)
        circuit += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"v_vctrl vctrl 0 dc {lock:.5f}", "v_en en 0 dc {vdd}",
                    "v_noise_in noise_in 0 dc 0 ac 1", "r_noise_in noise_in 0 1k"]
        circuit += [f"v_band{bit} band{bit} 0 dc {{{(code >> bit) & 1}*vdd}}" for bit in range(4)]
        circuit += [f"v_vbgn vbgn 0 dc {np.mean(voltages['vbgn']):.5f}", f"v_vbgp vbgp 0 dc {np.mean(voltages['vbgp']):.5f}"]
        for net in forced:
            circuit.append(f"v_force_{net} {net} 0 dc {voltages[net][0]:.5f}")
        for net in TANK:
            circuit.append(f"h_sense_{net} sense_{net} 0 v_force_{net} 1")
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for point in range(BIAS_POINTS):
            control += [f"alter v_force_{net} dc = {voltages[net][point]:.5f}" for net in forced]
            for net in TANK:
                control += [f"noise v(sense_{net}) v_noise_in {NOISE_SWEEP}", "setplot previous",
                            f"wrdata noise_{point}_{net}.txt onoise_spectrum", "destroy all"]
        control += [".endc"]
        self.run("device_noise", f"device noise of the core at {BIAS_POINTS} bias points", circuit + control, minutes=20)
        whites = {net: np.zeros(BIAS_POINTS) for net in TANK}
        flickers = {net: np.zeros(BIAS_POINTS) for net in TANK}
        for point in range(BIAS_POINTS):
            for net in TANK:
                frequency, spectrum = self.noise_table(f"noise_{point}_{net}.txt")
                whites[net][point], flickers[net][point] = isf.noise_split(frequency, spectrum**2, WHITE_AT)
        return whites, flickers

    def noise_table(self, name):
        path = self.corner.folder / name
        if not path.is_file():
            raise SimulationError(f"{name} was not written")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{name}: {error}") from None
        if data.shape[0] < 3 or data.shape[1] < 2:
            raise SimulationError(f"{name} holds {data.shape[0]} rows")
        return data[:, 0], data[:, 1]

    # pump, PFD and filter

    def subset(self, blocks):
        kept = [line for line in self.top if block_of(line) in blocks]
        nets = {word for line in kept for word in line.split()[1:-1]}
        return kept + [line for line in self.top if not block_of(line) and line.split()[1] in nets]

    def levels(self, values):
        return [f"v_{name} {name} 0 dc {{{value}*vdd}}" for name, value in values.items()]

    def trim_levels(self, trim):
        return {f"trim{bit}": (trim >> bit) & 1 for bit in range(5)}

    def pump_tasks(self, trim, lock):
        """UP current into cp_out over the vctrl window.

        The pump's matching loop sets DN to UP, and a DC sweep with DN alone drives that loop
        to its rail (1.57 mA at tt), so DN is left to the pump bench's transient runs.
        """
        return {"pump_up": partial(self.pump_up, trim, lock)}

    def pump_up(self, trim, lock):
        circuit = self.subset({"bias", "charge_pump"})
        circuit += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"v_out cp_out 0 dc {lock:.5f}"]
        circuit += self.levels({"en_bias": 1, "en_pump": 1, **self.trim_levels(trim), "up": 1, "upb": 0, "dn": 0, "dnb": 1})
        # half a step past the top, so that rounding keeps the window's last point
        step = (self.corner.vdd - 0.7) / PUMP_SWEEP_STEPS
        circuit += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                    f"dc v_out 0.35 {self.corner.vdd - 0.35 + step / 2:.5f} {step:.5f}", "let current = i(v_out)",
                    "wrdata pump_up.txt current", ".endc"]
        self.run("pump_up", f"pump up current at trim {trim}", circuit)
        return table(self.corner.folder / "pump_up.txt", ["v-sweep", "current"])

    @staticmethod
    def pump_currents(found, lock):
        """UP current over the window and at the lock point."""
        sweep = found["pump_up"]
        at_lock = float(np.interp(lock, sweep["v-sweep"], sweep["current"]))
        if at_lock <= 0:
            raise SimulationError(f"the pump gives {at_lock:.3e} A up at the lock point")
        return {"volts": sweep["v-sweep"], "up": sweep["current"], "lock": at_lock}

    def pump_on_time(self, trim, lock):
        """UP and DN high time at zero phase error, from the PFD driving the pump at the lock point."""
        circuit = self.subset({"bias", "pfd", "charge_pump"})
        period = 1 / rules.REF_HZ
        wave = f"pulse(0 {{vdd}} 2n 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})"
        circuit += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"v_out cp_out 0 dc {lock:.5f}",
                    f"v_ref ref_drive 0 {wave}", "r_ref ref_drive ref 50", f"v_fb fb_drive 0 {wave}", "r_fb fb_drive fb 50"]
        circuit += self.levels({"en_bias": 1, "en_pump": 1, **self.trim_levels(trim)})
        stop = 2e-9 + 2 * period
        vectors = ["v(up)", "v(dn)", "v(xpfd.refc)", "v(xpfd.fbc)", "v(xpfd.xrxr.m)", "v(xpfd.xrxf.m)"]
        circuit += [".options method=trap", ".save " + " ".join(vectors), f".tran 2p {stop:.5e} 0 5p", ".control",
                    "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames", "wrdata pfd_on.txt " + " ".join(vectors), ".endc"]
        self.run("pfd_on", "PFD on-time at zero error", circuit)
        waves = table(self.corner.folder / "pfd_on.txt", ["time", *vectors])
        on_time = float(np.mean([last_pulse_width(waves["time"], waves[vector], self.corner.vdd / 2, 2e-9 + 0.9 * period)
                                 for vector in vectors[:2]]))
        slopes = {}
        for name, receiver in (("ref", "xrxr"), ("fb", "xrxf")):
            slopes[f"{name}_m"] = rising_slope(waves["time"], -waves[f"v(xpfd.{receiver}.m)"], -self.corner.vdd / 2, 2e-9 + 0.9 * period)
            slopes[f"{name}_y"] = rising_slope(waves["time"], waves[f"v(xpfd.{name}c)"], self.corner.vdd / 2, 2e-9 + 0.9 * period)
        return on_time, slopes

    def stage_jitter(self, name, circuit, nodes, slopes):
        """rms edge jitter that two inverting stages add to a rising edge, from .noise and the edges' slopes.

        nodes are the input, middle and output nets. Each stage's output is forced to mid-supply
        with its input at mid-supply, and .noise gives the white current PSD S into that node. The
        edge collects that noise while it crosses, so a stage adds sqrt(S t / 2) / I, with t the
        full-swing time at the edge's slope and I the current that drives the edge (input at the
        rail, output at mid-supply). slopes holds the middle's falling and the output's rising slope.
        """
        source, middle, output = nodes
        circuit = circuit + ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"v_in {source} 0 dc {{vdd/2}}",
                             f"v_middle {middle} 0 dc {{vdd/2}}", f"v_output {output} 0 dc {{vdd/2}}",
                             "h_middle sense_middle 0 v_middle 1", "h_output sense_output 0 v_output 1",
                             "v_noise_in noise_in 0 dc 0 ac 1", "r_noise_in noise_in 0 1k"]
        control = [".control", "set num_threads=1"]
        for node in ("middle", "output"):
            control += [f"noise v(sense_{node}) v_noise_in dec 1 {EDGE_WHITE_AT / 10:.3e} {EDGE_WHITE_AT:.3e}", "setplot previous",
                        f"let noise_{node} = onoise_spectrum[1]", f"print noise_{node}", "destroy all"]
        vdd = self.corner.vdd
        control += [f"alter v_in dc = {vdd}", "op", "let drive_middle = abs(i(v_middle))", "print drive_middle",
                    "alter v_middle dc = 0", "op", "let drive_output = abs(i(v_output))", "print drive_output", ".endc"]
        self.run(name, f"{name.replace('_', ' ')}", circuit + control)
        found = measures(self.runs_log(name), ["noise_middle", "noise_output", "drive_middle", "drive_output"])
        variance = sum(found[f"noise_{node}"] ** 2 * (vdd / slopes[node]) / 2 / found[f"drive_{node}"] ** 2
                       for node in ("middle", "output"))
        return math.sqrt(variance)

    def divider_edge(self):
        """Slopes of the divider's two output stages at a rising fb edge, with a PFD receiver as the load."""
        circuit = ["xdiv8 clk fb rst vdd vss div8", "xload fb load vdd vss pfd_rx", "cw_fb fb vss 10f", "vsupply vdd 0 {vdd}",
                   "vground vss 0 0", "v_rst rst 0 dc 0", "v_clk clk_drive 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)", "r_clk clk_drive clk 50"]
        vectors = ["v(fb)", "v(xdiv8.fbn)"]
        circuit += [".options method=trap", ".save " + " ".join(vectors), ".tran 2p 20n 0 5p", ".control", "set num_threads=1", "run",
                    "set wr_singlescale", "set wr_vecnames", "wrdata divider_edge.txt " + " ".join(vectors), ".endc"]
        self.run("divider_edge", "divider output edge", circuit)
        waves = table(self.corner.folder / "divider_edge.txt", ["time", *vectors])
        half = self.corner.vdd / 2
        return {"middle": rising_slope(waves["time"], -waves["v(xdiv8.fbn)"], -half, 4e-9),
                "output": rising_slope(waves["time"], waves["v(fb)"], half, 4e-9)}

    def runs_log(self, name):
        return (self.corner.folder / f"{name}.log").read_text()

    def filter_values(self, lock):
        """R1, C1, C2, R3 and C3 fitted to the filter's AC impedances, with the pump and monitor on its nodes."""
        circuit = self.subset({"bias", "charge_pump", "loop_filter", "vctrl_monitor"})
        circuit += ["vsupply vdd 0 {vdd}", "vground vss 0 0", "i_probe 0 cp_out dc 0 ac 1",
                    f"v_hold hold 0 dc {lock:.5f}", "r_hold hold cp_out 1g"]
        circuit += self.levels({"en_bias": 1, "en_pump": 1, "en_mon": 1, "cal_hold": 0, "cal_sel0": 0, "cal_sel1": 0, **self.trim_levels(16)})
        circuit += ["v_up up 0 dc 0", "v_upb upb 0 dc {vdd}", "v_dn dn 0 dc 0", "v_dnb dnb 0 dc {vdd}"]
        circuit += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "ac dec 10 1e4 1e10",
                    "let zin_re = real(v(cp_out))", "let zin_im = imag(v(cp_out))", "let zout_re = real(v(vctrl))",
                    "let zout_im = imag(v(vctrl))", "wrdata filter_ac.txt zin_re zin_im zout_re zout_im", ".endc"]
        self.run("filter_ac", "filter impedances", circuit)
        waves = table(self.corner.folder / "filter_ac.txt", ["frequency", "zin_re", "zin_im", "zout_re", "zout_im"])
        return fit_filter(waves["frequency"], waves["zin_re"] + 1j * waves["zin_im"], waves["zout_re"] + 1j * waves["zout_im"])

    # noise of the pump and the bias outputs

    def pump_noise(self, trim, lock):
        """PSD of the UP current less the DN current at the lock point, with the matching loop closed.

        Between pulses both sides face the dummy node, where the matching loop nulls their
        difference, so the pump is held in that state and the two dummy-side switches are sensed.
        With both sides on at out the dummy carries nothing and the loop's integrator reaches
        the output with its open-loop gain.
        """
        circuit = self.subset({"bias", "charge_pump"})
        circuit += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"v_out cp_out 0 dc {lock:.5f}",
                    "v_noise_in noise_in 0 dc 0 ac 1", "r_noise_in noise_in 0 1k"]
        circuit += self.levels({"en_bias": 1, "en_pump": 1, **self.trim_levels(trim)})
        circuit += ["v_up up 0 dc 0", "v_upb upb 0 dc {vdd}", "v_dn dn 0 dc 0", "v_dnb dnb 0 dc {vdd}"]
        circuit += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                    "noise v(xcp.sense_up,xcp.sense_dn) v_noise_in dec 10 1e3 1e8", "setplot previous",
                    "wrdata pump_noise.txt onoise_spectrum", ".endc"]
        self.run("pump_noise", "pump noise with the matching loop closed", circuit, netlist=self.sensed_pump())
        frequency, spectrum = self.noise_table("pump_noise.txt")
        return frequency, spectrum**2

    def sensed_pump(self):
        """A copy of the netlist whose charge_pump senses the current of each dummy-side switch.

        The sensing sources sit between the switches' drains and the dummy node, in this copy only.
        """
        switches = {"xsud": "up", "xsdd": "dn"}

        def split(words, line):
            name = words[0].lower()
            if name in switches and words[1] == "dummy":
                return " ".join([words[0], f"dummy_{switches.pop(name)}", *words[2:]])
            return line

        lines = self.edited_cell("charge_pump", split, ["v_sense_up dummy_up dummy 0", "v_sense_dn dummy dummy_dn 0",
                                                         "h_sense_up sense_up vss v_sense_up 1",
                                                         "h_sense_dn sense_dn vss v_sense_dn 1"])
        if switches:
            raise SimulationError(f"charge_pump has no switch {', '.join(switches)} with its drain on dummy")
        path = self.corner.folder / "cells_pump_sensed.spice"
        path.write_text("\n".join(lines))
        return path

    def bias_noise(self, code, lock):
        """Voltage PSD of vcm and of the stack gates' bias, with the oscillator on them, at its DC operating point.

        The gate bias is read on one gate net of each type, behind its resistor and coupling
        capacitor, so that the RC's low-pass is counted. vbgn and vbgp set those nets' DC level.
        """
        circuit = [*self.oscillator(), *self.controls(code), f"v_vctrl vctrl 0 dc {lock:.5f}",
                   "v_noise_in noise_in 0 dc 0 ac 1", "r_noise_in noise_in 0 1k"]
        control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
        for net, node in BIAS_NODES.items():
            control += [f"noise v({node}) v_noise_in dec 10 1e3 1e8", "setplot previous", f"wrdata bias_noise_{net}.txt onoise_spectrum",
                        "destroy all"]
        self.run("bias_noise", "bias output noise", circuit + control + [".endc"], WIRING)
        return {net: self.noise_table(f"bias_noise_{net}.txt") for net in BIAS_NODES}

    def coil_inductance(self):
        """Differential inductance of the coil, the sum of its series inductors."""
        _, lines = body(self.corner.netlist, "coil")
        total = sum(spice_number(line.split()[3]) for line in lines if line.lower().startswith("l"))
        if not 0.1e-9 < total < 20e-9:
            raise SimulationError(f"the coil's series inductance reads {total:.3e} H")
        return total


def is_resistor(words):
    """True for a SPICE element line of a resistor, a plain R or a subcircuit of a resistor model."""
    if not words or words[0][:1].lower() not in "rx" or len(words) < 3:
        return False
    if words[0][:1].lower() == "r":
        return True
    models = [word for word in words[3:] if "=" not in word]
    return bool(models) and re.search(r"(^|_)res(_|$)", models[-1].lower()) is not None


def rising_slope(time, value, level, earliest):
    """Slope (V/s) of the last rising crossing of level after earliest, from the two points around it."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    rises = measure.crossings(time, value, level)
    rises = rises[rises > earliest]
    if rises.size == 0:
        raise SimulationError(f"no rising edge after {earliest * 1e9:.2f} ns")
    index = int(np.searchsorted(time, rises[-1]))
    slope = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    if slope <= 0:
        raise SimulationError("the edge does not rise where it crosses")
    return float(slope)


def last_pulse_width(time, value, level, earliest):
    """Width of the last whole high pulse that starts after earliest."""
    rises = measure.crossings(time, value, level)
    falls = measure.crossings(time, value, level, rising=False)
    rises = rises[rises > earliest]
    if rises.size == 0 or not np.any(falls > rises[-1]):
        raise SimulationError(f"no whole pulse after {earliest * 1e9:.2f} ns")
    return float(falls[falls > rises[-1]][0] - rises[-1])


def cycle_samples(time, waves, edges, before, points):
    """Phases and values of waves at points equal steps over the last whole cycle (between rising edges) before time before."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges < before]
    if edges.size < 2:
        raise SimulationError("no whole cycle before the kicks")
    first, last = edges[-2], edges[-1]
    phases = 2 * np.pi * np.arange(points) / points
    times = first + (last - first) * phases / (2 * np.pi)
    return phases, {net: np.interp(times, time, wave) for net, wave in waves.items()}


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def filter_impedances(values, frequency):
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * np.asarray(frequency)
    z1 = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2)
    z_in = 1 / (1 / z1 + 1 / (r3 + 1 / (s * c3)))
    return z_in, z_in / (1 + s * r3 * c3)


def fit_filter(frequency, z_in, z_out):
    """R1, C1, C2, R3, C3 whose impedances match z_in (pump node) and z_out (vctrl) in log magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    z_in, z_out = np.asarray(z_in), np.asarray(z_out)
    if frequency.size < 10 or z_in.shape != frequency.shape or z_out.shape != frequency.shape:
        raise SimulationError("the filter fit needs at least ten frequencies with both impedances")
    if not np.all(np.isfinite(z_in)) or not np.all(np.isfinite(z_out)) or np.any(z_in == 0) or np.any(z_out == 0):
        raise SimulationError("the filter impedances hold a zero or a missing value")
    reliable = np.abs(z_out) > 1e-6 * np.max(np.abs(z_out))

    def residual(logs):
        model_in, model_out = filter_impedances(np.exp(logs), frequency)
        errors = np.concatenate([np.log(model_in / z_in), np.log(model_out[reliable] / z_out[reliable])])
        return np.concatenate([errors.real, errors.imag])

    # start from the capacitances at both ends, R1's plateau and the R3 C3 corner
    omega = 2 * np.pi * frequency
    c_total = float(np.median(-1 / (omega[:3] * z_in[:3].imag)))
    c_high = float(np.median(-1 / (omega[-3:] * z_in[-3:].imag)))
    r1 = float(np.max(z_in.real))
    ratio = np.abs(z_out / z_in)
    corner = frequency[np.argmin(np.abs(ratio - 1 / math.sqrt(2)))]
    c3 = c_high / 2
    guess = np.log([r1, c_total - c_high - c3, c_high, 1 / (2 * np.pi * corner * c3), c3])
    best = None
    for shift in (0.0, np.log(3.0), -np.log(3.0)):
        start = guess + np.array([0, 0, -shift, shift, shift])
        trial = optimize.least_squares(residual, start, bounds=(start - 5, start + 5), method="trf")
        if best is None or trial.cost < best.cost:
            best = trial
    values = np.exp(best.x)
    worst = np.max(np.abs(residual(best.x)))
    if worst > FIT_TOLERANCE:
        raise SimulationError(f"the filter fit misses the AC run by {worst:.3f} in log magnitude or phase")
    return dict(zip(["r1", "c1", "c2", "r3", "c3"], (float(value) for value in values)))


def varactor_response(values, frequency):
    """Admittance into vctrl and the varactors' share of a vctrl change, for a gate network of one R and one C."""
    c_fixed, c_varactor, c_coupling, resistance = values
    s = 2j * np.pi * np.asarray(frequency)
    transfer = (1 + s * resistance * c_coupling) / (1 + s * resistance * (c_coupling + c_varactor))
    return s * c_fixed + s * c_varactor * transfer, transfer


def fit_varactor(frequency, admittance, transfer):
    """Fixed capacitance, varactor, gate coupling capacitance and gate bias resistance matching the AC run.

    admittance is the current into vctrl per volt, and transfer the voltage across the
    varactors per volt on vctrl, read at their gates.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance, transfer = np.asarray(admittance), np.asarray(transfer)
    if frequency.size < 10 or admittance.shape != frequency.shape or transfer.shape != frequency.shape:
        raise SimulationError("the varactor fit needs at least ten frequencies with the admittance and the transfer")
    if not (np.all(np.isfinite(admittance)) and np.all(np.isfinite(transfer))) or np.any(admittance == 0) or np.any(transfer == 0):
        raise SimulationError("the vctrl admittance or the varactor transfer holds a zero or a missing value")

    def residual(logs):
        model_admittance, model_transfer = varactor_response(np.exp(logs), frequency)
        errors = np.concatenate([np.log(model_admittance / admittance), np.log(model_transfer / transfer)])
        return np.concatenate([errors.real, errors.imag])

    # start from the end capacitances, the transfer's high-frequency level and its phase dip
    omega = 2 * np.pi * frequency
    c_low, c_high = admittance[0].imag / omega[0], admittance[-1].imag / omega[-1]
    ratio = float(np.clip(np.abs(transfer[-1]), 0.05, 0.98))
    dip = omega[np.argmin(np.angle(transfer))]
    tau_pole = 1 / (dip * math.sqrt(ratio))
    c_varactor = max(c_low - c_high, 0.05 * c_low) / (1 - ratio)
    resistance = tau_pole * (1 - ratio) / c_varactor
    guess = np.log([max(c_low - c_varactor, 0.05 * c_low), c_varactor, ratio * tau_pole / resistance, resistance])
    best = optimize.least_squares(residual, guess, bounds=(guess - 5, guess + 5), method="trf")
    values = np.exp(best.x)
    worst = np.max(np.abs(residual(best.x)))
    if worst > VARACTOR_FIT_TOLERANCE:
        raise SimulationError(f"the varactor fit misses the AC run by {worst:.3f} in log magnitude or phase")
    c_fixed, c_varactor, c_coupling, resistance = (float(value) for value in values)
    return {"c_vctrl": c_fixed, "c_varactor": c_varactor, "c_coupling": c_coupling, "r_varactor_bias": resistance}
