"""Pump bench: reference spur on transistors, with the VCO gain at the locked code.

The spur is taken at the fitted lock point, and again with vctrl near the top of the
monitor's window, where a locked loop may drift before the monitor flags it.
"""

import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import rules
from model.pump_trim import MIDDLE_CURRENT, RELATIVE_CURRENT
from vigiq import tuning
from vigiq.measure import MeasureError, checked
from vigiq.spice import ROOT, Corner, SimulationError, progress, run_from_op, table

REFERENCE = rules.REF_HZ
PERIOD = 1 / REFERENCE
TARGET = REFERENCE * rules.RATIO
NOMINAL_VDD = 1.8
HARMONICS = 3

# pump runs
CYCLES = 3
SETTLE_CYCLES = 1
# The step limit must stay near 2 ps: at 9.7 ps trap misjudged the switches' charge
# by up to 6 fC a cycle. A limit that divides the reference period lands on its
# breakpoints within rounding and stops ngspice, so this one does not.
STEP = 1.9e-12
FIRST_EDGE = 2e-9
EDGE = 50e-12
SOURCE_RESISTANCE = 50
# The PFD's gain near zero error is 1.2 to 1.7, so the offset may need a second step.
OFFSET_ATTEMPTS = 2
CHARGE_TOLERANCE = 0.3e-15
# The offset run nearest zero charge is kept. A residual of 1 fC moves the spur by
# about 1 dB, so only more than that fails the run.
CHARGE_LIMIT = 1e-15
# the drifted lock point, 50 mV inside the monitor's high threshold at 1.8 V
TOP_MARGIN = 0.45

WIRING = ["spice/qvco.spice"]
TRIM_BITS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
BAND_BITS = ["band0", "band1", "band2", "band3"]
PUMP_CURRENT = "i(v_meter)"


def whole_cycles(time, period, cycles):
    """Start and end of the last `cycles` periods of the record."""
    if not period > 0 or cycles < 1:
        raise MeasureError("the period must be positive and the cycles one or more")
    end = time[-1]
    start = end - cycles * period
    if start < time[0] - 1e-6 * period:
        raise MeasureError(f"the record spans {(time[-1] - time[0]) / period:.2f} periods, fewer than {cycles}")
    return start, end


def harmonics(time, value, period, cycles, count=HARMONICS, points=512):
    """Amplitudes of the first `count` harmonics of 1/period over the last `cycles` periods.

    A ramp is removed first, so the drift of a filter that still integrates a little
    charge does not leak into the harmonics. Its slope comes from the means of the first
    and last periods of the window, which a periodic ripple leaves alone.
    """
    time, value = checked(time, value, least=3)
    if cycles < 2:
        raise MeasureError("the ripple needs two or more periods to tell drift from ripple")
    start, end = whole_cycles(time, period, cycles)
    grid = start + (end - start) * np.arange(cycles * points) / (cycles * points)
    samples = np.interp(grid, time, value).reshape(cycles, points)
    slope = (samples[-1].mean() - samples[0].mean()) / ((cycles - 1) * period)
    samples = (samples.ravel() - slope * (grid - start))
    phase = 2 * np.pi * (grid - start) / period
    return np.array([2 * abs(np.mean(samples * np.exp(-1j * k * phase))) for k in range(1, count + 1)])


def charges(time, current, period, cycles):
    """Charge delivered in each of the last `cycles` periods (trapezoids)."""
    time, current = checked(time, current, least=3)
    start, _ = whole_cycles(time, period, cycles)
    found = []
    for number in range(cycles):
        low, high = start + number * period, start + (number + 1) * period
        inside = (time > low) & (time < high)
        edges = np.interp([low, high], time, current)
        t = np.concatenate(([low], time[inside], [high]))
        i = np.concatenate(([edges[0]], current[inside], [edges[1]]))
        found.append(float(np.trapezoid(i, t)))
    return np.array(found)


def spur_dbc(kvco, ripple, reference=REFERENCE):
    """Reference sideband over the carrier for narrowband FM: 20 log10(Kvco V / (2 f_ref))."""
    values = np.array([kvco, ripple, reference], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("the VCO gain, ripple and reference must be finite")
    if kvco == 0 or ripple <= 0 or reference <= 0:
        raise MeasureError(f"no spur from Kvco {kvco:.3g} Hz/V and ripple {ripple:.3g} V at {reference:.3g} Hz")
    return 20 * math.log10(abs(kvco) * ripple / (2 * reference))


def lock_gain(volts, frequencies, low, high, target=TARGET):
    """vctrl at target and the slope there, from a parabola through three tap points.

    The lock point may lie beyond the outer taps, but it must lie inside the pump's window.
    """
    volts, frequencies = checked(volts, frequencies, least=3)
    if volts.size != 3:
        raise MeasureError("lock_gain takes exactly three points")
    curve = np.polyfit(volts, frequencies, 2)
    roots = np.roots(curve - np.array([0, 0, target]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if not roots:
        raise MeasureError(f"the curve does not reach {target / 1e9:.3f} GHz between {low:.3f} and {high:.3f} V")
    vctrl = min(roots, key=lambda root: abs(root - volts[1]))
    return float(vctrl), float(np.polyval(np.polyder(curve), vctrl))


def static_offset(charge, current):
    """fb minus ref at which the pump's net charge is zero, to first order."""
    if not current > 0 or not math.isfinite(charge):
        raise MeasureError("the offset needs a finite charge and a positive pump current")
    return -charge / current


# bench

class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.oscillator = tuning.Bench(corner)
        self.frequencies = {}
        self.cpu = 0.0
        self.cpu_lock = threading.Lock()

    def frequency(self, code, volts):
        if (code, volts) not in self.frequencies:
            name = f"band_{code}_{round(volts * 1000)}mv"
            self.oscillator.sweep(name, [(code, volts)])
            vctrl, frequency, _ = self.oscillator.points[code, volts]
            self.frequencies[code, volts] = frequency
            progress(self.corner.folder, f"{name}: {frequency / 1e9:.4f} GHz")
        return self.frequencies[code, volts]

    def tap(self, name):
        return self.corner.vdd * rules.TAPS[name]

    def count(self, code, name, cycles):
        return round(rules.ideal_count(self.frequency(code, self.tap(name)), cycles))

    def calibrate(self):
        count = lambda code: self.count(code, "mid", rules.BAND_COUNT_CYCLES)
        search = rules.band_search(count)
        if not search.ok:
            raise SimulationError(f"band search ended '{search.outcome}' at code {search.code}")
        lower, upper = rules.gain_taps(search.residual)
        delta = self.count(search.code, upper, rules.GAIN_COUNT_CYCLES) - self.count(search.code, lower, rules.GAIN_COUNT_CYCLES)
        trim = rules.trim_code(delta)
        if trim is None:
            raise SimulationError(f"the calibration's count difference at code {search.code} is {delta}")
        taps = ["low", "mid", "high"]
        volts = [self.tap(name) for name in taps]
        hertz = [self.frequency(search.code, volt) for volt in volts]
        vctrl, kvco = lock_gain(volts, hertz, tuning.WINDOW_MARGIN, self.corner.vdd - tuning.WINDOW_MARGIN)
        return search.code, trim, delta, vctrl, kvco

    def pump_deck(self, name, code, trim, vctrl, offset):
        paths = [self.corner.header, self.corner.netlist, *(ROOT / path for path in WIRING)]
        drives = {"en": 1, "off": 0} | {bit: (trim >> k) & 1 for k, bit in enumerate(TRIM_BITS)} \
            | {bit: (code >> k) & 1 for k, bit in enumerate(BAND_BITS)}
        lines = [f"* vigiq pump bench, {name}", *(f'.include "{path}"' for path in paths), "",
                 "vsupply vdd 0 {vdd}", "vground vss 0 0"]
        for net, level in drives.items():
            lines += [f"v_{net} {net}_drive 0 dc {{{level}*vdd}}", f"r_{net} {net}_drive {net} 1k"]
        lines += ["", "* ref and fb through 50 ohm, fb late by the offset"]
        for net, delay in (("ref", FIRST_EDGE), ("fb", FIRST_EDGE + offset)):
            lines += [f"v_{net} {net}_drive 0 pulse(0 {{vdd}} {delay:.5e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.5e} {PERIOD:.5e})",
                      f"r_{net} {net}_drive {net} {SOURCE_RESISTANCE}"]
        lines += ["", "* pump, filter and monitor",
                  "xbias en vbn ibias vbgn vbgp vcm vdd vss bias",
                  "xpfd ref fb up upb dn dnb late vdd vss pfd",
                  "xcp up upb dn dnb cp_out ibias trim0 trim1 trim2 trim3 trim4 en vdd vss charge_pump",
                  "v_meter cp_out cp_in 0",
                  "xlf cp_in vctrl off off off vdd vss loop_filter",
                  "xmon vctrl low high en ibias vdd vss vctrl_monitor",
                  "", "* the controller's flip-flops on late, low and high",
                  *(f"xsync_{net} ref {net} vdd vss vss vdd vdd {net}_sync sky130_fd_sc_hd__dfrtp_1" for net in ("late", "low", "high")),
                  "", "* oscillator off, so its varactors load vctrl at the tank's rest voltage",
                  "xosc tank_ip tank_in tank_qp tank_qn vctrl band0 band1 band2 band3 off vbgn vbgp vcm vdd vss qvco",
                  "cw_vctrl vctrl vss 10f", "cw_tank_ip tank_ip vss 6f", "cw_tank_in tank_in vss 6f",
                  "cw_tank_qp tank_qp vss 6f", "cw_tank_qn tank_qn vss 6f",
                  "", ".options method=trap klu",
                  f".ic v(cp_out)={vctrl:.5f} v(cp_in)={vctrl:.5f} v(vctrl)={vctrl:.5f} v(xlf.zero)={vctrl:.5f}",
                  ".save v(vctrl) v(cp_out) v(ref) v(fb) i(v_meter)",
                  f".tran 1p {FIRST_EDGE + CYCLES * PERIOD:.5e} 0 {STEP:.2e}",
                  ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {name}.txt v(vctrl) v(cp_out) {PUMP_CURRENT}", ".endc", ".end", ""]
        return "\n".join(lines)

    def pump_run(self, name, code, trim, vctrl, offset):
        # The pump defeats gmin and source stepping near the top of the window at fast, so its
        # operating point comes from a pass without it.
        result = run_from_op(self.corner.folder, name, self.pump_deck(name, code, trim, vctrl, offset), 20, first=("xcp",))
        with self.cpu_lock:
            self.cpu += result.cpu_seconds
        waves = table(self.corner.folder / f"{name}.txt", ["time", "v(vctrl)", PUMP_CURRENT])
        delivered = charges(waves["time"], waves[PUMP_CURRENT], PERIOD, CYCLES - SETTLE_CYCLES)
        ripple = harmonics(waves["time"], waves["v(vctrl)"], PERIOD, CYCLES - SETTLE_CYCLES)
        progress(self.corner.folder, f"{name}: offset {offset * 1e12:.1f} ps, charge {delivered.mean() * 1e15:.3f} fC a cycle, "
                                     f"ripple {ripple[0] * 1e6:.2f} uV, {result.cpu_seconds:.0f} s CPU")
        return float(delivered.mean()), ripple, waves


def top_gain(bench, code, vdd):
    """vctrl near the window's top and the VCO gain there, from a parabola through the mid tap, the high tap and it."""
    volts = [bench.tap("mid"), bench.tap("high"), vdd - TOP_MARGIN]
    hertz = [bench.frequency(code, volt) for volt in volts]
    curve = np.polyfit(*checked(volts, hertz, least=3), 2)
    return volts[-1], float(np.polyval(np.polyder(curve), volts[-1]))


def null_charge(bench, label, code, trim, vctrl, current):
    """The fb delay that brings the pump's net charge to zero, with the runs' charge and ripple.

    Returns the charge at zero delay with its ripple, and the delay, charge and ripple of the
    offset run nearest zero charge.
    """
    zero_charge, zero_ripple, _ = bench.pump_run(f"{label}_zero", code, trim, vctrl, 0.0)
    offset = static_offset(zero_charge, current)
    history = [(0.0, zero_charge, zero_ripple)]
    for attempt in range(OFFSET_ATTEMPTS):
        charge, ripple, _ = bench.pump_run(f"{label}_offset_{attempt}", code, trim, vctrl, offset)
        history.append((offset, charge, ripple))
        if abs(charge) < CHARGE_TOLERANCE:
            break
        (first, first_charge, _), (last, last_charge, _) = history[-2:]
        if last_charge == first_charge:
            break
        offset = last - last_charge * (last - first) / (last_charge - first_charge)
    offset, charge, ripple = min(history[1:], key=lambda entry: abs(entry[1]))
    if abs(charge) > CHARGE_LIMIT:
        raise SimulationError(f"{label}: the net charge stayed at {charge * 1e15:.3f} fC a cycle after {OFFSET_ATTEMPTS} offsets")
    return zero_charge, zero_ripple, offset, charge, ripple


def main():
    corner = Corner.from_environment()
    bench = Bench(corner)

    code, trim, delta, vctrl, kvco = bench.calibrate()
    progress(corner.folder, f"band {code}, trim {trim} (delta {delta}), lock at {vctrl:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    current = MIDDLE_CURRENT * RELATIVE_CURRENT[trim] * corner.vdd / NOMINAL_VDD

    def top():
        top_vctrl, top_kvco = top_gain(bench, code, corner.vdd)
        progress(corner.folder, f"top of the window at {top_vctrl:.3f} V, Kvco {top_kvco / 1e6:.1f} MHz/V")
        return top_vctrl, top_kvco, null_charge(bench, "pump_top", code, trim, top_vctrl, current)

    # The lock point and the top of the window are independent after the calibration, so their
    # runs go side by side, one ngspice thread each; only the top's thread runs the oscillator.
    with ThreadPoolExecutor(max_workers=2) as pool:
        at_lock = pool.submit(null_charge, bench, "pump", code, trim, vctrl, current)
        at_top = pool.submit(top)
        zero_charge, zero_ripple, offset, charge, ripple = at_lock.result()
        top_vctrl, top_kvco, (top_zero_charge, _, top_offset, top_charge, top_ripple) = at_top.result()

    cpu = bench.cpu + bench.oscillator.cpu
    print(f"band_code = {code}")
    print(f"trim_code = {trim}")
    print(f"calibration_delta = {delta}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"icp_nominal_ua = {current * 1e6:.2f}")
    print(f"net_charge_fc = {zero_charge * 1e15:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"residual_charge_fc = {charge * 1e15:.4f}")
    for k, amplitude in enumerate(ripple, start=1):
        print(f"ripple_h{k}_uv = {amplitude * 1e6:.3f}")
        print(f"spur_h{k}_dbc = {spur_dbc(kvco, amplitude, k * REFERENCE):.2f}")
    print(f"spur_zero_error_dbc = {spur_dbc(kvco, zero_ripple[0]):.2f}")
    print(f"spur_dbc = {spur_dbc(kvco, ripple[0]):.2f}")
    print(f"top_vctrl_v = {top_vctrl:.4f}")
    print(f"top_kvco_mhz_per_v = {top_kvco / 1e6:.2f}")
    print(f"top_net_charge_fc = {top_zero_charge * 1e15:.3f}")
    print(f"top_static_offset_ps = {top_offset * 1e12:.2f}")
    print(f"top_residual_charge_fc = {top_charge * 1e15:.4f}")
    print(f"top_ripple_h1_uv = {top_ripple[0] * 1e6:.3f}")
    print(f"spur_top_dbc = {spur_dbc(top_kvco, top_ripple[0]):.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError, rules.RuleError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
