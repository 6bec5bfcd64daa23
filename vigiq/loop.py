"""Closed-loop bench at one corner: band and trim by the controller's rules, settling run, transistor cycles."""

import math
import os
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from time import monotonic

import numpy as np

from model import bench as model_bench
from model import rules
from model.loop import LoopParameters, ModelError, drift_response, step_response
from model.pump_trim import MIDDLE_CURRENT, RELATIVE_CURRENT
from vigiq import measure
from vigiq.spice import ROOT, Corner, Pool, SimulationError, body, measures, progress, run_from_op, stop_runs, table

REFERENCE = rules.REF_HZ
PERIOD = 1 / REFERENCE
RATIO = rules.RATIO
TARGET = REFERENCE * RATIO

# Both runs start with fb this far ahead of ref. A larger step drives the pump node out
# of its window at a lock point off the middle of the range.
PHASE_STEP = -0.2e-9
SETTLE_TIME = 1.2e-6
SETTLE_MAX_STEP = 50e-12
LOCK_CYCLES = 16
# cycles of the settling run from which the pump current is read
GAIN_CYCLES = 8
SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(cp_out)"]
TRANSISTOR_CYCLES = 10
PUMP_HEADROOM = 0.35
NOMINAL_VDD = 1.8

# The tuning runs and the transistor cycles share one step limit, because trap's
# frequency error at 50 points a tank cycle (about 4 MHz) then cancels between the fit
# and the cycles. The frequency is read once the oscillator has settled.
STEP = 5e-12
TUNING_STOP = 16e-9
TUNING_FROM = 8e-9

# Tank cycles from the fall of div_rst to the first rising fb edge (11.8 to 13.3 on the
# divider release bench); the cycles run waits up to twice that for it.
DIVIDER_LATENCY_CYCLES = 12.5
RELEASE = 6e-9

TOP = "spice/vigiq.spice"
WIRING = ["spice/qvco.spice", "spice/divider.spice"]
BEHAVIOURAL = "benches/models/vco_divider_behav.spice"
TRIM_BITS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
CONTROLS = ["band0", "band1", "band2", "band3", *TRIM_BITS, "swap", "en_bias", "en_osc", "en_rot", "en_pump", "en_mon",
            "cal_hold", "cal_sel0", "cal_sel1", "div_rst"]
CLOCK_OUTPUTS = ["clk0p", "clk0n", "clk90p", "clk90n", "clk180p", "clk180n", "clk270p", "clk270n"]
# With cal_hold high and the pump off nothing after the tank loads can move the frequency.
TUNING_DROPS = {"pfd", "charge_pump", "vctrl_monitor", "divider", "rotation_detect"}
SETTLE_BLOCKS = {"bias", "pfd", "charge_pump", "loop_filter", "vctrl_monitor"}
# The free run drops what the tuning runs drop. An idle pump would leave its own leakage
# on vctrl, which the cycles' static offset already balances.
FREE_DROPS = TUNING_DROPS
PUMP_OUTPUT = "xcp:out#branch"
# supply groups of the power by block, by the top level's instance names
SUPPLY_GROUPS = {"bias": ["xbias"], "qvco": ["xosc"], "clk_buffer": ["xbuf0", "xbuf90", "xbuf180", "xbuf270"],
                 "div_input": ["xrxi", "xrxq"], "rotation_detect": ["xrot"], "divider": ["xdiv"], "pfd": ["xpfd"],
                 "charge_pump": ["xcp"], "loop_filter": ["xlf"], "vctrl_monitor": ["xmon"]}
# At slow the settling deck's operating point failed gmin and source stepping, and the
# transient op that ngspice falls back on dropped the .ic (vctrl started at 0.12 V).
# A picosiemens from every node to ground lets the ordinary op converge. Every deck now
# starts from an op pass's node voltages, held as .ic while it solves its own op
# (spice.run_from_op). Without rshunt the cycles' op at fast needed true gmin stepping.
PRESET_OPTIONS = [".options rshunt=1e12"]
# With the pump in, the cycles' op at fast defeats both kinds of stepping, and the transient
# op's state left the bank nodes at 0.62 V. Without it the op converges, and seeds the whole.
OP_FIRST = ("xcp",)
PRESET_TOLERANCE = 5e-3
# ngspice runs at once; LOOP_WORKERS=1 runs them one after another
WORKERS = 3


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def levels(band, trim, **changes):
    chosen = {name: 0 for name in CONTROLS} | bits(band, CONTROLS[0:4]) | bits(trim, TRIM_BITS)
    chosen |= {"en_bias": 1, "en_osc": 1, "en_pump": 1, "en_mon": 1}
    return chosen | changes


def count(frequency, cycles):
    return round(rules.ideal_count(frequency, cycles))


class Unasked(Exception):
    def __init__(self, code):
        super().__init__(code)
        self.code = code


def next_band_code(known):
    """The first code outside known that the band search counts, or None when it ends without one."""
    def lookup(code):
        if code not in known:
            raise Unasked(code)
        return known[code]

    try:
        rules.band_search(lookup)
    except Unasked as unasked:
        return unasked.code
    return None


def band_lookahead(known, first, limit):
    """first, then the codes that the band search may count after it, whichever way each count falls.

    The search's own rule picks them, fed a count above and one below the target for
    every code not counted yet, so the order is the one in which it may ask.
    """
    order = [first]
    queue = [(dict(known), first)]
    guesses = (rules.BAND_TARGET + rules.BAND_SPAN_MIN, rules.BAND_TARGET - rules.BAND_SPAN_MIN)
    while queue and len(order) < limit:
        state, code = queue.pop(0)
        for guess in guesses:
            branch = state | {code: guess}
            following = next_band_code(branch)
            if following is not None:
                queue.append((branch, following))
                if following not in order:
                    order.append(following)
    return order[:limit]


class Bench:
    def __init__(self, corner, workers=WORKERS):
        self.corner = corner
        _, self.lines = body(ROOT / TOP, "vigiq")
        self.frequencies = {}
        self.cpu = {}
        self.simulated = {}
        self.workers = workers
        self.pool = Pool(workers)

    def simulate(self, name, deck, minutes=60):
        """Start a run in the pool, from the operating point of an op pass of its deck; collect() reads it."""
        self.pool.start(name, run_from_op, self.corner.folder, name, deck, minutes, ("ngspice", "-b"), OP_FIRST)

    def collect(self, name):
        result = self.pool.result(name)
        self.cpu[name] = result.cpu_seconds
        return result

    def finish(self):
        """Wait for the look-ahead tuning runs that the band search did not read, and count their CPU."""
        for name in list(self.pool.futures):
            if name.startswith("tuning_") and name not in self.cpu:
                self.collect(name)
                self.done(name, self.tuning_length(name))
        self.pool.finish()

    def done(self, name, simulated):
        self.simulated[name] = simulated
        progress(self.corner.folder, f"{name}: {simulated * 1e9:.1f} ns simulated, {self.cpu[name]:.0f} s CPU")

    def deck(self, title, circuit, stimulus, analysis, extra_includes=()):
        includes = [self.corner.header, self.corner.netlist, *(ROOT / path for path in (*WIRING, *extra_includes))]
        return "\n".join([f"* vigiq loop bench, {title}", *(f'.include "{path}"' for path in includes),
                          "", *circuit, "", *stimulus, "", *analysis, ".end", ""])

    def stimulus(self, chosen, reference=None, release=None):
        lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
        for name in CONTROLS:
            if name == "div_rst" and release is not None:
                source = f"pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 50e-12:.4e} 0)"
            else:
                source = f"dc {{{chosen[name]}*vdd}}"
            lines += [f"v_{name} {name}_drive 0 {source}", f"r_{name} {name}_drive {name} 1k"]
        # The cycles run moves the first edge once it has seen fb, so its reference starts far off.
        delay = 1.0 if reference is None else reference
        lines += [f"v_ref ref_drive 0 pulse(0 {{vdd}} {delay:.5e} 50p 50p {PERIOD / 2 - 50e-12:.5e} {PERIOD:.5e})",
                  "r_ref ref_drive ref 50"]
        return lines

    def loads(self):
        # about 100 fF a side, the sampler load that the specification names
        return [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in CLOCK_OUTPUTS]

    def subset(self, wanted):
        """The top level's instances whose block is wanted, with the wire estimates on their nets."""
        kept = [line for line in self.lines if self.block(line) and wanted(self.block(line))]
        nets = {word for line in kept for word in line.split()[1:-1]}
        return kept + [line for line in self.lines if not self.block(line) and line.split()[1] in nets]

    @staticmethod
    def block(line):
        words = line.split()
        return words[-1] if words and words[0].lower().startswith("x") else None

    # tuning runs

    def start_tuning(self, code, tap):
        name = f"tuning_{code}_{tap}"
        if self.pool.started(name):
            return
        select = rules.CAL_SEL[tap]
        chosen = levels(code, 16, cal_hold=1, cal_sel0=select & 1, cal_sel1=select >> 1, en_pump=0, div_rst=1)
        name = f"tuning_{code}_{tap}"
        # Both tanks are kicked near their final swing, Q a quarter period after I, as in the model
        # bench. From a small kick on I alone the lowest band at slow grows by only 1.6 % a ns.
        analysis = [".options method=trap klu", "ikick_i ip in pulse(0 12m 20p 10p 10p 40p 1)",
                    "ikick_q qp qn pulse(0 12m 80p 10p 10p 40p 1)", ".save v(ip) v(in) v(vctrl)",
                    f".tran 1p {TUNING_STOP:.4e} 0 {STEP:.3e}", ".control", "set num_threads=1", "run",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(ip) v(in) v(vctrl)", ".endc"]
        kept = self.subset(lambda block: block not in TUNING_DROPS)
        self.simulate(name, self.deck(f"tuning at code {code}, {tap} tap", kept + self.loads(), self.stimulus(chosen), analysis))

    def tuning_length(self, name):
        return table(self.corner.folder / f"{name}.txt", ["time"])["time"][-1]

    def tuning(self, code, tap):
        """Settled frequency and vctrl with vctrl held at a calibration tap."""
        if (code, tap) in self.frequencies:
            return self.frequencies[code, tap]
        name = f"tuning_{code}_{tap}"
        self.start_tuning(code, tap)
        self.collect(name)
        waves = table(self.corner.folder / f"{name}.txt", ["time", "v(ip)", "v(in)", "v(vctrl)"])
        self.done(name, waves["time"][-1])
        settled = waves["time"] > TUNING_FROM
        time, swing = waves["time"][settled], waves["v(ip)"][settled] - waves["v(in)"][settled]
        if np.ptp(swing) < 0.2:
            raise SimulationError(f"{name}: the oscillator swings {np.ptp(swing):.3f} V differential, so it did not start")
        frequency = measure.frequency(time, swing, 0.0)
        # drift between the window's halves, a check that the oscillator had settled
        middle = (time[0] + time[-1]) / 2
        halves = [measure.frequency(time[part], swing[part], 0.0) for part in (time < middle, time >= middle)]
        vctrl = float(np.mean(waves["v(vctrl)"][settled]))
        self.frequencies[code, tap] = (frequency, vctrl, halves[1] - halves[0])
        return self.frequencies[code, tap]

    def band_search(self):
        """The controller's band search, with the codes that it may count next run ahead in idle workers.

        The rule sees exactly the counts that it would see one run at a time, because each
        count depends on its own code alone.
        """
        counts = {}

        def counted(code):
            if code not in counts:
                if not self.pool.started(f"tuning_{code}_mid"):
                    known = counts | {key[0]: count(value[0], rules.BAND_COUNT_CYCLES) for key, value in self.frequencies.items()
                                      if key[1] == "mid"}
                    for ahead in band_lookahead(known, code, max(1, self.workers - self.pool.busy())):
                        self.start_tuning(ahead, "mid")
                counts[code] = count(self.tuning(code, "mid")[0], rules.BAND_COUNT_CYCLES)
            return counts[code]

        result = rules.band_search(counted)
        span = counted(0) - counted(rules.BAND_CODES - 1)
        if not result.ok:
            raise SimulationError(f"band search ended '{result.outcome}' at code {result.code} (residual {result.residual})")
        return result, span

    def calibrate(self, code, residual):
        for tap in ("low", "high"):
            self.start_tuning(code, tap)
        lower, upper = rules.gain_taps(residual)
        delta = count(self.tuning(code, upper)[0], rules.GAIN_COUNT_CYCLES) - count(self.tuning(code, lower)[0], rules.GAIN_COUNT_CYCLES)
        trim = rules.trim_code(delta)
        if trim is None:
            raise SimulationError(f"the calibration's count difference at code {code} is {delta}, below {rules.GAIN_DELTA_MIN}")
        chord = (self.tuning(code, upper)[0] - self.tuning(code, lower)[0]) / (self.tuning(code, upper)[1] - self.tuning(code, lower)[1])
        return trim, delta, chord

    def fit(self, code):
        points = [self.tuning(code, tap) for tap in ("low", "mid", "high")]
        volts = np.array([point[1] for point in points])
        hertz = np.array([point[0] for point in points])
        k2, k1, f0 = np.polyfit(volts - volts[1], hertz, 2)
        return f0, k1, k2, volts[1]

    def vctrl_capacitance(self, code, volts):
        kept = self.subset(lambda block: block not in ("loop_filter", "vctrl_monitor", "charge_pump", "pfd"))
        chosen = levels(code, 16, div_rst=1, en_pump=0, en_osc=0)
        analysis = [f"v_probe vctrl 0 dc {volts:.4f} ac 1", ".ac lin 1 1meg 1meg", ".control", "set num_threads=1", "run",
                    "let capacitance = imag(-i(v_probe)) / (2 * pi * 1e6)", "print capacitance", ".endc"]
        self.simulate("vctrl_capacitance", self.deck("vctrl capacitance", kept + self.loads(), self.stimulus(chosen), analysis))
        result = self.collect("vctrl_capacitance")
        self.done("vctrl_capacitance", 0.0)
        capacitance = measures(result.log, ["capacitance"])["capacitance"]
        if not 0 < capacitance < 20e-12:
            raise SimulationError(f"the vctrl capacitance came out as {capacitance:.3e} F")
        return capacitance

    def start_filter(self, preset):
        """R1, C1, C2, R3 and C3 as the model bench reads them: fitted to the filter's AC impedances."""
        runs = model_bench.Runs(self.corner)

        # A failed fit only costs the model comparison, so it comes back as a value and the
        # pool does not stop the other runs for it.
        def fitted():
            try:
                return runs.filter_values(preset), None, runs.cpu
            except (SimulationError, ModelError, measure.MeasureError) as error:
                return None, error, runs.cpu

        self.pool.start("filter_values", fitted)

    def start_varactor(self, code, preset):
        """c_vctrl and the varactor gate network, as the model bench fits them at the lock point."""
        runs = model_bench.Runs(self.corner)

        def fitted():
            try:
                return runs.varactor_parameters(code, preset), None, runs.cpu
            except (SimulationError, ModelError, measure.MeasureError) as error:
                return None, error, runs.cpu

        self.pool.start("varactor_parameters", fitted)

    def varactor(self):
        values, error, cpu = self.pool.result("varactor_parameters")
        self.cpu |= cpu
        progress(self.corner.folder, "varactor_parameters: read")
        if error is not None:
            raise error
        return values

    def filter_values(self):
        values, error, cpu = self.pool.result("filter_values")
        self.cpu |= cpu
        self.done("filter_ac", 0.0)
        if error is not None:
            raise error
        return values

    # settling run

    def start_settle(self, code, trim, fit, capacitance, preset):
        f0, k1, k2, v0 = fit
        kept = self.subset(lambda block: block in SETTLE_BLOCKS)
        first_ref = 2e-9
        reference_edge = first_ref + 25e-12
        fb_frequency = (f0 + k1 * (preset - v0) + k2 * (preset - v0) ** 2) / RATIO
        phase0 = 1 - (reference_edge + PHASE_STEP) * fb_frequency
        kept += [f"xbehav vctrl fb vdd vss vco_divider_behav f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0={v0:.5f} "
                 f"cvar={capacitance:.4e} phase0={phase0:.6f}"]
        chosen = levels(code, trim)
        stimulus = self.stimulus(chosen, first_ref)
        # The pump current comes from the first GAIN_CYCLES cycles alone, so only a short copy
        # of the run carries the probe: its branch current costs the Newton iterations about
        # 40 % more a time point (0.1 us of the deck at tt: 45.5 s with it, 26.2 s without).
        gain_time = first_ref + (GAIN_CYCLES + 1) * PERIOD
        for name, stop, probed in (("settle", SETTLE_TIME, False), ("settle_gain", gain_time, True)):
            vectors = SETTLE_VECTORS + ([PUMP_OUTPUT] if probed else [])
            analysis = [".options method=trap klu", *PRESET_OPTIONS, f".ic v(cp_out)={preset:.5f} v(vctrl)={preset:.5f}",
                        *([".probe i(xcp,5)"] if probed else []),
                        ".save " + " ".join(SETTLE_VECTORS), f".tran 10p {stop:.4e} 0 {SETTLE_MAX_STEP:.3e}", ".control",
                        "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                        f"wrdata {name}.txt " + " ".join(vectors), ".endc"]
            self.simulate(name, self.deck("settling run" + (", first cycles with the pump current" if probed else ""),
                                          kept, stimulus, analysis, [BEHAVIOURAL]), minutes=60)

    def settle(self, preset):
        self.collect("settle_gain")
        waves = table(self.corner.folder / "settle_gain.txt", ["time", *SETTLE_VECTORS, PUMP_OUTPUT])
        self.done("settle_gain", waves["time"][-1])
        check_preset("settle_gain", waves, preset)
        gain = cycle_figures(waves, self.corner.vdd)
        if gain["times"].size < GAIN_CYCLES:
            raise SimulationError(f"the settling run's first cycles gave {gain['times'].size} whole reference cycles, "
                                  f"not {GAIN_CYCLES}")
        self.collect("settle")
        waves = table(self.corner.folder / "settle.txt", ["time", *SETTLE_VECTORS])
        self.done("settle", waves["time"][-1])
        check_preset("settle", waves, preset)
        run = cycle_figures(waves, self.corner.vdd)
        run |= {"gain_errors": gain["errors"][:GAIN_CYCLES], "gain_charges": gain["charges"][:GAIN_CYCLES]}
        deviation, offset = measure.lock_error(run["errors"], LOCK_CYCLES)
        vctrl_times = waves["time"] > SETTLE_TIME - LOCK_CYCLES * PERIOD
        run |= {"deviation": deviation, "offset": offset, "settled": float(np.mean(waves["v(vctrl)"][vctrl_times]))}
        run |= {"excursion": float(np.max(np.abs(waves["v(vctrl)"] - run["settled"]))), "pump_node": waves["v(cp_out)"]}
        vctrl_at_edges = np.interp(run["times"], waves["time"], waves["v(vctrl)"])
        np.savetxt(self.corner.folder / "lock.csv", np.column_stack([run["times"], run["errors"], vctrl_at_edges]), delimiter=",",
                   header="time_s,phase_error_s,vctrl_v", comments="")
        return run

    # transistor cycles

    @staticmethod
    def hold(preset):
        """Bench-side pass gate that holds vctrl at the preset until the divider's release.

        The oscillator's start-up moves the varactors' charge onto vctrl (about +40 mV in
        2 ns at tt), which R3 and C1 take some 100 ns to spread. Without the hold the phase
        step would start with vctrl well off its settled value.
        """
        return [f"v_preset preset 0 dc {preset:.5f}",
                f"v_hold hold_drive 0 pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 50e-12:.4e} 0)", "r_hold hold_drive hold 1k",
                f"v_holdb holdb_drive 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 50e-12:.4e} {{vdd}})", "r_holdb holdb_drive holdb 1k",
                # small, so that its channel charge moves vctrl by about a millivolt at release
                "xhold_n preset hold vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                "xhold_p preset holdb vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58"]

    def start_cycles(self, code, trim, preset, frequency):
        """Every block as transistors from the lock point; the first reference edge follows the first fb edge."""
        half = self.corner.vdd / 2
        latest = RELEASE + 2 * DIVIDER_LATENCY_CYCLES / frequency
        stop = latest + (TRANSISTOR_CYCLES + 1) * PERIOD
        chosen = levels(code, trim, div_rst=1)
        vectors = self.cycle_vectors()
        # Ref waits for the first fb edge, so that the phase step is exactly the one asked for
        # at every corner whatever the divider's release latency. The run stops at that edge,
        # places ref's first edge PHASE_STEP after it and goes on. Each resume restarts with
        # steps of about 1e-18 s, so the table is written at full precision.
        analysis = [".options method=trap klu", *PRESET_OPTIONS, f".ic v(cp_out)={preset:.5f} v(vctrl)={preset:.5f}",
                    "ikick ip in pulse(0 2m 50p 20p 20p 100p 1)", ".probe i(xcp,5)", ".save " + " ".join(vectors[:-1]),
                    f".tran 1p {stop:.5e} 0 {STEP:.3e}", ".control", "set num_threads=1",
                    f"stop when time > {RELEASE:.4e}", "run", "delete all",
                    f"stop when v(fb) > {half:.4f}", "resume", "delete all",
                    f"let start = time[length(time) - 1] + {-PHASE_STEP:.4e} - 25p",
                    f"alter @v_ref[pulse] = [ 0 {self.corner.vdd:.4f} $&start 50p 50p {PERIOD / 2 - 50e-12:.5e} {PERIOD:.5e} ]",
                    f"let finish = start + {TRANSISTOR_CYCLES * PERIOD + 1e-9:.5e}", "stop when time > $&finish", "resume",
                    "set wr_singlescale", "set wr_vecnames", "set numdgt=16", "wrdata cycles.txt " + " ".join(vectors), ".endc"]
        deck = self.deck("transistor cycles", self.metered(self.lines) + self.loads() + self.hold(preset),
                         self.stimulus(chosen, None, RELEASE), analysis)
        self.simulate("cycles", deck, minutes=60)

    @staticmethod
    def cycle_vectors():
        meters = [f"i(v_meter_{name})" for names in SUPPLY_GROUPS.values() for name in names]
        return ["v(ref)", "v(fb)", "v(ip)", "v(in)", "v(vctrl)", "v(cp_out)", "v(vcm)", "v(ibias)", "i(vsupply)", *meters,
                PUMP_OUTPUT]

    @staticmethod
    def metered(lines):
        """The top level with each block's vdd pin fed through its own current meter."""
        names = {name for group in SUPPLY_GROUPS.values() for name in group}
        found = set()
        metered = []
        for line in lines:
            words = line.split()
            if words and words[0] in names:
                found.add(words[0])
                words = [words[0], *(f"vdd_{words[0]}" if word == "vdd" else word for word in words[1:-1]), words[-1]]
                line = " ".join(words)
            metered.append(line)
        if found != names:
            raise SimulationError(f"the top level lacks {', '.join(sorted(names - found))}")
        return metered + [f"v_meter_{name} vdd vdd_{name} 0" for name in sorted(names)]

    def start_free(self, code, trim, preset, frequency):
        """The oscillator and filter of the cycles run from the same start and hold, with no pump or divider."""
        stop = RELEASE + 2 * DIVIDER_LATENCY_CYCLES / frequency + TRANSISTOR_CYCLES * PERIOD
        kept = self.subset(lambda block: block not in FREE_DROPS)
        chosen = levels(code, trim, div_rst=1, en_pump=0)
        vectors = ["v(ip)", "v(in)", "v(vctrl)"]
        analysis = [".options method=trap klu", *PRESET_OPTIONS, f".ic v(cp_out)={preset:.5f} v(vctrl)={preset:.5f}",
                    "ikick ip in pulse(0 2m 50p 20p 20p 100p 1)", ".save " + " ".join(vectors), f".tran 1p {stop:.5e} 0 {STEP:.3e}",
                    ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                    "wrdata free.txt " + " ".join(vectors), ".endc"]
        deck = self.deck("free-running oscillator", kept + self.loads() + self.hold(preset), self.stimulus(chosen, None, RELEASE), analysis)
        self.simulate("free", deck, minutes=30)

    def drift(self, edges):
        """Phase error that the free-running oscillator alone builds up from the first edge to each edge."""
        self.collect("free")
        waves = table(self.corner.folder / "free.txt", ["time", "v(ip)", "v(in)"])
        self.done("free", waves["time"][-1])
        return oscillator_drift(waves["time"], waves["v(ip)"] - waves["v(in)"], edges, TARGET)

    def cycles(self, preset):
        self.collect("cycles")
        vectors = self.cycle_vectors()
        waves = table(self.corner.folder / "cycles.txt", ["time", *vectors])
        self.done("cycles", waves["time"][-1])
        check_preset("cycles", waves, preset)
        return waves


def cycle_figures(waves, vdd):
    """Phase error at each whole reference cycle and the pump charge that each cycle delivered."""
    half = vdd / 2
    time = waves["time"]
    ref_edges = measure.crossings(time, waves["v(ref)"], half)
    fb_edges = measure.crossings(time, waves["v(fb)"], half)
    times, errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    # a cycle counts once its pump pulse has ended, half a period after its edge
    whole = times + PERIOD / 2 <= time[-1]
    times, errors = times[whole], errors[whole]
    if times.size < 2:
        raise SimulationError(f"the run gave {times.size} whole reference cycles with an fb edge")
    if times[0] != ref_edges[0]:
        raise SimulationError(f"the first reference edge, at {ref_edges[0] * 1e9:.3f} ns, has no fb edge within half a period")
    windows = np.concatenate([[max(time[0], times[0] - PERIOD / 2)], times + PERIOD / 2])
    if PUMP_OUTPUT not in waves:
        return {"times": times, "errors": errors}
    # The probe reads current into the pump's output pin, so the filter gets its negative.
    charges = -measure.charge_per_cycle(time, waves[PUMP_OUTPUT], windows)
    return {"times": times, "errors": errors, "charges": charges}


def oscillator_drift(time, swing, edges, frequency):
    """Phase error (fb late positive) that an oscillator adds against one at frequency, from edges[0] to each edge."""
    rising = measure.crossings(time, swing, 0.0)
    edges = np.asarray(edges, dtype=float)
    if rising.size < 2 or edges[0] < rising[0] or edges[-1] > rising[-1]:
        raise SimulationError("the free-running oscillator does not cover the cycles' reference edges")
    cycles = np.interp(edges, rising, np.arange(rising.size))
    return (edges - edges[0]) - (cycles - cycles[0]) / frequency


def check_preset(name, waves, preset):
    if abs(waves["v(vctrl)"][0] - preset) > PRESET_TOLERANCE:
        raise SimulationError(f"{name}: vctrl starts at {waves['v(vctrl)'][0]:.4f} V, not at the preset {preset:.4f} V")


def lock_point(fit):
    f0, k1, k2, v0 = fit
    roots = np.roots([k2, k1, f0 - TARGET]) if abs(k2) > 0 else np.array([(TARGET - f0) / k1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SimulationError(f"the fitted tuning curve never reaches {TARGET / 1e9:.2f} GHz")
    offset = roots[np.argmin(np.abs(roots))]
    return float(v0 + offset), float(k1 + 2 * k2 * offset)


def first_edge_shift(time, swing, fb_edges):
    """How much later (negative: earlier) the first fb edge follows its tank edge than the later fb edges do.

    The divider's first edge after its release comes through stages that start from reset,
    so its delay from the tank differs from the steady one. Each fb edge's delay is taken from
    the last rising tank edge before it, and the difference is wrapped into half a tank period.
    """
    rising = measure.crossings(time, swing, 0.0)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 3 or rising.size < 3 or fb_edges[0] <= rising[0]:
        raise SimulationError("the first fb edge's delay needs three fb edges after tank edges")
    delays = fb_edges - rising[np.searchsorted(rising, fb_edges) - 1]
    period = float(np.median(np.diff(rising)))
    # against the second edge's delay, so that delays on either side of a tank edge still compare
    delays = (delays - delays[1] + period / 2) % period - period / 2
    return float(delays[0] - np.median(delays[1:]))


def cycles_model(transistors, errors, offset, drift, shift):
    """The model's errors at the cycles' edges, and the step that it answers, with the first fb edge shift early or late.

    The step is the phase of fb's steady edges at the first reference edge, errors[0] - shift
    from the settled offset, so the first edge's own shift is not taken as part of it. That
    shift still goes through the first pump pulse, so the model sees it as drift on edge 0
    alone, and its first error is the measured one.
    """
    step = float(errors[0] - shift - offset)
    moved = np.array(drift, dtype=float)
    moved[0] += shift
    return drift_response(transistors, -step, moved), step


def model_response(parameters, run, offset):
    """The model's phase error at the run's reference edges, for the run's own first error."""
    return step_response(parameters, run["times"] - run["times"][0], float(-(run["errors"][0] - offset)))


def figures(corner, workers=WORKERS):
    started = monotonic()
    bench = Bench(corner, workers)
    search, span = bench.band_search()
    code = search.code
    trim, delta, chord = bench.calibrate(code, search.residual)
    fit = bench.fit(code)
    preset, kvco = lock_point(fit)

    # The cycles start at the fitted lock point, the vctrl that the settling run's oscillator
    # settles at, so they need not wait for that run. The short runs queue behind the two long ones.
    bench.start_cycles(code, trim, preset, TARGET)
    capacitance = bench.vctrl_capacitance(code, preset)
    bench.start_settle(code, trim, fit, capacitance, preset)
    bench.start_free(code, trim, preset, TARGET)
    bench.start_varactor(code, preset)
    settling = bench.settle(preset)
    offset = settling["offset"]
    window = (PUMP_HEADROOM, corner.vdd - PUMP_HEADROOM)
    bench.start_filter(settling["settled"])

    waves = bench.cycles(preset)
    cycling = cycle_figures(waves, corner.vdd)
    if cycling["times"].size != TRANSISTOR_CYCLES:
        raise SimulationError(f"the transistor run gave {cycling['times'].size} whole reference cycles, not {TRANSISTOR_CYCLES}")
    drift = bench.drift(cycling["times"])
    try:
        parts, network, failure = bench.filter_values(), bench.varactor(), None
    except (SimulationError, ModelError, measure.MeasureError) as error:
        parts, network, failure = None, None, error
    bench.finish()

    time = waves["time"]
    vco_edges = measure.crossings(time, waves["v(ip)"] - waves["v(in)"], 0.0)
    fb_edges = measure.crossings(time, waves["v(fb)"], corner.vdd / 2)
    count_errors, counts = measure.count_errors(vco_edges, fb_edges, RATIO, TRANSISTOR_CYCLES)
    shift = first_edge_shift(time, waves["v(ip)"] - waves["v(in)"], fb_edges[fb_edges > RELEASE])
    wrong = measure.wrong_corrections(cycling["errors"], cycling["charges"], int(np.sign(kvco)))
    power = measure.average_power(time, -waves["i(vsupply)"], corner.vdd, time[-1] - 2 * PERIOD, time[-1])
    block_power = {group: sum(measure.average_power(time, waves[f"i(v_meter_{name})"], corner.vdd, time[-1] - 2 * PERIOD,
                                                    time[-1]) for name in names)
                   for group, names in SUPPLY_GROUPS.items()}

    simulated = time[-1] - time[0]
    values = {
        "band_code": code, "band_residual": search.residual, "band_span_counts": span,
        "trim_code": trim, "calibration_delta": delta,
        "f_mid_ghz": bench.tuning(code, "mid")[0] / 1e9,
        "tuning_drift_mhz": max(abs(value[2]) for key, value in bench.frequencies.items() if key[0] == code) / 1e6,
        "kvco_mhz_per_v": kvco / 1e6, "chord_over_kvco": chord / kvco, "vctrl_preset_v": preset,
        "vctrl_capacitance_pf": capacitance * 1e12,
        "lock_error_ps": settling["deviation"] * 1e12, "static_offset_ps": offset * 1e12,
        "vctrl_settled_v": settling["settled"],
        "vctrl_excursion_mv": settling["excursion"] * 1e3,
        "pump_window_margin_mv": 1e3 * min(measure.window_margin(settling["pump_node"], *window),
                                           measure.window_margin(waves["v(cp_out)"], *window)),
        "count_errors": count_errors, "wrong_corrections": wrong, "first_error_ps": cycling["errors"][0] * 1e12,
        "first_edge_shift_ps": shift * 1e12,
        "last_error_ps": cycling["errors"][-1] * 1e12, "power_mw": power * 1e3,
        **{f"power_{group}_mw": value * 1e3 for group, value in block_power.items()},
        "cycles_simulated_ns": simulated * 1e9, "cycles_ms_cpu_per_step": bench.cpu["cycles"] / time.size * 1e3,
        "tuning_runs": sum(1 for key in bench.cpu if key.startswith("tuning")),
        "tuning_cpu_s": sum(value for key, value in bench.cpu.items() if key.startswith("tuning")),
        "settle_cpu_s": bench.cpu["settle"], "settle_gain_cpu_s": bench.cpu["settle_gain"], "cycles_cpu_s": bench.cpu["cycles"],
        "free_drift_ps": drift[-1] * 1e12, "free_cpu_s": bench.cpu["free"],
    }

    # Model against both runs. Its pump current is the one that the settling run's pump
    # delivered in the first cycles, because the trim table gives the design's current and
    # the comparison is about the loop's dynamics. The table's current is printed beside it.
    # The transistor oscillator of the cycles is still settling from its start-up (varactor
    # gate nets and the charge that they leave on vctrl), so its model gets the phase that
    # the free run's oscillator builds up alone.
    table_icp = RELATIVE_CURRENT[trim] * MIDDLE_CURRENT * corner.vdd / NOMINAL_VDD
    icp = measure.pump_gain(settling["gain_errors"], settling["gain_charges"], offset)
    values |= {"icp_ua": icp * 1e6, "icp_table_ua": table_icp * 1e6}
    values |= {"total_cpu_s": sum(bench.cpu.values()), "wall_s": monotonic() - started}
    try:
        if failure is not None:
            raise failure
        values |= {f"filter_{name}": value * (1e-3 if name[0] == "r" else 1e12) for name, value in parts.items()}
        values |= {"varactor_pole_mhz": 1e-6 / (2 * math.pi * network["r_varactor_bias"] * (network["c_varactor"] + network["c_coupling"])),
                   "varactor_zero_mhz": 1e-6 / (2 * math.pi * network["r_varactor_bias"] * network["c_coupling"]),
                   "vctrl_network_capacitance_pf": (network["c_vctrl"] + network["c_varactor"]) * 1e12}
        compared = {}
        for name, current in (("", icp), ("_table_current", table_icp)):
            parameters = LoopParameters(icp=current, kvco=abs(kvco), r1=parts["r1"], c1=parts["c1"], c2=parts["c2"],
                                        r3=parts["r3"], c3=parts["c3"], c_vctrl=capacitance, ratio=RATIO, f_ref=REFERENCE)
            # The settling run's oscillator is the behavioural one, with cvar alone on vctrl.
            transistors = replace(parameters, **network)
            responses = {"settling": (settling, (model_response(parameters, settling, offset), None)),
                         "cycles": (cycling, cycles_model(transistors, cycling["errors"], offset, drift, shift)),
                         "cycles_without_drift": (cycling, cycles_model(transistors, cycling["errors"], offset,
                                                                        np.zeros(drift.size), shift))}
            for run_name, (record, (response, step)) in responses.items():
                compared[run_name + name] = measure.step_error(record["errors"], response, offset, step)
    except (SimulationError, ModelError, measure.MeasureError) as error:
        # model_agreement then has no figure, and every other row keeps its own
        print(f"loop bench: no model comparison: {error}", file=sys.stderr)
        return values, counts, cycling, settling
    values |= {f"step_error_{name}_pct": compared[name][0] for name in compared}
    values |= {f"step_error_{name}_cycle": compared[name][1] for name in compared}
    values["step_error_pct"] = max(compared["settling"][0], compared["cycles"][0])
    return values, counts, cycling, settling


RUNS = {
    "lock_error_ps": "settling run", "static_offset_ps": "settling run", "vctrl_settled_v": "settling run",
    "vctrl_excursion_mv": "settling run", "pump_window_margin_mv": "settling run and transistor cycles",
    "count_errors": "transistor cycles", "wrong_corrections": "transistor cycles", "power_mw": "transistor cycles",
    "first_error_ps": "transistor cycles", "last_error_ps": "transistor cycles",
    "first_edge_shift_ps": "transistor cycles, the first fb edge's delay from the tank less the later edges'",
    "step_error_settling_pct": "settling run against the model", "step_error_cycles_pct": "transistor cycles against the model",
    "step_error_cycles_without_drift_pct": "transistor cycles against the model without the oscillator's free drift",
    "varactor_pole_mhz": "model bench's fit of the varactor gate network at the lock point, used for the cycles",
    "free_drift_ps": "free run, the oscillator and filter alone from the cycles' start, at the last cycle",
    "step_error_pct": "the larger of the settling and cycles comparisons", "icp_ua": "settling run, pump charge over phase error in the first cycles",
    "icp_table_ua": "trim table times the middle current, scaled by vdd",
    **{f"power_{group}_mw": "transistor cycles, the block's supply pins" for group in SUPPLY_GROUPS},
}


def verdict(spec_folder, limits, pending):
    """Exit status for make: every loop row that signoff sim judged is met, or pending."""
    rows = tomllib.loads(Path(limits).read_text())["spec"]
    names = {row["about"]: row["name"] for row in rows if row["figure"].startswith("loop.")}
    open_rows = {line.split()[0].rsplit(":", 1)[-1] for line in Path(pending).read_text().splitlines()
                 if line.strip() and not line.startswith("#") and line.split()[0].startswith("vigiq:spec:")}
    path = Path(spec_folder) / "table.md"
    if not path.is_file():
        print(f"{path} is missing, so signoff sim did not finish", file=sys.stderr)
        return 1
    judged, failed = 0, []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] not in names:
            continue
        judged += 1
        name, status = names[cells[0]], cells[-1]
        met = status.lower().startswith("met")
        if not met and name not in open_rows:
            failed.append(f"{name} ({status})")
        elif not met:
            print(f"{name}: {status}, pending")
    if judged < len(names):
        print(f"{path} holds {judged} of the loop bench's {len(names)} rows", file=sys.stderr)
        return 1
    if failed:
        print("loop rows not met: " + ", ".join(failed), file=sys.stderr)
        return 1
    print(f"loop rows: every one of {judged} met or pending")
    return 0


def main():
    if sys.argv[1:2] == ["verdict"] and len(sys.argv) == 5:
        return verdict(*sys.argv[2:])
    try:
        corner = Corner.from_environment()
        workers = int(os.environ.get("LOOP_WORKERS", WORKERS))
        if not 1 <= workers <= WORKERS:
            raise SimulationError(f"LOOP_WORKERS must be 1 to {WORKERS}, not {workers}")
        values, counts, cycling, settling = figures(corner, workers)
    except (SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        stop_runs()
    print("runs: settling run has the oscillator and divider behavioural, fitted at this corner; "
          "transistor cycles have every block as transistors; free run has the transistor oscillator "
          "and filter from the cycles' start, without pump or divider")
    print("divider counts, last cycles: " + " ".join(str(value) for value in counts))
    print("transistor cycles, phase error, ps: " + " ".join(f"{value * 1e12:.1f}" for value in cycling["errors"]))
    print("transistor cycles, pump charge, fC: " + " ".join(f"{value * 1e15:.2f}" for value in cycling["charges"]))
    print("settling run, first phase errors, ps: " + " ".join(f"{value * 1e12:.1f}" for value in settling["errors"][:12]))
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"loop bench failed: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    for name, source in RUNS.items():
        print(f"source of {name}: {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
