"""Quadrature and duty-cycle bench: the oscillator with its real loads at the band and vctrl that the controller locks on."""

import importlib
import math
import os
import sys
from typing import NamedTuple

import numpy as np

from model import rules
from vigiq import tuning
from vigiq.measure import MeasureError, crossings
from vigiq.pump import lock_gain
from vigiq.spice import ROOT, Corner, Session, SimulationError, progress, table

PHASES = ("clk0", "clk90", "clk180", "clk270")
MIN_CYCLES = 16
TARGET = rules.REF_HZ * rules.RATIO

# The kicks leave a quadrature transient that decays by about e every 2 ns.
STOP = 15e-9
SETTLED = 7e-9
# Calibration and measurement share the step limit, so that the lock point fitted from
# the calibration runs is where the measurement runs. Every time point sits on the limit, so
# the CPU goes as its inverse. Trap's frequency error, (2 pi f h)^2 / 12 of f, is 3.4 MHz
# at 4 ps, under a tenth of the 39 MHz band step, and the calibration takes it up in the lock
# point. signoff sim signoff/vigiq.toml qvco --corner tt --samples 0 gave, at 2.5, 3.5, 4 and
# 5 ps: lock at 0.9007, 0.9091, 0.9144 and 0.9275 V, iq_error 0.0715, 0.0717, 0.0715 and
# 0.0682 deg, duty 49.999 to 50.001 % at each, and 212, 169, 156 and 113 CPU seconds.
STEP = 4e-12
NOMINAL_PERIOD = 250e-12
# Kick charge per tank, near C x amplitude of a settled tank (2.1 pF x 0.45 V)
KICK_CHARGE = 0.95e-12
KICK_WIDTH = 40e-12

# calibration runs
# The kicks start both tanks near their final swing. A run is settled when its last two 1.5 ns
# windows agree within one 1024-cycle count (3.9 MHz). The run stops at each check and, when it
# has not settled there, goes on from where it stopped (ngspice's stop and resume) to the next
# one. On the re-centred tank most taps settle by 5 ns and code 15 by 6 to 7 ns (the CI-like run
# of commit 81d530e, read from its 8 ns runs).
CALIBRATION_CHECKS = (4e-9, 5e-9, 6e-9, 8e-9)
CALIBRATION_WINDOW = 1.5e-9
COUNT_HZ = TARGET / rules.BAND_COUNT_CYCLES
MIN_SWING = 0.2
WINDOW_MARGIN = tuning.WINDOW_MARGIN
TAP_ORDER = ("low", "mid", "high")

WIRING = ["spice/qvco.spice"]
TAILS = {"buffer": ["xbuf0.tail", "xbuf90.tail", "xbuf180.tail", "xbuf270.tail"], "receiver": ["xrxi.src", "xrxq.src"]}
SAVED = [*(f"v({phase}{side})" for phase in PHASES for side in "pn"), *(f"v({node})" for node in ("ip", "in", "qp", "qn", "vcm")),
         *(f"i(vm_{node})" for node in ("ip", "in", "qp", "qn")), *(f"v({net})" for net in TAILS["buffer"] + TAILS["receiver"])]


# Measurements

def edges(time, value):
    """Rising and falling zero crossings of a differential signal."""
    rising = crossings(time, value, 0.0)
    falling = crossings(time, value, 0.0, rising=False)
    if rising.size < MIN_CYCLES or falling.size < MIN_CYCLES:
        raise MeasureError(f"only {rising.size} rising and {falling.size} falling crossings; {MIN_CYCLES} are needed")
    return rising, falling


def period(rising):
    """Mean spacing of rising edges; every spacing must be within 10 % of the median."""
    rising = np.asarray(rising, dtype=float)
    if rising.size < MIN_CYCLES:
        raise MeasureError(f"only {rising.size} edges; {MIN_CYCLES} are needed")
    spacing = np.diff(rising)
    middle = np.median(spacing)
    if middle <= 0 or np.any(np.abs(spacing - middle) > 0.1 * middle):
        raise MeasureError("the edges are not periodic")
    return float(np.mean(spacing))


def _following(start, later, period_s):
    """For each start edge, the delay to the first later edge after it, all within one period."""
    start = np.asarray(start, dtype=float)
    later = np.asarray(later, dtype=float)
    index = np.searchsorted(later, start, side="right")
    keep = index < later.size
    delays = later[index[keep]] - start[keep]
    if delays.size < MIN_CYCLES:
        raise MeasureError(f"only {delays.size} edge pairs; {MIN_CYCLES} are needed")
    if np.any(delays > 1.1 * period_s):
        raise MeasureError("an edge is missing in the later signal")
    return delays


def quadrature_errors(rising, period_s):
    """Each phase's mean lag behind the phase before it, less a quarter period, in degrees.

    rising holds the rising-edge times of clk0, clk90, clk180 and clk270 in that order.
    The pairs are clk0 to clk90, clk90 to clk180, clk180 to clk270 and clk270 to clk0.
    """
    if len(rising) != 4:
        raise MeasureError("four phases are needed")
    if period_s <= 0:
        raise MeasureError("the period must be positive")
    errors = []
    for lead, lag in zip(rising, rising[1:] + rising[:1]):
        delay = float(np.mean(_following(lead, lag, period_s)))
        errors.append(360.0 * delay / period_s - 90.0)
    return errors


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no values, or one that is not a number")
    return max(values, key=abs)


def duty(rising, falling, period_s):
    """Mean share of the period from a rising edge to the next falling edge, in per cent."""
    return 100.0 * float(np.mean(_following(rising, falling, period_s))) / period_s


def phasor(time, value, frequency):
    """Complex amplitude at frequency over the largest whole number of periods from the start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2 or frequency <= 0:
        raise MeasureError("a phasor needs a waveform and a positive frequency")
    cycles = math.floor((time[-1] - time[0]) * frequency)
    if cycles < 4:
        raise MeasureError("fewer than four periods for a phasor")
    stop = time[0] + cycles / frequency
    inside = time <= stop
    window_time = np.append(time[inside], stop)
    window_value = np.append(value[inside], np.interp(stop, time, value))
    kernel = np.exp(-2j * np.pi * frequency * window_time)
    return 2 * np.trapezoid(window_value * kernel, window_time) / (window_time[-1] - window_time[0])


def capacitance(time, volts, amperes, frequency):
    """Capacitance seen by a node from the fundamentals of its voltage and of the current into it."""
    voltage = phasor(time, volts - np.mean(volts), frequency)
    current = phasor(time, amperes - np.mean(amperes), frequency)
    if abs(voltage) == 0:
        raise MeasureError("the node does not swing")
    return float((current / voltage).imag / (2 * np.pi * frequency))


def at_times(time, value, instants):
    """value at each instant, by linear interpolation."""
    return np.interp(instants, time, value)


# Bench

def band_bits(code):
    return {f"band{bit}": (code >> bit) & 1 for bit in range(4)}


def circuit(corner, code, title="qvco bench", vctrl=("* vctrl through 5 kohm", "v_vctrl vctrl_drive 0 dc {vdd/2}",
                                                       "r_vctrl vctrl_drive vctrl 5k"), meters=True, wires=(), wiring=WIRING):
    """The oscillator with its bias, buffers, receivers and their next stages, and the start-up kicks."""
    controls = {"en_bias": 1, "en_osc": 1, "en_rot": 0, "swap": 0, "div_rst": 0} | band_bits(code)
    amplitude = KICK_CHARGE / KICK_WIDTH
    quarter = NOMINAL_PERIOD / 4
    if meters:
        receivers = ["* receivers through ammeters, for the capacitance each shows its tank",
                     "vm_ip ip rx_ip 0", "vm_in in rx_in 0", "vm_qp qp rx_qp 0", "vm_qn qn rx_qn 0",
                     "xrxi rx_ip rx_in divck_p divck_n vbn vdd vss div_input",
                     "xrxq rx_qp rx_qn qck_p qck_n vbn vdd vss div_input"]
    else:
        receivers = ["* receivers", "xrxi ip in divck_p divck_n vbn vdd vss div_input",
                     "xrxq qp qn qck_p qck_n vbn vdd vss div_input"]
    return [
        f"* vigiq {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        *(f'.include "{ROOT / path}"' for path in wiring),
        "",
        "* supply and controls, through 1 kohm",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *(f"v_{name} {name}_drive 0 dc {{{level}*vdd}}\nr_{name} {name}_drive {name} 1k" for name, level in controls.items()),
        "",
        *vctrl,
        "",
        "xbias en_bias vbn ibias vbgn vbgp vcm vdd vss bias",
        "xosc ip in qp qn vctrl band0 band1 band2 band3 en_osc vbgn vbgp vcm vdd vss qvco",
        "",
        "* clock buffers into 100 fF a side",
        "xbuf0 ip in clk0p clk0n vss vbn vdd vss clk_buffer",
        "xbuf180 in ip clk180p clk180n vss vbn vdd vss clk_buffer",
        "xbuf90 qp qn clk90p clk90n swap vbn vdd vss clk_buffer",
        "xbuf270 qn qp clk270p clk270n swap vbn vdd vss clk_buffer",
        *(f"xload_{phase}{side} {phase}{side} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for phase in PHASES for side in "pn"),
        "",
        *receivers,
        "",
        "* next stages: divider input on I, detector on both",
        "xrot divck_p divck_n qck_p qck_n q_leads en_rot vbn vdd vss rotation_detect",
        "xdiv2 divck_p divck_n ck2 ck2b vbn div_rst vdd vss div2_cml",
        "xdiv4 ck2 ck4 ck4b div_rst vdd vss div2_tspc",
        "",
        "* wire estimates as at the top level",
        *(f"cw_{net} {net} vss {value}" for net, value in
          [("ip", "6f"), ("in", "6f"), ("qp", "6f"), ("qn", "6f"), ("divck_p", "8f"), ("divck_n", "8f"),
           ("qck_p", "8f"), ("qck_n", "8f"), ("ck2", "5f"), ("ck4", "5f"), ("ck4b", "2f"), ("q_leads", "5f"),
           *wires, ("vctrl", "10f"), ("vbn", "20f"), ("ibias", "10f"), ("vcm", "10f")]),
        "",
        "* start-up kicks, I at its peak and Q a quarter period later, so Q lags I from the start",
        f"ikick_i in ip pwl(0 0 50p 0 60p {amplitude:.4e} {50e-12 + KICK_WIDTH:.4e} {amplitude:.4e} {60e-12 + KICK_WIDTH:.4e} 0)",
        f"ikick_q qn qp pwl(0 0 {50e-12 + quarter:.4e} 0 {60e-12 + quarter:.4e} {amplitude:.4e} "
        f"{50e-12 + quarter + KICK_WIDTH:.4e} {amplitude:.4e} {60e-12 + quarter + KICK_WIDTH:.4e} 0)",
        "",
    ]


def bench_circuit(corner, code):
    return [*circuit(corner, code), ".save " + " ".join(SAVED), ".options method=trap klu"]


def session_deck(lines):
    """A deck for a session: the circuit, then only the settings that every run shares."""
    return "\n".join([*lines, "", "* the band and vctrl sources are set by alter before each run",
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ".endc", ".end", ""])


def settings(vdd, code, vctrl):
    """alter commands that set the band code and vctrl."""
    return [*(f"alter v_{name} dc = {level * vdd:.4f}" for name, level in band_bits(code).items()),
            f"alter v_vctrl dc = {vctrl:.5f}"]


def transient(start, stop):
    return f"tran {STEP:.4e} {stop:.4e} {start:.4e} {STEP:.4e}"


OUTPUTS = [
    *(f"let {phase} = v({phase}p) - v({phase}n)" for phase in PHASES),
    "let tank_i = v(ip) - v(in)",
    "let tank_q = v(qp) - v(qn)",
    *(f"let i_{node} = i(vm_{node})" for node in ("ip", "in", "qp", "qn")),
    *(f"let tail{index} = v({net})" for index, net in enumerate(TAILS["buffer"] + TAILS["receiver"])),
]
COLUMNS = [*PHASES, "tank_i", "tank_q", "v(ip)", "v(in)", "v(qp)", "v(qn)", "i_ip", "i_in", "i_qp", "i_qn", "v(vcm)",
           *(f"{phase}{side}" for phase in PHASES for side in "pn"), *(f"tail{index}" for index in range(6))]


# Operating point

class OperatingPoint(NamedTuple):
    code: int
    vctrl: float
    kvco: float
    band_step: float


def neighbour(code, above, counted):
    """The code beside code that gives the band step: one already counted, else the one towards the target.

    above says that code runs above the target, so that the target lies towards code + 1.
    """
    towards = code + 1 if above else code - 1
    beside = [other for other in (towards, 2 * code - towards) if 0 <= other < rules.BAND_CODES]
    return next((other for other in beside if other in counted), beside[0])


def band_step(frequencies, code, other):
    """Middle-tap frequency of the lower code less that of the higher one."""
    low, high = sorted((code, other))
    if high - low != 1:
        raise MeasureError(f"codes {code} and {other} are not neighbours")
    step = frequencies[low] - frequencies[high]
    if not step > 0:
        raise MeasureError(f"code {high} does not run below code {low}")
    return step


def settled_frequency(session, name, vdd, code, vctrl):
    """Frequency of a run at code and vctrl, taken at the first check where it has settled.

    The run is paused at each of CALIBRATION_CHECKS and resumed to the next one while its last
    two windows disagree, so a tap costs only the time it takes to settle. A failure leaves the
    run paused; the session is killed on it anyway.
    """
    checks = CALIBRATION_CHECKS
    session.batch([*settings(vdd, code, vctrl), f"stop when time > {checks[0]:.4e}", transient(0.0, checks[-1])])
    for index, check in enumerate(checks):
        if index:
            following = [f"stop when time > {check:.4e}"] if index + 1 < len(checks) else []
            session.batch(["delete all", *following, "resume"])
        session.batch([f"wrdata {name}.txt v(ip) v(in)"])
        waves = table(session.folder / f"{name}.txt", ["time", "v(ip)", "v(in)"])
        if waves["time"][-1] < check * (1 - 1e-6):
            raise SimulationError(f"{name}: the run ended at {waves['time'][-1] * 1e9:.3f} ns, short of its check at "
                                  f"{check * 1e9:.0f} ns")
        swing = waves["v(ip)"] - waves["v(in)"]
        late = waves["time"] > waves["time"][-1] - CALIBRATION_WINDOW
        if np.ptp(swing[late]) < MIN_SWING:
            raise SimulationError(f"{name}: code {code} at {vctrl:.3f} V swings {np.ptp(swing[late]):.3f} V by "
                                  f"{check * 1e9:.0f} ns, so it did not oscillate")
        frequency, steady = tuning.settled_frequency(waves["time"], swing, CALIBRATION_WINDOW, COUNT_HZ / TARGET)
        if steady:
            session.batch(["delete all", "destroy all"])
            progress(session.folder, f"{name}: {frequency / 1e9:.4f} GHz, settled by {check * 1e9:.0f} ns")
            return frequency
    raise SimulationError(f"{name}: code {code} at {vctrl:.3f} V has not settled in {checks[-1] * 1e9:.0f} ns")


def calibrate(session, make_circuit, corner):
    """Band code, lock vctrl, Kvco and band step by the controller's rules, from runs in session.

    The session loads make_circuit(corner, code) once, and every run alters only the band
    sources and vctrl, so whatever runs in the session afterwards sees the same circuit and
    the same mismatch draws. The band search counts at the middle tap, and the lock point
    comes from a parabola through the three taps at the chosen code.
    """
    session.start(session_deck(make_circuit(corner, 0)))
    taps = {name: rules.TAPS[name] * corner.vdd for name in TAP_ORDER}
    found = {}

    def frequency(code, tap):
        if (code, tap) not in found:
            found[code, tap] = settled_frequency(session, f"calibration_{code}_{tap}", corner.vdd, code, taps[tap])
        return found[code, tap]

    search = rules.band_search(lambda code: round(rules.ideal_count(frequency(code, "mid"), rules.BAND_COUNT_CYCLES)))
    if not search.ok:
        raise SimulationError(f"band search ended '{search.outcome}' at code {search.code} (residual {search.residual})")
    code = search.code
    vctrl, kvco = lock_gain([taps[tap] for tap in TAP_ORDER], [frequency(code, tap) for tap in TAP_ORDER],
                            WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN, TARGET)
    counted = {other for other, tap in found if tap == "mid"}
    other = neighbour(code, frequency(code, "mid") > TARGET, counted)
    middles = {each: frequency(each, "mid") for each in (code, other)}
    return OperatingPoint(code, vctrl, kvco, band_step(middles, code, other))


def measurement(session, name, corner, point, outputs, columns):
    """The settled waveforms at the operating point."""
    session.batch([*settings(corner.vdd, point.code, point.vctrl), transient(SETTLED, STOP), *outputs,
                   f"wrdata {name}.txt " + " ".join(columns), "destroy all"])
    return table(session.folder / f"{name}.txt", ["time", *columns])


def figures(data):
    """Every printed figure from the settled waveforms."""
    time = data["time"]
    rising, falling, periods = [], [], []
    for phase in PHASES:
        up, down = edges(time, data[phase])
        rising.append(up)
        falling.append(down)
        periods.append(period(up))
    period_s = float(np.mean(periods))
    if max(periods) - min(periods) > 1e-3 * period_s:
        raise MeasureError("the four outputs run at different frequencies")
    errors = quadrature_errors(rising, period_s)
    duties = [duty(up, down, period_s) for up, down in zip(rising, falling)]
    frequency = 1 / period_s

    result = {"iq_error_deg": abs(worst(errors)), "duty_min_pct": min(duties), "duty_max_pct": max(duties),
              "frequency_ghz": frequency / 1e9}
    for phase, error in zip(PHASES, errors):
        result[f"lag_error_{phase}_deg"] = error
    for phase, value in zip(PHASES, duties):
        result[f"duty_{phase}_pct"] = value

    # swing per side and tank amplitude
    result["swing_min_v"] = min(float(np.ptp(data[f"{phase}{side}"])) for phase in PHASES for side in "pn")
    result["tank_amplitude_v"] = min(float(np.ptp(data[node])) / 2 for node in ("v(ip)", "v(in)", "v(qp)", "v(qn)"))
    result["vcm_v"] = float(np.mean(data["v(vcm)"]))

    # tail drains where each receiving tank crosses
    crossing_i = np.sort(np.concatenate(edges(time, data["tank_i"])))
    crossing_q = np.sort(np.concatenate(edges(time, data["tank_q"])))
    buffer_drains = [at_times(time, data[f"tail{index}"], crossing_i if index in (0, 2) else crossing_q).mean()
                     for index in range(4)]
    receiver_drains = [at_times(time, data["tail4"], crossing_i).mean(), at_times(time, data["tail5"], crossing_q).mean()]
    result["buffer_tail_drain_v"] = float(min(buffer_drains))
    result["receiver_tail_drain_v"] = float(min(receiver_drains))

    # receiver capacitance on each tank node
    loads = {node: capacitance(time, data[f"v({node})"], data[f"i_{node}"], frequency) for node in ("ip", "in", "qp", "qn")}
    for node, value in loads.items():
        result[f"receiver_cap_{node}_ff"] = value * 1e15
    result["receiver_cap_difference_ff"] = 1e15 * ((loads["ip"] + loads["in"]) - (loads["qp"] + loads["qn"])) / 2
    return result


def frequency_error(point, frequency):
    """Measured frequency less the target; more than half a band step from it fails."""
    error = frequency - TARGET
    if abs(error) > point.band_step / 2:
        raise MeasureError(f"code {point.code} at {point.vctrl:.4f} V runs at {frequency / 1e9:.4f} GHz, {error / 1e6:+.1f} MHz "
                           f"from the target, more than half of its {point.band_step / 1e6:.1f} MHz band step")
    return error


def run_bench(name, make_circuit, outputs, columns, measure, frequency_figure, minutes):
    """Calibration and measurement in one session; prints the figures, or the failure and exits 1."""
    try:
        corner = Corner.from_environment()
        with Session(corner.folder, name, minutes=minutes) as session:
            point = calibrate(session, make_circuit, corner)
            progress(corner.folder, f"{name}: band {point.code}, lock at {point.vctrl:.4f} V, Kvco {point.kvco / 1e6:.1f} MHz/V, "
                                    f"band step {point.band_step / 1e6:.1f} MHz")
            result = measure(measurement(session, name, corner, point, outputs, columns))
    except (SimulationError, MeasureError, rules.RuleError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    frequency = result[frequency_figure] * 1e9
    print(f"band_code = {point.code}")
    print(f"lock_vctrl_v = {point.vctrl:.5f}")
    print(f"kvco_mhz_per_v = {point.kvco / 1e6:.2f}")
    print(f"band_step_mhz = {point.band_step / 1e6:.2f}")
    print(f"frequency_error_mhz = {(frequency - TARGET) / 1e6:.3f}")
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    print(f"cpu_seconds = {session.cpu_seconds:.1f}")

    # figures first, so that a run off its band still shows where it ran
    try:
        frequency_error(point, frequency)
    except MeasureError as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1
    return 0


def main():
    run = os.environ.get("QVCO_RUN", "")
    if run == "budget":
        return importlib.import_module("vigiq.iq_budget").main()
    if run:
        print(f"qvco: QVCO_RUN={run} names no run of this bench", file=sys.stderr)
        return 1
    # the session's limit for one sample's calibration and measurement
    return run_bench("qvco", bench_circuit, OUTPUTS, COLUMNS, figures, "frequency_ghz", minutes=30)


if __name__ == "__main__":
    sys.exit(main())
