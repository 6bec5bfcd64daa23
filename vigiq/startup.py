"""Start-up and rotation correction bench: eight kick phases through the controller's read rule."""

import re
import sys

import numpy as np

from model.rules import ROTATION_READS, rotation_swap
from vigiq.measure import MeasureError, crossings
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
# reads as often, but 4 ns apart from 16 ns after the edge, and it fails unless every gate
# and bias net has settled by the first read and none is still moving enough to matter by
# the real one.
READ_TIMES = tuple(ENABLE_TIME + 16e-9 + index * 4e-9 for index in range(ROTATION_READS))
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


def lagging(phase, window=LAG_WINDOW):
    return window[0] <= phase <= window[1]


def reversed_start(swing, swap_wanted, swap_applied, phase):
    """A start is reversed unless it started, the reads agreed, the swap followed them and Q lags I."""
    return not (swing >= MINIMUM_SWING and swap_wanted is not None and swap_applied == swap_wanted
                and phase is not None and lagging(phase))


# bench

class Bench:
    def __init__(self, corner):
        self.corner = corner
        _, lines = body(ROOT / TOP, "vigiq")
        self.lines = self.subset(lines)
        self.cpu = {}

    @staticmethod
    def subset(lines):
        def block(line):
            words = line.split()
            return words[-1] if words and words[0].lower().startswith("x") else None

        kept = [line for line in lines if block(line) in BLOCKS]
        nets = {word for line in kept for word in line.split()[1:-1]}
        wires = [line for line in lines if not block(line) and line.split()[1] in nets]
        return kept + wires

    def circuit(self, enable=ENABLE_TIME):
        vdd = self.corner.vdd
        lines = list(self.lines)
        # the divider's first stage, held in reset as during the read, and the TSPC clock input after it
        lines += ["xdiv2 divck_p divck_n ck2 ck2b vbn div_rst vdd vss div2_cml",
                  "xtspc_clock ck2 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3", "cw_ck2 ck2 vss 5f"]
        # 100 fF a side at each clock output
        lines += [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in OUTPUTS]
        lines += ["cw_q_leads q_leads vss 5f"]
        lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0"]
        for name, value in CONTROLS.items():
            if name == "swap":
                lines += ["v_swap swap_drive 0 pwl(0 0 1 0)"]
            elif name == "en_osc":
                lines += [f"v_en_osc en_osc_drive 0 pwl(0 0 {enable:.4e} 0 {enable + 50e-12:.4e} {vdd:.4f})"]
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

    # kicked starts

    def kicks_deck(self):
        vdd = self.corner.vdd
        lines = self.circuit()
        lines += [f"ik_i ip in pulse(0 {KICK_CURRENT:.4e} {KICK_TIME:.4e} 20p 20p {KICK_WIDTH:.4e} 1)",
                  f"ik_q qp qn pulse(0 {KICK_CURRENT:.4e} {KICK_TIME:.4e} 20p 20p {KICK_WIDTH:.4e} 1)"]
        vectors = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(q_leads)", "v(swap)", *(f"v({net})" for net in OUTPUTS),
                   *(f"v({net})" for net in GATE_NETS + BIAS_NETS)]
        analysis = [".options method=trap", ".save " + " ".join(vectors), ".control", "set num_threads=1",
                    "set wr_singlescale", "set wr_vecnames"]
        threshold = HIGH * vdd
        floor = LOW * vdd
        swap_on = f"[ 0 0 {DECISION_TIME + 0.1e-9:.4e} 0 {DECISION_TIME + 0.15e-9:.4e} {vdd:.4f} ]"
        for kick in range(KICKS):
            # The Q kick trails the I kick by kick/8 of the tank period that kick 0 measured.
            analysis += [f"echo kick {kick}",
                         f"let delay = {KICK_TIME:.4e} + {kick} * $tank_period / {KICKS}" if kick else
                         f"let delay = {KICK_TIME:.4e}",
                         f"alter @ik_q[pulse] = [ 0 {KICK_CURRENT:.4e} $&delay 20p 20p {KICK_WIDTH:.4e} 1 ]",
                         "alter @v_swap[pwl] = [ 0 0 1 0 ]",
                         f"stop when time = {DECISION_TIME:.4e}",
                         f"tran 1p {STOP_TIME:.4e} 0 {MAX_STEP:.4e}"]
            for index, moment in enumerate(READ_TIMES):
                analysis += [f"meas tran read{index} find v(q_leads) at={moment:.4e}"]
            highs = " & ".join(f"(read{index} gt {threshold:.4f})" for index in range(len(READ_TIMES)))
            lows = " & ".join(f"(read{index} lt {floor:.4f})" for index in range(len(READ_TIMES)))
            analysis += [f"let agree_high = {highs}", f"let agree_low = {lows}",
                         "if agree_high", f"alter @v_swap[pwl] = {swap_on}", "end",
                         "echo kick_reads " + " ".join(f"$&read{index}" for index in range(len(READ_TIMES))),
                         "resume", f"wrdata kick{kick}.txt " + " ".join(vectors)]
            if not kick:
                analysis += [f"meas tran edge_a when v(ip)=v(in) rise={PERIOD_EDGES[0]}",
                             f"meas tran edge_b when v(ip)=v(in) rise={PERIOD_EDGES[1]}",
                             f"let tank_period = (edge_b - edge_a) / {PERIOD_EDGES[1] - PERIOD_EDGES[0]}",
                             "set tank_period = $&tank_period", "echo tank_period $tank_period"]
            # reset sets the circuit's time back to zero, else the next stop lies in the past and is dropped
            analysis += ["delete all", "destroy all", "reset"]
        analysis += [".endc"]
        return self.deck("eight kick phases", lines, analysis), vectors

    @staticmethod
    def tank_period(log):
        match = re.search(r"(?m)^tank_period\s+([-+0-9.eE]+)\s*$", log)
        if not match:
            raise SimulationError("kick 0 gave no tank period")
        return float(match[1])

    def kicks(self):
        vdd = self.corner.vdd
        text, vectors = self.kicks_deck()
        result = run(self.corner.folder, "kicks", text, minutes=30)
        self.cpu["kicks"] = result.cpu_seconds
        period = self.tank_period(result.log)
        delays = [KICK_TIME + kick * period / KICKS for kick in range(KICKS)]
        starts = []
        for kick in range(KICKS):
            waves = table(self.corner.folder / f"kick{kick}.txt", ["time", *vectors])
            time = waves["time"]
            before = time < DECISION_TIME
            tank_i = waves["v(ip)"] - waves["v(in)"]
            tank_q = waves["v(qp)"] - waves["v(qn)"]
            late = time > READ_TIMES[0]
            swing = float(np.ptp(tank_i[late & before]))
            try:
                rotation = phase_after(time[before], tank_i[before], tank_q[before])
            except MeasureError:
                rotation = None
            values = reads(time, waves["v(q_leads)"], READ_TIMES, vdd)
            wanted = decision(values)
            reading = time >= READ_TIMES[0]
            steady = {level(float(np.min(waves["v(q_leads)"][reading])), vdd),
                      level(float(np.max(waves["v(q_leads)"][reading])), vdd)} == {values[0]}
            applied = level(float(waves["v(swap)"][-1]), vdd)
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
            settle = {net: settle_time(time[before], waves[f"v({net})"][before], ENABLE_TIME, cycles, wait=0.0)
                      for net in GATE_NETS + BIAS_NETS}
            moving = [net for net in GATE_NETS + BIAS_NETS
                      if settle_time(time[before], waves[f"v({net})"][before], ENABLE_TIME, cycles) is None]
            # the rotation that the kicks set, over the first cycles after the later kick
            early = (time > delays[kick] + PERIOD) & (time < delays[kick] + 6 * PERIOD)
            try:
                initial = phase_after(time[early], tank_i[early], tank_q[early], cycles=3, match=0.1)
            except MeasureError:
                initial = None
            starts.append(dict(kick=kick, swing=swing, initial=initial, rotation=rotation, reads=values, steady=steady,
                               swap=applied,
                               phase=phase, settle=settle, moving=moving,
                               reversed=reversed_start(swing, wanted, applied, phase)))
        return starts


def describe(value, form="{:.1f}"):
    return "none" if value is None else form.format(value)


def main():
    try:
        corner = Corner.from_environment()
        bench = Bench(corner)
        starts = bench.kicks()
    except (SimulationError, MeasureError) as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1

    print(f"read rule: q_leads read at {', '.join(f'{(moment - ENABLE_TIME) * 1e9:.0f}' for moment in READ_TIMES)} ns "
          "after the enable edge, swap set only when every read agrees")
    for start in starts:
        print(f"kick {start['kick']}: tank swing {start['swing']:.3f} V, Q after I at the tanks "
              f"{describe(start['rotation'])} deg, reads {' '.join(describe(value, '{}') for value in start['reads'])}"
              f"{'' if start['steady'] else ' (q_leads moves after the first read)'}, "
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
                 if start["moving"] else ""))
    for name, seconds in bench.cpu.items():
        print(f"cpu seconds, {name}: {seconds:.1f}")

    early = [start["kick"] for start in starts
             if start["moving"] or any(moment is None or ENABLE_TIME + moment > READ_TIMES[0]
                                       for moment in start["settle"].values())]
    if early:
        print(f"startup bench failed: at kicks {', '.join(map(str, early))} the stack gate or bias nets had not "
              "settled by the first read, so the reads do not stand for the controller's", file=sys.stderr)
        return 1
    print(f"reversed_starts = {sum(start['reversed'] for start in starts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
