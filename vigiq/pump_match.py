"""Pump matching bench: the matching loop over the monitor's window, and its start from en low."""

import importlib
import os
import sys

import numpy as np

from vigiq.measure import MeasureError, checked
from vigiq.spice import Corner, SimulationError, progress, run, table
from vigiq.stress import monitor_shares

# the pump's own design range, which holds the window
MARGIN = 0.35
SWEEP_MARGIN = 0.3
# A DC sweep needs gmin stepping at every point with the loop closed, several seconds each,
# so out is ramped instead: 40 mV a us lags the loop's 0.1 us by well under 0.1 %.
# The three pumps' matching loops leave their operating point to gmin and source stepping,
# which both fail, so the sweep starts from the supply's rise (uic) and holds long enough
# for the slowest loop to settle before the ramp.
SWEEP_HOLD = 4e-6
SWEEP_RATE = 40e3
SWEEP_STEP = 5e-9
CODES = (0, 16, 31)
TRIM_BITS = ["trim0", "trim1", "trim2", "trim3", "trim4"]
UP_SWITCH = "@m.xcp{code}.xsud.msky130_fd_pr__pfet_01v8[id]"
DN_SWITCH = "@m.xcp{code}.xsdd.msky130_fd_pr__nfet_01v8[id]"

# start from en low
START_CODE = 16
START_POINTS = ("bottom", "middle", "top")
EN_RISE = 0.2e-6
# At slow, with mismatch, match took up to 2.4 us to slew to its level and settle.
START_TIME = 5.2e-6
START_STEP = 2e-9
# bands about the final values, which carry the offsets of a mismatch sample
RINGING_MV = 1.0
SETTLED_MV = 0.5
SETTLED_PCT = 0.2
SETTLED_BEFORE_END = 1e-6


def mismatch_pct(up, dn):
    """UP less DN over their mean, in %."""
    up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
    if np.any(up + dn <= 0):
        raise MeasureError("the UP and DN currents must add up to more than zero")
    return 200 * (up - dn) / (up + dn)


def window(vdd):
    """The monitor's low and high thresholds at this supply, as the stress bench reads them from its ladder."""
    shares = monitor_shares()
    return shares["low"] * vdd, shares["high"] * vdd


def worst_inside(volts, values, low, high):
    """The value of largest magnitude between low and high, and where it lies."""
    volts, values = checked(volts, values)
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    if not np.any(inside):
        raise MeasureError(f"no point lies between {low:.3f} and {high:.3f} V")
    index = np.flatnonzero(inside)[np.argmax(np.abs(values[inside]))]
    return float(values[index]), float(volts[index])


def settling_time(time, values, limit, start):
    """Time after start from which |values| stays within limit, up to the record's end."""
    time, values = checked(time, values)
    outside = np.flatnonzero((np.abs(values) > limit) & (time >= start))
    if outside.size == 0:
        return 0.0
    return float(time[min(outside[-1] + 1, time.size - 1)] - start)


def reversals(time, values, start, band):
    """How often values swing from beyond one side of their final value to beyond the other.

    A settling without ringing gives 0, or 1 with a single overshoot.
    """
    time, values = checked(time, values)
    after = values[time >= start] - values[-1]
    if after.size < 3:
        raise MeasureError("too few points after the start")
    sides = np.sign(after[np.abs(after) > band])
    return int(np.count_nonzero(sides[1:] != sides[:-1]))


def trim_levels(code):
    return {bit: (code >> k) & 1 for k, bit in enumerate(TRIM_BITS)}


def header(corner, name):
    return [f"* vigiq pump matching bench, {name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', "",
            "vsupply vdd 0 {vdd}", "vground vss 0 0", "v_en_bias en_bias 0 {vdd}",
            "xbias en_bias vbn ibias vbgn vbgp vcm vdd vss bias", "",
            "* idle, both currents into the dummy",
            "v_up up 0 0", "v_upb upb 0 {vdd}", "v_dn dn 0 0", "v_dnb dnb 0 {vdd}"]


def sweep_deck(corner, name):
    stop = corner.vdd - SWEEP_MARGIN
    end = SWEEP_HOLD + (stop - SWEEP_MARGIN) / SWEEP_RATE
    lines = header(corner, name) + [f"v_out vout 0 pwl(0 {SWEEP_MARGIN} {SWEEP_HOLD:.3e} {SWEEP_MARGIN} {end:.4e} {stop:.4f})"]
    columns = []
    for code in CODES:
        trims = [f"t{code}_{k}" for k in range(5)]
        lines += ["", f"* trim {code}", f"v_meter{code} vout out{code} 0"]
        lines += [f"v_{net} {net} 0 {{{level}*vdd}}" for net, level in zip(trims, trim_levels(code).values())]
        lines += [f"xcp{code} up upb dn dnb out{code} ibias {' '.join(trims)} vdd vdd vss charge_pump"]
        columns += [UP_SWITCH.format(code=code), DN_SWITCH.format(code=code), f"v(xcp{code}.dummy)", f"v(xcp{code}.match)"]
    lines += ["", ".options method=trap", ".save v(vout) " + " ".join(columns),
              f".tran {SWEEP_STEP:.2e} {end:.4e} 0 {SWEEP_STEP:.2e} uic", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(vout) {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(lines), columns


def start_deck(corner, name, volts):
    lines = header(corner, name) + [
        f"v_out out 0 {volts:.4f}",
        "v_en en_drive 0 pulse(0 {vdd} " + f"{EN_RISE:.3e} 1n 1n 1 2)", "r_en en_drive en 1k",
        *(f"v_{bit} {bit} 0 {{{level}*vdd}}" for bit, level in trim_levels(START_CODE).items()),
        "xcp up upb dn dnb out ibias trim0 trim1 trim2 trim3 trim4 en vdd vss charge_pump"]
    columns = [UP_SWITCH.format(code=""), DN_SWITCH.format(code=""), "v(xcp.dummy)", "v(xcp.match)"]
    lines += ["", ".options method=trap", ".save " + " ".join(columns),
              f".tran {START_STEP:.2e} {START_TIME:.3e} 0 {START_STEP:.2e}", ".control", "set num_threads=1", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(columns)}", ".endc", ".end", ""]
    return "\n".join(lines), columns


def sweep(corner):
    name = "match_sweep"
    deck, columns = sweep_deck(corner, name)
    result = run(corner.folder, name, deck, minutes=10)
    waves = table(corner.folder / f"{name}.txt", ["time", "v(vout)", *columns])
    ramp = waves["time"] >= SWEEP_HOLD
    waves = {key: value[ramp] for key, value in waves.items()}
    volts = waves["v(vout)"]
    low, high = window(corner.vdd)
    figures = {}
    for code in CODES:
        up, dn = waves[UP_SWITCH.format(code=code)], waves[DN_SWITCH.format(code=code)]
        dummy, match = waves[f"v(xcp{code}.dummy)"], waves[f"v(xcp{code}.match)"]
        mismatch = mismatch_pct(up, dn)
        offset = (dummy - volts) * 1e3
        for label, (start, stop) in (("window", (low, high)), ("range", (MARGIN, corner.vdd - MARGIN))):
            worst, where = worst_inside(volts, mismatch, start, stop)
            figures[f"mismatch_{label}_code{code}_pct"] = worst
            figures[f"mismatch_{label}_code{code}_at_v"] = where
            worst, where = worst_inside(volts, offset, start, stop)
            figures[f"offset_{label}_code{code}_mv"] = worst
            figures[f"offset_{label}_code{code}_at_v"] = where
        for volt in (MARGIN, low, corner.vdd / 2, high, corner.vdd - MARGIN):
            index = int(np.argmin(np.abs(volts - volt)))
            progress(corner.folder, f"trim {code} at {volts[index]:.3f} V: UP {up[index] * 1e6:.2f} uA, DN {dn[index] * 1e6:.2f} uA, "
                                    f"UP less DN {mismatch[index]:+.3f} %, dummy less out {offset[index]:+.2f} mV, "
                                    f"match {match[index]:.3f} V")
    return figures, result.cpu_seconds


def start_volts(vdd, point):
    return {"bottom": MARGIN, "middle": vdd / 2, "top": vdd - MARGIN}[point]


def start(corner, point):
    volts = start_volts(corner.vdd, point)
    name = f"match_start_{point}"
    deck, columns = start_deck(corner, name, volts)
    result = run(corner.folder, name, deck, minutes=20)
    waves = table(corner.folder / f"{name}.txt", ["time", *columns])
    time = waves["time"]
    up, dn, dummy, match = (waves[column] for column in columns)
    mismatch = mismatch_pct(up, dn)
    offset = (dummy - volts) * 1e3
    settle = max(settling_time(time, mismatch - mismatch[-1], SETTLED_PCT, EN_RISE),
                 settling_time(time, offset - offset[-1], SETTLED_MV, EN_RISE))
    if settle > START_TIME - EN_RISE - SETTLED_BEFORE_END:
        raise SimulationError(f"{name}: the matching loop was still moving {settle * 1e6:.2f} us after en "
                              f"(UP less DN {mismatch[-1]:+.2f} %, dummy less out {offset[-1]:+.2f} mV at the end)")
    figures = {"settle_us": settle * 1e6,
               "match_swing_mv": float(np.abs(match[time >= EN_RISE] - match[-1]).max() * 1e3),
               "match_reversals": reversals(time, match, EN_RISE, RINGING_MV * 1e-3),
               "final_mismatch_pct": float(mismatch[-1]), "final_offset_mv": float(offset[-1])}
    progress(corner.folder, f"{name}: out {volts:.3f} V, settled in {figures['settle_us']:.3f} us, match up to "
                            f"{figures['match_swing_mv']:.1f} mV off its final value, {figures['match_reversals']} reversals, "
                            f"UP less DN {mismatch[-1]:+.3f} %, "
                            f"dummy less out {offset[-1]:+.2f} mV, {result.cpu_seconds:.0f} s CPU")
    return figures, result.cpu_seconds


def main():
    mode = os.environ.get("PUMP_MATCH_RUN", "")
    if mode == "budget":
        return importlib.import_module("vigiq.pump_budget").main()
    if mode:
        print(f"pump_match: PUMP_MATCH_RUN={mode} names no run of this bench", file=sys.stderr)
        return 1
    corner = Corner.from_environment()
    low, high = window(corner.vdd)
    figures, cpu = sweep(corner)
    for point in START_POINTS:
        found, seconds = start(corner, point)
        cpu += seconds
        figures |= {f"start_{point}_{key}": value for key, value in found.items()}
    print(f"window_low_v = {low:.4f}")
    print(f"window_high_v = {high:.4f}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"worst_mismatch_pct = {max(abs(figures[f'mismatch_range_code{code}_pct']) for code in CODES):.4f}")
    print(f"worst_offset_mv = {max(abs(figures[f'offset_range_code{code}_mv']) for code in CODES):.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"pump_match: {error}", file=sys.stderr)
        sys.exit(1)
