"""Tuning bench: all sixteen band codes over the usable vctrl window, on a settled oscillator."""

import sys

import numpy as np

from model import rules
from vigiq.measure import MeasureError, checked, crossings
from vigiq.spice import ROOT, Corner, SimulationError, measures, run, table

# Kicks near the final swing on both tanks, Q a quarter period after I
KICK_CURRENT = 12e-3
KICK_WIDTH = 40e-12
KICK_TIME = 20e-12
QUARTER_DELAY = 60e-12


def kicks(moment):
    """Current kicks into both tanks, the I tank's at moment."""
    return [f"i_kick_i ip in pulse(0 {KICK_CURRENT:.4e} {moment:.4e} 10p 10p {KICK_WIDTH:.4e} 1)",
            f"i_kick_q qp qn pulse(0 {KICK_CURRENT:.4e} {moment + QUARTER_DELAY:.4e} 10p 10p {KICK_WIDTH:.4e} 1)"]


TARGET = 4.0e9
WINDOW_MARGIN = 0.35
SOURCE_RESISTANCE = 2e3
CODES = range(16)
COARSE_SHARES = (0.0, 0.5, 1.0)
FINE_SHARES = (0.0, 0.25, 0.5, 0.75, 1.0)
RUN_TIME = 8e-9
# Code 15 at the bottom of the window at fast with high passives grows from the kick for
# about 15 ns, and its frequency falls 2 % as it grows.
LONG_RUN_TIME = 24e-9
# The coarse pass at fast ran past 30 minutes in CI while the three configurations shared the cores.
RUN_MINUTES = 45
SETTLE_WINDOW = 1e-9
# At fast the lowest bands carry a period modulation about seven cycles long (0.5 % peak),
# so the long rerun compares windows of about that length.
LONG_SETTLE_WINDOW = 2e-9
SETTLE_TOLERANCE = 1.5e-3
WIRING = ["spice/qvco.spice"]
CLOCK_OUTPUTS = ["clk0p", "clk0n", "clk90p", "clk90n", "clk180p", "clk180n", "clk270p", "clk270n"]
RECEIVER_OUTPUTS = ["divck_p", "divck_n", "qck_p", "qck_n"]
CONTROLS = ["band0", "band1", "band2", "band3"]


def rising_zeros(time, value):
    """Times at which value rises through zero, by linear interpolation."""
    time, value = checked(time, value, least=3)
    return crossings(time, value, 0.0)


def settled_frequency(time, value, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """Mean frequency over the last window, and whether it agrees with the window before it.

    The two windows are whole cycles ending at the last rising zero crossing. Returns
    (frequency, settled), settled being True when the two differ by less than tolerance
    as a share of the frequency.
    """
    edges = rising_zeros(time, value)
    if edges.size < 6:
        raise MeasureError(f"the waveform has {edges.size} rising zero crossings, too few for a frequency")
    last = edges[-1]
    late = edges[edges >= last - window]
    early = edges[(edges >= last - 2 * window) & (edges <= late[0])]
    if late.size < 3 or early.size < 3:
        raise MeasureError("the run is too short for two settling windows")
    late_frequency = (late.size - 1) / (late[-1] - late[0])
    early_frequency = (early.size - 1) / (early[-1] - early[0])
    return late_frequency, abs(late_frequency - early_frequency) < tolerance * late_frequency


def one_sign(frequencies):
    """True when the frequency moves the same way between every pair of neighbouring points."""
    steps = np.diff(np.asarray(frequencies, dtype=float))
    if steps.size < 1 or not np.all(np.isfinite(steps)):
        raise MeasureError("one_sign needs two or more finite frequencies")
    return bool(np.all(steps > 0) or np.all(steps < 0))


def lock_point(volts, frequencies, target=TARGET):
    """vctrl where the curve passes target and the slope there, from a parabola through the nearest three points.

    Returns (vctrl, slope in Hz/V), or None when the curve does not reach target.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.shape != frequencies.shape or volts.size < 3:
        raise MeasureError("lock_point needs three or more points, one frequency a voltage")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))) or np.any(np.diff(volts) <= 0):
        raise MeasureError("lock_point needs finite frequencies at rising voltages")
    above = frequencies >= target
    passes = np.flatnonzero(above[:-1] != above[1:])
    if passes.size == 0:
        return None
    index = passes[0]
    share = (target - frequencies[index]) / (frequencies[index + 1] - frequencies[index])
    vctrl = volts[index] + share * (volts[index + 1] - volts[index])
    nearest = np.sort(np.argsort(np.abs(volts - vctrl))[:3])
    curve = np.polyfit(volts[nearest], frequencies[nearest], 2)
    return float(vctrl), float(np.polyval(np.polyder(curve), vctrl))


def band_figures(curves):
    """Coverage and overlap of a set of bands, each a (volts, frequencies) pair keyed by code.

    Code 0 is the highest band. The band step between neighbours is taken at the middle
    of the window, and the overlap of codes k and k + 1 is the top of k + 1 less the
    bottom of k.
    """
    codes = sorted(curves)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("band_figures needs two or more neighbouring codes")
    middles, lows, highs = {}, {}, {}
    for code in codes:
        volts, frequencies = (np.asarray(part, dtype=float) for part in curves[code])
        if volts.shape != frequencies.shape or volts.size < 2 or not np.all(np.isfinite(frequencies)):
            raise MeasureError(f"code {code} has no complete curve")
        lows[code], highs[code] = float(frequencies.min()), float(frequencies.max())
        middles[code] = float(np.interp((volts.min() + volts.max()) / 2, volts, frequencies))
    steps, overlaps = {}, {}
    for code in codes[:-1]:
        steps[code] = middles[code] - middles[code + 1]
        if steps[code] <= 0:
            raise MeasureError(f"code {code + 1} does not lie below code {code}")
        overlaps[code] = 100 * (highs[code + 1] - lows[code]) / steps[code]
    return {"f_low": lows[codes[-1]], "f_high": highs[codes[0]], "overlap_pct": min(overlaps.values()),
            "steps": steps, "overlaps": overlaps}


def rules_band_code(curves, middle):
    """The band code that the controller's band search picks from fb counts at the middle tap.

    curves maps every code to its (volts, frequencies); each count is the ideal
    1024-cycle count at the frequency interpolated at middle.
    """
    if sorted(curves) != list(range(rules.BAND_CODES)):
        raise MeasureError("the band search needs a curve for every code")
    counts = {}
    for code, (volts, frequencies) in curves.items():
        volts, frequencies = np.asarray(volts, dtype=float), np.asarray(frequencies, dtype=float)
        if volts.size < 2 or not volts[0] <= middle <= volts[-1] or not np.all(np.isfinite(frequencies)):
            raise MeasureError(f"code {code} has no curve across the middle tap at {middle:.3f} V")
        counts[code] = round(rules.ideal_count(float(np.interp(middle, volts, frequencies)), rules.BAND_COUNT_CYCLES))
    result = rules.band_search(counts.get)
    if not result.ok:
        raise MeasureError(f"the band search ended {result.outcome} at code {result.code}")
    return result.code


# bench

class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.low = WINDOW_MARGIN
        self.high = corner.vdd - WINDOW_MARGIN
        self.cpu = 0.0
        self.points = {}

    def circuit(self):
        lines = ["vsupply vdd 0 {vdd}", "vground vss 0 0", "v_en en_drive 0 {vdd}", "r_en en_drive en 1k"]
        for name in CONTROLS:
            lines += [f"v_{name} {name}_drive 0 dc 0", f"r_{name} {name}_drive {name} 1k"]
        lines += ["v_vctrl vctrl_drive 0 dc 0.9 ac 1", f"r_vctrl vctrl_drive vctrl {SOURCE_RESISTANCE:g}"]
        lines += ["", "* bias and oscillator", "xbias en vbn ibias vbgn vbgp vcm vdd vss bias",
                  "xosc ip in qp qn vctrl band0 band1 band2 band3 en vbgn vbgp vcm vdd vss qvco"]
        lines += ["", "* clock buffers into about 100 fF a side",
                  "xbuf0 ip in clk0p clk0n vss vbn vdd vss clk_buffer",
                  "xbuf180 in ip clk180p clk180n vss vbn vdd vss clk_buffer",
                  "xbuf90 qp qn clk90p clk90n vss vbn vdd vss clk_buffer",
                  "xbuf270 qn qp clk270p clk270n vss vbn vdd vss clk_buffer"]
        lines += [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in CLOCK_OUTPUTS]
        # The receivers' cascodes hide their next stage, so the divider's clock pair
        # and the rotation detector are an estimate of about 10 fF a side.
        lines += ["", "* divider receivers", "xrxi ip in divck_p divck_n vbn vdd vss div_input",
                  "xrxq qp qn qck_p qck_n vbn vdd vss div_input"]
        lines += [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2" for net in RECEIVER_OUTPUTS]
        lines += ["", "* wire estimates", *(f"cw_{net} {net} vss 6f" for net in ("ip", "in", "qp", "qn")),
                  "cw_vctrl vctrl vss 10f", "cw_vcm vcm vss 10f"]
        # Kick both tanks near their final swing, Q a quarter period after I, so that
        # each point settles in a few nanoseconds even at the weakest band.
        lines += ["", "* start-up kicks", *kicks(KICK_TIME)]
        return lines

    def deck(self, title, analysis, saved="v(ip) v(in) v(vctrl)"):
        includes = [self.corner.header, self.corner.netlist, *(ROOT / path for path in WIRING)]
        return "\n".join([f"* vigiq tuning bench, {title}", *(f'.include "{path}"' for path in includes), "",
                          *self.circuit(), "", ".options method=trap klu", f".save {saved}", *analysis, ".end", ""])

    def controls(self, code, volts):
        return [f"alter v_{name} dc = {((code >> index) & 1) * self.corner.vdd:.4f}" for index, name in enumerate(CONTROLS)] \
            + [f"alter v_vctrl dc = {volts:.4f}"]

    def measure(self, name, points, stop, window=SETTLE_WINDOW):
        """Run each (code, vctrl) point as its own transient from the operating point."""
        steps = []
        for number, (code, volts) in enumerate(points):
            steps += [*self.controls(code, volts), f"tran 2p {stop:.3e} 0 5p",
                      f"wrdata {name}_{number}.txt v(ip) v(in) v(vctrl)", "destroy all"]
        analysis = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *steps, ".endc"]
        result = run(self.corner.folder, name, self.deck(name.replace("_", " "), analysis), minutes=RUN_MINUTES)
        self.cpu += result.cpu_seconds
        found = {}
        for number, point in enumerate(points):
            waves = table(self.corner.folder / f"{name}_{number}.txt", ["time", "v(ip)", "v(in)", "v(vctrl)"])
            swing = waves["v(ip)"] - waves["v(in)"]
            late = waves["time"] > stop - 2 * window
            if np.ptp(swing[late]) < 0.2:
                raise SimulationError(f"{name}: code {point[0]} at {point[1]:.3f} V swings {np.ptp(swing[late]):.3f} V, "
                                      "so it did not oscillate")
            frequency, settled = settled_frequency(waves["time"], swing, window)
            vctrl = float(np.mean(waves["v(vctrl)"][late]))
            found[point] = (vctrl, frequency, settled)
        return found

    def sweep(self, name, points):
        found = self.measure(name, points, RUN_TIME)
        slow = [point for point, value in found.items() if not value[2]]
        if slow:
            found |= self.measure(name + "_long", slow, LONG_RUN_TIME, LONG_SETTLE_WINDOW)
            still = [point for point in slow if not found[point][2]]
            if still:
                code, volts = still[0]
                raise SimulationError(f"code {code} at {volts:.3f} V has not settled in {LONG_RUN_TIME * 1e9:.0f} ns")
        self.points |= found

    def curve(self, code):
        chosen = sorted((volts, value) for (point_code, volts), value in self.points.items() if point_code == code)
        return np.array([value[0] for _, value in chosen]), np.array([value[1] for _, value in chosen])

    def vctrl_capacitance(self, code, volts):
        analysis = [".control", "set num_threads=1", *self.controls(code, volts), "ac lin 1 1meg 1meg",
                    "let capacitance = imag(-i(v_vctrl)) / (2 * pi * 1e6)", "print capacitance", ".endc"]
        result = run(self.corner.folder, "vctrl_capacitance", self.deck("vctrl capacitance", analysis, "i(v_vctrl)"))
        self.cpu += result.cpu_seconds
        capacitance = measures(result.log, ["capacitance"])["capacitance"]
        if not 0 < capacitance < 20e-12:
            raise SimulationError(f"the vctrl capacitance came out as {capacitance:.3e} F")
        return capacitance

    def write(self, locks):
        rows = ["code,vctrl_v,frequency_hz"]
        for code in CODES:
            volts, frequencies = self.curve(code)
            rows += [f"{code},{volt:.5f},{frequency:.6e}" for volt, frequency in zip(volts, frequencies)]
        (self.corner.folder / "tuning.csv").write_text("\n".join(rows) + "\n")
        rows = ["code,vctrl_v,kvco_hz_per_v"] + [f"{code},{volts:.5f},{slope:.6e}" for code, (volts, slope) in locks.items()]
        (self.corner.folder / "lock_points.csv").write_text("\n".join(rows) + "\n")


def main():
    corner = Corner.from_environment()
    bench = Bench(corner)
    middle = (bench.low + bench.high) / 2
    span = bench.high - bench.low

    bench.sweep("coarse", [(code, bench.low + share * span) for code in CODES for share in COARSE_SHARES])
    reaching = [code for code in CODES if lock_point(*bench.curve(code)) is not None]
    if not reaching:
        raise SimulationError(f"no band reaches {TARGET / 1e9:.1f} GHz inside the vctrl window")
    fine = [(code, bench.low + share * span) for code in reaching for share in FINE_SHARES if share not in COARSE_SHARES]
    bench.sweep("fine", fine)

    figures = band_figures({code: bench.curve(code) for code in CODES})
    locks = {code: lock_point(*bench.curve(code)) for code in reaching}
    signs = {code: one_sign(bench.curve(code)[1]) for code in CODES}
    nearest = min(reaching, key=lambda code: abs(locks[code][0] - middle))
    chosen = rules_band_code({code: bench.curve(code) for code in CODES}, corner.vdd * rules.TAPS["mid"])
    capacitance = bench.vctrl_capacitance(nearest, locks[nearest][0])
    bench.write(locks)

    steps = np.array(list(figures["steps"].values()))
    print(f"f_low_ghz = {figures['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {figures['f_high'] / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.1f}")
    print(f"band_step_min_mhz = {steps.min() / 1e6:.2f}")
    print(f"band_step_max_mhz = {steps.max() / 1e6:.2f}")
    for code in reaching:
        volts, slope = locks[code]
        print(f"code{code}_lock_vctrl_v = {volts:.4f}")
        print(f"code{code}_kvco_mhz_per_v = {slope / 1e6:.1f}")
        print(f"code{code}_one_sign = {int(signs[code])}")
        if code in figures["steps"]:
            print(f"code{code}_band_step_mhz = {figures['steps'][code] / 1e6:.2f}")
    print(f"one_sign_codes = {sum(signs.values())}")
    print(f"one_sign_lock_codes = {sum(signs[code] for code in reaching)}")
    print(f"lock_codes = {len(reaching)}")
    kvcos = [locks[code][1] / 1e6 for code in reaching]
    print(f"kvco_min_mhz_per_v = {min(kvcos):.1f}")
    print(f"kvco_max_mhz_per_v = {max(kvcos):.1f}")
    print(f"rules_band_code = {chosen}")
    print(f"band_code_margin = {min(chosen, CODES[-1] - chosen)}")
    print(f"vctrl_cap_code = {nearest}")
    print(f"vctrl_cap_pf = {capacitance * 1e12:.4f}")
    print(f"cpu_seconds = {bench.cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasureError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
