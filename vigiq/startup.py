"""Start-up and rotation correction bench: eight kick phases through the controller's read rule."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from model.rules import (BIAS_SETTLE_CYCLES, ENABLE_SETTLE_CYCLES, REF_HZ, ROTATION_GAP_CYCLES, ROTATION_READS,
                         rotation_swap)
from vigiq.measure import MeasureError, charge_per_cycle, crossings
from vigiq.spice import ROOT, Corner, SimulationError, body, run, table

FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY
KICKS = 8
BAND = 8
TOP = "spice/vigiq.spice"
WIRING = ["spice/qvco.spice"]
BLOCKS = {"bias", "qvco", "clk_buffer", "div_input", "rotation_detect"}
CONTROLS = {"en_bias": 1, "en_osc": 1, "en_rot": 1, "div_rst": 1, "swap": 0,
            "band0": BAND & 1, "band1": BAND >> 1 & 1, "band2": BAND >> 2 & 1, "band3": BAND >> 3 & 1}
OUTPUTS = ["clk0p", "clk0n", "clk90p", "clk90n", "clk180p", "clk180n", "clk270p", "clk270n"]
GATE_NETS = [f"xosc.xcore.{kind}_{node}" for kind in ("gn", "gp") for node in ("ip", "in", "qp", "qn")]
BIAS_NETS = ["vcm", "vbgn", "vbgp", "vbn"]

# controller timing, from the start of each run; en rises at ENABLE_TIME
ENABLE_TIME = 1e-9
KICK_TIME = 1.2e-9
KICK_CURRENT = 0.5e-3
KICK_WIDTH = 80e-12
# The controller waits 64 reference cycles after en and reads 4 cycles apart. The bench
# reads as often, but 4 ns apart from 32 ns after the edge, and it fails unless every gate
# and bias net has settled by the first read and none is still moving enough to matter by
# the real one. With the larger clock buffers vbgn settles up to 26 ns after the edge at slow.
READ_TIMES = tuple(ENABLE_TIME + 32e-9 + index * 4e-9 for index in range(ROTATION_READS))
DECISION_TIME = READ_TIMES[-1] + 0.5e-9
STOP_TIME = DECISION_TIME + 3.5e-9
MAX_STEP = 5e-12
PERIOD_EDGES = (20, 40)

# Settling of the stack gate and bias nets after the enable edge, printed beside the reads.
# A net counts as still moving when its trend would carry it past the tolerance
# before the controller's wait is over.
SETTLE_TOLERANCE = 0.01
DRIFT_SPAN = 4e-9
WAIT = 200e-9

# controller's own sequence, run outside CI (STARTUP_RUN=sequence)
REFERENCE_PERIOD = 1 / REF_HZ
# q_leads passes the controller's two-flop synchroniser, so the pin is taken two reference
# cycles before each of the sequencer's reads, and swap changes on the edge of the last read.
# en_osc and en_rot rise one cycle after the sequencer enters its enable wait.
SYNC_CYCLES = 2
SEQUENCE_READS = tuple(ENABLE_TIME + (ENABLE_SETTLE_CYCLES + (index + 1) * ROTATION_GAP_CYCLES - SYNC_CYCLES)
                       * REFERENCE_PERIOD for index in range(ROTATION_READS))
SEQUENCE_SWAP = ENABLE_TIME + (ENABLE_SETTLE_CYCLES + ROTATION_READS * ROTATION_GAP_CYCLES) * REFERENCE_PERIOD
# Kick 6 turned to Q lagging I last on the bench at slow_cold and at fast and 125 C, and kick 5
# came next at slow_cold.
SEQUENCE_KICKS = (5, 6)
BIAS_EDGE = 100e-9
BIAS_WAIT = BIAS_SETTLE_CYCLES * REFERENCE_PERIOD
BIAS_STOP = BIAS_EDGE + BIAS_WAIT + 0.3e-6
BIAS_MAX_STEP = 10e-9
CURRENT_TOLERANCE = 0.05
CURRENT_SPAN = 20e-9

# logic levels of q_leads and the window for "Q lags I by about 90 degrees"
HIGH = 0.7
LOW = 0.3
LAG_WINDOW = (60.0, 120.0)
PHASE_CYCLES = 6
MINIMUM_SWING = 0.2


# measurement

def phase_after(time, reference, other, cycles=PHASE_CYCLES, period=PERIOD, spread=0.2, match=0.02):
    """Phase of other's rising zero crossings after reference's, in degrees from 0 to 360.

    Taken over the last cycles of reference. The reference must run within spread of period and
    the other clock within match of the reference, so a halved or doubled clock fails rather
    than reading as a phase.
    """
    reference_edges = crossings(time, reference, 0.0)
    other_edges = crossings(time, other, 0.0)
    if reference_edges.size < cycles + 1 or other_edges.size < cycles + 1:
        raise MeasureError(f"a phase over {cycles} cycles needs {cycles + 1} rising edges of each clock, "
                           f"the waveforms have {reference_edges.size} and {other_edges.size}")
    reference_edges, other_edges = reference_edges[-cycles - 1:], other_edges[-cycles - 1:]
    reference_period = float(np.mean(np.diff(reference_edges)))
    other_period = float(np.mean(np.diff(other_edges)))
    if abs(reference_period / period - 1) > spread:
        raise MeasureError(f"the reference clock's period is {reference_period * 1e12:.1f} ps, "
                           f"not within {spread:.0%} of {period * 1e12:.1f} ps")
    if abs(other_period / reference_period - 1) > match:
        raise MeasureError(f"the clocks' periods differ: {reference_period * 1e12:.1f} and {other_period * 1e12:.1f} ps")
    # circular mean, so phases near 0 and 360 do not average to 180
    angles = 2 * np.pi * np.array([other_edges[np.argmin(np.abs(other_edges - edge))] - edge
                                   for edge in reference_edges]) / reference_period
    return float(np.degrees(np.angle(np.mean(np.exp(1j * angles)))) % 360)


def remaining_drift(centres, means, end, span, wait_end):
    """How far the cycle means will still move between end and wait_end, from their last three spans.

    Each further span is taken to move by the last step times the ratio of the last two steps
    (a geometric tail), or by the last step again when the steps do not shrink.
    """
    bins = [(centres >= end - (index + 1) * span) & (centres < end - index * span) for index in (2, 1, 0)]
    if not all(np.any(chosen) for chosen in bins):
        raise MeasureError("the drift needs cycle means in each of the last three spans")
    first, second, third = (float(np.mean(means[chosen])) for chosen in bins)
    step, last_step = second - first, third - second
    if step * last_step <= 0:
        return max(abs(step), abs(last_step))
    spans = max(wait_end - end, 0.0) / span
    ratio = min(last_step / step, 1.0)
    if ratio == 1.0:
        return abs(last_step) * spans
    return abs(last_step) * ratio * (1 - ratio ** spans) / (1 - ratio)


def settle_time(time, value, edge, boundaries, tolerance=SETTLE_TOLERANCE, span=DRIFT_SPAN, wait=WAIT):
    """Time from edge until the cycle means of value stay within tolerance of the last one.

    boundaries are the oscillation's cycle starts (rising zero crossings of a tank), so the
    means carry no ripple. What the net will still move before wait after the edge (the
    controller's wait) must stay within the tolerance, else the net is still moving and
    the answer is None, as it is when the last excursion falls within span of the end.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("a settling waveform needs a rising time axis and values of equal length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the settling waveform holds a value that is not a number")
    boundaries = boundaries[(boundaries > edge) & (boundaries <= time[-1])]
    if np.any(np.diff(boundaries) <= 0):
        raise MeasureError("the cycle boundaries must rise")
    if boundaries.size < 3 or boundaries[-1] - boundaries[0] < 3 * span:
        return None
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at = np.interp(boundaries, time, cumulative)
    means = np.diff(at) / np.diff(boundaries)
    centres = (boundaries[1:] + boundaries[:-1]) / 2
    if wait > 0 and remaining_drift(centres, means, boundaries[-1], span, edge + wait) > tolerance:
        return None
    outside = np.flatnonzero(np.abs(means - means[-1]) > tolerance)
    if outside.size == 0:
        return float(boundaries[0] - edge)
    if centres[outside[-1]] >= centres[-1] - span:
        return None
    return float(boundaries[outside[-1] + 1] - edge)


def offset_at(time, value, boundaries, moment, span=CURRENT_SPAN):
    """How far the cycle mean of value around moment lies from its mean over the last span."""
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 3 or not boundaries[0] < moment < boundaries[-1] - span:
        raise MeasureError("the offset needs whole cycles around the moment and a last span after it")
    means = charge_per_cycle(time, value, boundaries) / np.diff(boundaries)
    centres = (boundaries[1:] + boundaries[:-1]) / 2
    final = float(np.mean(means[centres > boundaries[-1] - span]))
    return float(np.interp(moment, centres, means)) - final


def level(value, vdd, high=HIGH, low=LOW):
    """1 above high x vdd, 0 below low x vdd, None between them."""
    if not np.isfinite(value):
        raise MeasureError("a read of q_leads is not a number")
    if value >= high * vdd:
        return 1
    if value <= low * vdd:
        return 0
    return None


def reads(time, value, times, vdd):
    """q_leads read as logic levels at the controller's sample times."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("q_leads needs a time axis and values of equal length")
    if min(times) < time[0] or max(times) > time[-1]:
        raise MeasureError("a read time lies outside the waveform")
    return [level(float(np.interp(moment, time, value)), vdd) for moment in times]


def decision(values):
    """The swap the controller sets by its rule: 1 or 0 when every read agrees, None otherwise.

    A read between the logic levels counts as a disagreement.
    """
    if len(values) != ROTATION_READS:
        raise MeasureError(f"the read rule takes {ROTATION_READS} reads, not {len(values)}")
    if any(value is None for value in values):
        return None
    swap = rotation_swap(values)
    return None if swap is None else int(swap)


def excursion_end(time, value, reference, edge, tolerance=SETTLE_TOLERANCE):
    """Time from edge until value stays within tolerance of reference, None if it ends outside."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("a settling waveform needs a rising time axis and values of equal length")
    if not (np.all(np.isfinite(value)) and np.isfinite(reference)):
        raise MeasureError("the settling waveform or its reference is not a number")
    if not time[0] <= edge < time[-1]:
        raise MeasureError("the edge lies outside the waveform")
    outside = np.flatnonzero(np.abs(value - reference) > tolerance)
    if outside.size and outside[-1] == value.size - 1:
        return None
    if outside.size == 0 or time[outside[-1]] < edge:
        return 0.0
    return float(time[outside[-1] + 1] - edge)


def read_level_from(time, value, wanted, vdd):
    """The last time at which q_leads was not at level wanted, or None when it never is."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("q_leads needs a time axis and values of equal length")
    if wanted is None:
        return None
    away = np.flatnonzero([level(float(sample), vdd) != wanted for sample in value])
    if away.size and away[-1] == value.size - 1:
        return None
    return float(time[away[-1] + 1]) if away.size else float(time[0])


def lagging(phase, window=LAG_WINDOW):
    return window[0] <= phase <= window[1]


def reversed_start(swing, swap_wanted, swap_applied, phase):
    """A start is reversed unless it started, the reads agreed, the swap followed them and Q lags I."""
    return not (swing >= MINIMUM_SWING and swap_wanted is not None and swap_applied == swap_wanted
                and phase is not None and lagging(phase))


# bench

@dataclass(frozen=True)
class Timing:
    reads: tuple
    decision: float
    swap: float
    stop: float


BENCH_TIMING = Timing(READ_TIMES, DECISION_TIME, DECISION_TIME + 0.1e-9, STOP_TIME)
SEQUENCE_TIMING = Timing(SEQUENCE_READS, SEQUENCE_READS[-1] + 0.5e-9, SEQUENCE_SWAP, SEQUENCE_SWAP + 3.5e-9)


class Bench:
    def __init__(self, corner, sequence=False):
        self.corner = corner
        self.sequence = sequence
        _, lines = body(ROOT / TOP, "vigiq")
        self.lines = self.subset(lines)
        if sequence:
            self.lines = self.metered(self.lines)
        self.cpu = {}

    @staticmethod
    def subset(lines, blocks=BLOCKS):
        def block(line):
            words = line.split()
            return words[-1] if words and words[0].lower().startswith("x") else None

        kept = [line for line in lines if block(line) in blocks]
        nets = {word for line in kept for word in line.split()[1:-1]}
        wires = [line for line in lines if not block(line) and line.split()[1] in nets]
        return kept + wires

    @staticmethod
    def metered(lines):
        """The oscillator fed through an ammeter of its own."""
        found = [index for index, line in enumerate(lines) if line.split()[0].lower() == "xosc"]
        if len(found) != 1:
            raise SimulationError("the top level holds no single oscillator instance xosc")
        words = lines[found[0]].split()
        if words[1:-1].count("vdd") != 1:
            raise SimulationError("the oscillator instance has no single vdd port")
        words = [words[0], *("vdd_core" if word == "vdd" else word for word in words[1:-1]), words[-1]]
        return [*lines[:found[0]], " ".join(words), *lines[found[0] + 1:], "v_core vdd vdd_core 0"]

    def circuit(self, edges, levels=None):
        """The oscillator section with its controls, each in edges rising at its time."""
        vdd = self.corner.vdd
        controls = {**CONTROLS, **(levels or {})}
        lines = list(self.lines)
        # the divider's first stage, held in reset as during the read, and the TSPC clock input after it
        lines += ["xdiv2 divck_p divck_n ck2 ck2b vbn div_rst vdd vss div2_cml",
                  "xtspc_clock ck2 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3", "cw_ck2 ck2 vss 5f"]
        # 100 fF a side at each clock output
        lines += [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in OUTPUTS]
        lines += ["cw_q_leads q_leads vss 5f"]
        lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
        for name, value in controls.items():
            if name == "swap":
                lines += ["v_swap swap_drive 0 pwl(0 0 1 0)"]
            elif name in edges:
                moment = edges[name]
                lines += [f"v_{name} {name}_drive 0 pwl(0 0 {moment:.4e} 0 {moment + 50e-12:.4e} {vdd:.4f})"]
            else:
                lines += [f"v_{name} {name}_drive 0 dc {value * vdd:.4f}"]
            lines += [f"r_{name} {name}_drive {name} 1k"]
        # vctrl at the middle calibration tap, through about the tap's own resistance
        lines += [f"v_vctrl vctrl_drive 0 dc {vdd / 2:.4f}", "r_vctrl vctrl_drive vctrl 10k"]
        return lines

    def deck(self, title, lines, analysis):
        includes = [self.corner.header, self.corner.netlist, *(ROOT / path for path in WIRING)]
        return "\n".join([f"* vigiq startup bench, {title}", *(f'.include "{path}"' for path in includes), "",
                          *lines, "", *analysis, ".end", ""])

    def vectors(self):
        vectors = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(q_leads)", "v(swap)", *(f"v({net})" for net in OUTPUTS),
                   *(f"v({net})" for net in GATE_NETS + BIAS_NETS)]
        return vectors + (["i(v_core)"] if self.sequence else [])

    # kicked starts

    def kicks_deck(self, runs, period=None):
        """One transient for each (kick, timing) in runs.

        Without a tank period the first run must be kick 0, which measures it for the others.
        """
        if period is None and (not runs or runs[0][0] != 0):
            raise SimulationError("the kicked starts begin with kick 0, which measures the tank period")
        vdd = self.corner.vdd
        # The controller raises the detector's enable with the oscillator's, and the bench holds it high.
        edges = {"en_osc": ENABLE_TIME, "en_rot": ENABLE_TIME} if self.sequence else {"en_osc": ENABLE_TIME}
        lines = self.circuit(edges)
        lines += [f"ik_i ip in pulse(0 {KICK_CURRENT:.4e} {KICK_TIME:.4e} 20p 20p {KICK_WIDTH:.4e} 1)",
                  f"ik_q qp qn pulse(0 {KICK_CURRENT:.4e} {KICK_TIME:.4e} 20p 20p {KICK_WIDTH:.4e} 1)"]
        vectors = self.vectors()
        # Full precision in the tables: ngspice restarts with steps of 1e-18 s at the read stop,
        # and with ten digits those rows print with equal times.
        analysis = [".options method=trap klu", ".save " + " ".join(vectors), ".control", "set num_threads=1",
                    "set wr_singlescale", "set wr_vecnames", "set numdgt=16"]
        threshold = HIGH * vdd
        floor = LOW * vdd
        for kick, timing in runs:
            swap_on = f"[ 0 0 {timing.swap:.4e} 0 {timing.swap + 50e-12:.4e} {vdd:.4f} ]"
            # The Q kick trails the I kick by kick/8 of the tank period that kick 0 measured.
            if period is not None:
                spacing = f"{period:.6e}"
            else:
                spacing = "$tank_period"
            analysis += [f"echo kick {kick}",
                         f"let delay = {KICK_TIME:.4e} + {kick} * {spacing} / {KICKS}" if kick else
                         f"let delay = {KICK_TIME:.4e}",
                         f"alter @ik_q[pulse] = [ 0 {KICK_CURRENT:.4e} $&delay 20p 20p {KICK_WIDTH:.4e} 1 ]",
                         "alter @v_swap[pwl] = [ 0 0 1 0 ]",
                         f"stop when time = {timing.decision:.4e}",
                         f"tran 1p {timing.stop:.4e} 0 {MAX_STEP:.4e}"]
            for index, moment in enumerate(timing.reads):
                analysis += [f"meas tran read{index} find v(q_leads) at={moment:.4e}"]
            highs = " & ".join(f"(read{index} gt {threshold:.4f})" for index in range(len(timing.reads)))
            lows = " & ".join(f"(read{index} lt {floor:.4f})" for index in range(len(timing.reads)))
            analysis += [f"let agree_high = {highs}", f"let agree_low = {lows}",
                         "if agree_high", f"alter @v_swap[pwl] = {swap_on}", "end",
                         "echo kick_reads " + " ".join(f"$&read{index}" for index in range(len(timing.reads))),
                         "resume", f"wrdata kick{kick}.txt " + " ".join(vectors)]
            if not kick:
                # The edges are counted from the I kick. Before it the tank rests at round-off level,
                # and its noise crossed zero 4 to 16 times, which moved the window by up to 5 % of a period.
                analysis += [f"meas tran edge_a when v(ip)=v(in) rise={PERIOD_EDGES[0]} td={KICK_TIME:.4e}",
                             f"meas tran edge_b when v(ip)=v(in) rise={PERIOD_EDGES[1]} td={KICK_TIME:.4e}",
                             f"let tank_period = (edge_b - edge_a) / {PERIOD_EDGES[1] - PERIOD_EDGES[0]}",
                             "set tank_period = $&tank_period", "echo tank_period $tank_period"]
            # reset sets the circuit's time back to zero, else the next stop lies in the past and is dropped
            analysis += ["delete all", "destroy all", "reset"]
        analysis += [".endc"]
        return self.deck("eight kick phases" if not self.sequence else "the controller's enable and reads",
                         lines, analysis), vectors

    @staticmethod
    def tank_period(log):
        match = re.search(r"(?m)^tank_period\s+([-+0-9.eE]+)\s*$", log)
        if not match:
            raise SimulationError("kick 0 gave no tank period")
        return float(match[1])

    def kicks(self, runs=tuple((kick, BENCH_TIMING) for kick in range(KICKS)), name="kicks", period=None, minutes=30):
        text, vectors = self.kicks_deck(list(runs), period)
        result = run(self.corner.folder, name, text, minutes=minutes)
        self.cpu[name] = result.cpu_seconds
        if period is None:
            period = self.tank_period(result.log)
        self.period = period
        starts = []
        for kick, timing in runs:
            waves = table(self.corner.folder / f"kick{kick}.txt", ["time", *vectors])
            starts.append(self.start(kick, timing, waves, KICK_TIME + kick * period / KICKS))
        return starts

    def start(self, kick, timing, waves, delay):
        vdd = self.corner.vdd
        time = waves["time"]
        before = time < timing.decision
        tank_i = waves["v(ip)"] - waves["v(in)"]
        tank_q = waves["v(qp)"] - waves["v(qn)"]
        late = time > timing.reads[0]
        swing = float(np.ptp(tank_i[late & before]))
        try:
            rotation = phase_after(time[before], tank_i[before], tank_q[before])
        except MeasureError:
            rotation = None
        values = reads(time, waves["v(q_leads)"], timing.reads, vdd)
        wanted = decision(values)
        reading = (time >= timing.reads[0]) & (time <= timing.reads[-1])
        steady = {level(float(np.min(waves["v(q_leads)"][reading])), vdd),
                  level(float(np.max(waves["v(q_leads)"][reading])), vdd)} == {values[0]}
        applied = level(float(waves["v(swap)"][-1]), vdd)
        final_read = read_level_from(time[before], waves["v(q_leads)"][before], values[0], vdd)
        clk0 = waves["v(clk0p)"] - waves["v(clk0n)"]
        clk90 = waves["v(clk90p)"] - waves["v(clk90n)"]
        try:
            phase = phase_after(time, clk0, clk90)
        except MeasureError:
            phase = None
        # The deck leaves swap low unless every read was high, so check it against the rule here.
        expected = 0 if wanted is None else wanted
        if applied != expected:
            raise SimulationError(f"kick {kick}: the deck set swap to {applied} where the read rule gives {expected}")
        cycles = crossings(time[before], tank_i[before], 0.0)
        # A long run covers the controller's wait itself, so no trend is extrapolated there.
        wait = WAIT if timing is BENCH_TIMING else 0.0
        settle = {net: settle_time(time[before], waves[f"v({net})"][before], ENABLE_TIME, cycles, wait=0.0)
                  for net in GATE_NETS + BIAS_NETS}
        moving = [net for net in GATE_NETS + BIAS_NETS
                  if settle_time(time[before], waves[f"v({net})"][before], ENABLE_TIME, cycles, wait=wait) is None]
        # the rotation that the kicks set, over the first cycles after the later kick
        early = (time > delay + PERIOD) & (time < delay + 6 * PERIOD)
        try:
            initial = phase_after(time[early], tank_i[early], tank_q[early], cycles=3, match=0.1)
        except MeasureError:
            initial = None
        found = dict(kick=kick, timing=timing, swing=swing, initial=initial, rotation=rotation, reads=values,
                     steady=steady, final_read=final_read, swap=applied, phase=phase, settle=settle, moving=moving,
                     reversed=reversed_start(swing, wanted, applied, phase),
                     start=waves_at_start(waves, GATE_NETS + BIAS_NETS))
        if timing is not BENCH_TIMING:
            found["offsets"] = {net: offset_at(time[before], waves[f"v({net})"][before], cycles, READ_TIMES[0])
                                for net in GATE_NETS + BIAS_NETS}
        if "i(v_core)" in waves:
            found["current"], found["current_settle"] = self.core_current(time[before], waves["i(v_core)"][before],
                                                                          cycles)
        return found

    @staticmethod
    def core_current(time, current, cycles):
        """The core's mean current over the last span, and when its cycle means came within 5 % of it."""
        final = float(np.mean(current[time > time[-1] - CURRENT_SPAN]))
        return final, settle_time(time, current, ENABLE_TIME, cycles, tolerance=CURRENT_TOLERANCE * abs(final),
                                  wait=0.0)

    # bias enable edge, core held off as by the controller

    def bias_deck(self):
        lines = self.circuit({"en_bias": BIAS_EDGE}, levels={"en_osc": 0, "en_rot": 0})
        vectors = [*(f"v({net})" for net in GATE_NETS + BIAS_NETS), "i(v_core)", "i(vsupply)"]
        analysis = [".options method=trap klu", ".save " + " ".join(vectors), ".control", "set num_threads=1",
                    "set wr_singlescale", "set wr_vecnames",
                    f"tran 1n {BIAS_STOP:.4e} 0 {BIAS_MAX_STEP:.4e}",
                    "wrdata bias.txt " + " ".join(vectors), ".endc"]
        return self.deck("bias enable edge", lines, analysis), vectors

    def bias_edge(self, minutes=30):
        text, vectors = self.bias_deck()
        result = run(self.corner.folder, "bias", text, minutes=minutes)
        self.cpu["bias"] = result.cpu_seconds
        return table(self.corner.folder / "bias.txt", ["time", *vectors])


def waves_at_start(waves, nets):
    return {net: float(waves[f"v({net})"][0]) for net in nets}


def bias_figures(waves, reference):
    """Settling of each net after the bias enable edge, against the operating point that the starts begin from."""
    time = waves["time"]
    moment = BIAS_EDGE + BIAS_WAIT
    figures = {}
    for net, value in reference.items():
        trace = waves[f"v({net})"]
        figures[net] = dict(settle=excursion_end(time, trace, value, BIAS_EDGE),
                            error=float(np.interp(moment, time, trace)) - value,
                            peak=float(np.max(trace[time > BIAS_EDGE])))
    return figures


def describe(value, form="{:.1f}"):
    return "none" if value is None else form.format(value)


def read_settling(moment):
    if moment is None:
        return "never at that level for good"
    if moment <= 0:
        return "at that level throughout"
    return f"at that level from {(moment - ENABLE_TIME) * 1e9:.1f} ns"


def report(starts):
    for start in starts:
        after = ", ".join(f"{(moment - ENABLE_TIME) * 1e9:.0f}" for moment in start["timing"].reads)
        print(f"kick {start['kick']}: tank swing {start['swing']:.3f} V, Q after I at the tanks "
              f"{describe(start['rotation'])} deg, reads at {after} ns "
              f"{' '.join(describe(value, '{}') for value in start['reads'])}"
              f"{'' if start['steady'] else ' (q_leads moves between the reads)'}"
              f" ({read_settling(start['final_read'])}), "
              f"swap {start['swap']}, clk90 after clk0 {describe(start['phase'])} deg"
              f"{', reversed' if start['reversed'] else ''}")
    for start in starts:
        settled = {net: moment for net, moment in start["settle"].items() if moment is not None}
        worst = max(settled, key=settled.get) if settled else None
        unsettled = sorted(set(start["settle"]) - set(settled))
        print(f"kick {start['kick']}: Q after I {describe(start['initial'])} deg just after the kicks; enable edge "
              + (f"settled in {settled[worst] * 1e9:.1f} ns ({worst})" if worst else "never settled")
              + (f", not within the run: {', '.join(unsettled)}" if unsettled else "")
              + (f", still moving by the trend over the controller's wait: {', '.join(start['moving'])}"
                 if start["moving"] else "")
              + (f"; core current {start['current'] * 1e3:.2f} mA, within 5 % after "
                 f"{describe(None if start['current_settle'] is None else start['current_settle'] * 1e9)} ns"
                 if "current" in start else ""))
        if "offsets" in start:
            worst = max(start["offsets"], key=lambda net: abs(start["offsets"][net]))
            print(f"kick {start['kick']}: at the bench's first read {worst} lies "
                  f"{start['offsets'][worst] * 1e3:+.1f} mV from its mean over the last "
                  f"{CURRENT_SPAN * 1e9:.0f} ns before the decision")


def unsettled_before_reads(starts):
    return [start["kick"] for start in starts
            if start["moving"] or any(moment is None or ENABLE_TIME + moment > start["timing"].reads[0]
                                      for moment in start["settle"].values())]


def main():
    mode = os.environ.get("STARTUP_RUN", "bench")
    if mode not in ("bench", "sequence"):
        print(f"startup bench failed: STARTUP_RUN is {mode!r}, not bench or sequence", file=sys.stderr)
        return 1
    if mode == "sequence":
        return sequence()
    try:
        corner = Corner.from_environment()
        bench = Bench(corner)
        # Kick 0 runs alone and measures the tank period for the others, which run only when it
        # started the right way round: a reversed start already fails the row.
        starts = bench.kicks([(0, BENCH_TIMING)], name="kick0")
        if not starts[0]["reversed"]:
            starts += bench.kicks([(kick, BENCH_TIMING) for kick in range(1, KICKS)], name="kicks", period=bench.period)
    except (SimulationError, MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1

    print("read rule: swap set only when every read of q_leads agrees")
    report(starts)
    for name, seconds in bench.cpu.items():
        print(f"cpu seconds, {name}: {seconds:.1f}")
    if len(starts) < KICKS:
        # The simulation came through and its figure fails the row, so the bench exits 0 and the
        # row, not a crash, reports the reversed start.
        print(f"kicks_run = {len(starts)}")
        print(f"reversed_starts = {sum(start['reversed'] for start in starts)}")
        print(f"startup: kick 0 ended with Q leading I, so kicks 1 to {KICKS - 1} were not run", file=sys.stderr)
        return 0

    early = unsettled_before_reads(starts)
    if early:
        print(f"startup bench failed: at kicks {', '.join(map(str, early))} the stack gate or bias nets had not "
              "settled by the first read, so the reads do not stand for the controller's", file=sys.stderr)
        return 1
    print(f"reversed_starts = {sum(start['reversed'] for start in starts)}")
    return 0


def sequence():
    """The controller's timing: the bias enable edge with the core off, then the enable wait and the reads."""
    try:
        corner = Corner.from_environment()
        bench = Bench(corner, sequence=True)
        bias = bench.bias_edge()
        starts = bench.kicks([(0, BENCH_TIMING)], name="period")
        # The long starts share nothing but the tank period, so they run side by side.
        with ThreadPoolExecutor(max_workers=len(SEQUENCE_KICKS)) as pool:
            futures = [pool.submit(bench.kicks, [(kick, SEQUENCE_TIMING)], f"sequence{kick}", bench.period)
                       for kick in SEQUENCE_KICKS]
            starts += [start for future in futures for start in future.result()]
        figures = bias_figures(bias, starts[1]["start"])
    except (SimulationError, MeasureError) as error:
        print(f"startup sequence failed: {error}", file=sys.stderr)
        return 1

    print(f"bias enable edge, core off: en_osc {BIAS_WAIT * 1e6:.2f} us after en_bias")
    for net, figure in figures.items():
        print(f"  {net}: peak {figure['peak']:.3f} V, within 10 mV of the operating point after "
              f"{describe(None if figure['settle'] is None else figure['settle'] * 1e6, '{:.2f}')} us, "
              f"{figure['error'] * 1e3:+.2f} mV from it at en_osc")
    time = bias["time"]
    at_enable = (time > BIAS_EDGE + BIAS_WAIT - CURRENT_SPAN) & (time <= BIAS_EDGE + BIAS_WAIT)
    print(f"  supply current {np.mean(-bias['i(vsupply)'][at_enable]) * 1e3:.3f} mA, core current "
          f"{np.mean(bias['i(v_core)'][at_enable]) * 1e6:.2f} uA at en_osc")
    print("read rule: swap set only when every read of q_leads agrees; kick 0 runs with the bench's reads")
    report(starts)
    for name, seconds in bench.cpu.items():
        print(f"cpu seconds, {name}: {seconds:.1f}")

    long_runs = starts[1:]
    settles = [figure["settle"] for figure in figures.values()]
    bias_settle = None if any(value is None for value in settles) else max(settles)
    enable_settles = [moment for start in long_runs for moment in start["settle"].values()]
    enable_settle = None if any(value is None for value in enable_settles) else max(enable_settles)
    print(f"sequence_reversed_starts = {sum(start['reversed'] for start in long_runs)}")
    print(f"bias_error_mv = {max(abs(figure['error']) for figure in figures.values()) * 1e3:.2f}")
    if bias_settle is not None:
        print(f"bias_settle_us = {bias_settle * 1e6:.2f}")
    if enable_settle is not None:
        print(f"enable_settle_ns = {enable_settle * 1e9:.1f}")

    failures = []
    if bias_settle is None or bias_settle > BIAS_WAIT:
        failures.append("a stack gate or bias net was not within 10 mV of its operating point at en_osc")
    if unsettled_before_reads(long_runs):
        failures.append("a stack gate or bias net had not settled by the first read")
    if any(start["reversed"] for start in long_runs):
        failures.append("a start ended with Q leading I")
    for failure in failures:
        print(f"startup sequence failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
