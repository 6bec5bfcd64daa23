"""Closed-loop bench at one corner: band pick, settling run, transistor cycles.

The band comes from short transistor runs at the middle calibration tap, as band
search picks it. The settling run has the PFD, pump, filter, bias and monitor as
transistors, with the oscillator and divider replaced by a behavioural model fitted
to the transistor oscillator at this corner. Ten reference cycles then run on
transistors alone, started at the settled vctrl with the same phase error.
"""

import math
import sys

import numpy as np

from vigiq import measure
from vigiq.spice import ROOT, Corner, SimulationError, body, measures, run, table

REFERENCE = 125e6
PERIOD = 1 / REFERENCE
RATIO = 32
TARGET = REFERENCE * RATIO
KVCO_NOMINAL = 200e6
PHASE_ERROR = 0.5e-9
SETTLE_TIME = 1.2e-6
LOCK_CYCLES = 16
TRANSISTOR_CYCLES = 10

# Tank cycles from the fall of div_rst to the first rising fb edge, delays included (11.8 to 13.3
# on the divider release bench at 4 GHz); the first_fb run looks for the edge within 2.5 times that.
DIVIDER_LATENCY_CYCLES = 12.5
RELEASE = 6e-9

TAPS = {"low": (0, 0), "mid": (1, 0), "high": (0, 1)}
TOP = "spice/vigiq.spice"
WIRING = ["spice/qvco.spice", "spice/divider.spice"]
BEHAVIOURAL = "benches/models/vco_divider_behav.spice"
CONTROLS = ["band0", "band1", "band2", "band3", "trim0", "trim1", "trim2", "trim3", "swap", "en_bias", "en_osc",
            "en_rot", "en_pump", "en_mon", "cal_hold", "cal_sel0", "cal_sel1", "div_rst"]
CLOCK_OUTPUTS = ["clk0p", "clk0n", "clk90p", "clk90n", "clk180p", "clk180n", "clk270p", "clk270n"]
# The tuning runs hold vctrl at a filter tap with the pump off, so these can't move the frequency.
TUNING_DROPS = {"pfd", "charge_pump", "vctrl_monitor"}
SETTLE_BLOCKS = {"bias", "pfd", "charge_pump", "loop_filter", "vctrl_monitor"}


def bits(value, names):
    return {name: (value >> index) & 1 for index, name in enumerate(names)}


def levels(band, trim, **changes):
    chosen = {name: 0 for name in CONTROLS} | bits(band, CONTROLS[0:4]) | bits(trim, CONTROLS[4:8])
    chosen |= {"en_bias": 1, "en_osc": 1, "en_pump": 1, "en_mon": 1}
    return chosen | changes


class Bench:
    def __init__(self, corner):
        self.corner = corner
        _, self.lines = body(ROOT / TOP, "vigiq")
        self.frequencies = {}
        self.cpu = {}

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
        if reference is None:
            lines += ["v_ref ref_drive 0 dc 0"]
        else:
            lines += [f"v_ref ref_drive 0 pulse(0 {{vdd}} {reference:.5e} 50p 50p {PERIOD / 2 - 50e-12:.5e} {PERIOD:.5e})"]
        lines += ["r_ref ref_drive ref 50"]
        return lines

    def loads(self):
        # about 100 fF a side, the sampler load that the specification names
        return [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in CLOCK_OUTPUTS]

    # band pick and tuning fit

    def tuning(self, code, tap):
        if (code, tap) in self.frequencies:
            return self.frequencies[code, tap]
        select0, select1 = TAPS[tap]
        chosen = levels(code, 8, cal_hold=1, cal_sel0=select0, cal_sel1=select1, en_pump=0, div_rst=1)
        name = f"tuning_{code}_{tap}"
        analysis = [".options method=trap", "ikick ip in pulse(0 2m 50p 20p 20p 100p 1)", ".save v(ip) v(in) v(vctrl)",
                    ".tran 1p 5n 0 2.5p", ".control", "set num_threads=1", "run",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(ip) v(in) v(vctrl)", ".endc"]
        kept = self.subset(lambda block: block not in TUNING_DROPS)
        result = run(self.corner.folder, name, self.deck(f"tuning at code {code}, {tap} tap", kept + self.loads(),
                                                           self.stimulus(chosen), analysis))
        self.cpu[name] = result.cpu_seconds
        waves = table(self.corner.folder / f"{name}.txt", ["time", "v(ip)", "v(in)", "v(vctrl)"])
        late = waves["time"] > 3e-9
        swing = waves["v(ip)"][late] - waves["v(in)"][late]
        if np.ptp(swing) < 0.2:
            raise SimulationError(f"{name}: the oscillator swings {np.ptp(swing):.3f} V differential, so it did not start")
        frequency = measure.frequency(waves["time"][late], swing, 0.0)
        vctrl = float(np.mean(waves["v(vctrl)"][late]))
        self.frequencies[code, tap] = (frequency, vctrl)
        return frequency, vctrl

    def band_search(self):
        code = 0
        for bit in (8, 4, 2, 1):
            if self.tuning(code | bit, "mid")[0] >= TARGET:
                code |= bit
        if code < 15 and abs(self.tuning(code + 1, "mid")[0] - TARGET) < abs(self.tuning(code, "mid")[0] - TARGET):
            code += 1
        return code

    def fit(self, code):
        points = [self.tuning(code, tap) for tap in ("low", "mid", "high")]
        volts = np.array([point[1] for point in points])
        hertz = np.array([point[0] for point in points])
        k2, k1, f0 = np.polyfit(volts - volts[1], hertz, 2)
        return f0, k1, k2, volts[1]

    def vctrl_capacitance(self, code, volts):
        kept = self.subset(lambda block: block not in ("loop_filter", "vctrl_monitor", "charge_pump", "pfd"))
        chosen = levels(code, 8, div_rst=1, en_pump=0, en_osc=0)
        analysis = [f"v_probe vctrl 0 dc {volts:.4f} ac 1", ".ac lin 1 1meg 1meg", ".control", "set num_threads=1", "run",
                    "let capacitance = imag(-i(v_probe)) / (2 * pi * 1e6)", "print capacitance", ".endc"]
        result = run(self.corner.folder, "vctrl_capacitance", self.deck("vctrl capacitance", kept + self.loads(),
                                                                         self.stimulus(chosen), analysis))
        self.cpu["vctrl_capacitance"] = result.cpu_seconds
        capacitance = measures(result.log, ["capacitance"])["capacitance"]
        if not 0 < capacitance < 20e-12:
            raise SimulationError(f"the vctrl capacitance came out as {capacitance:.3e} F")
        return capacitance

    def subset(self, wanted):
        """The top level's instances whose block is wanted, with the wire estimates on their nets."""
        kept = [line for line in self.lines if self.block(line) and wanted(self.block(line))]
        nets = {word for line in kept for word in line.split()[1:-1]}
        return kept + [line for line in self.lines if not self.block(line) and line.split()[1] in nets]

    @staticmethod
    def block(line):
        words = line.split()
        return words[-1] if words and words[0].lower().startswith("x") else None

    # loop gain rule: pump current inversely to the measured gain, 6.25 uA a trim step

    @staticmethod
    def trim(kvco):
        wanted = 100e-6 * KVCO_NOMINAL / abs(kvco)
        return int(min(15, max(0, round(wanted / 6.25e-6 - 8))))

    # settling run

    def settle(self, code, trim, fit, capacitance, preset):
        f0, k1, k2, v0 = fit
        kept = self.subset(lambda block: block in SETTLE_BLOCKS)
        first_ref = 2e-9
        reference_edge = first_ref + 25e-12
        fb_frequency = (f0 + k1 * (preset - v0) + k2 * (preset - v0) ** 2) / RATIO
        phase0 = 1 - (reference_edge + PHASE_ERROR) * fb_frequency
        kept += [f"xbehav vctrl fb vdd vss vco_divider_behav f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0={v0:.5f} "
                 f"cvar={capacitance:.4e} phase0={phase0:.6f}"]
        chosen = levels(code, trim)
        analysis = [".options method=trap", f".ic v(cp_out)={preset:.5f} v(vctrl)={preset:.5f}",
                    ".save v(ref) v(fb) v(vctrl) v(cp_out)", f".tran 10p {SETTLE_TIME:.4e} 0 50p", ".control",
                    "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
                    "wrdata settle.txt v(ref) v(fb) v(vctrl) v(cp_out)", ".endc"]
        result = run(self.corner.folder, "settle", self.deck("settling run", kept, self.stimulus(chosen, first_ref), analysis,
                                                              [BEHAVIOURAL]), minutes=30)
        self.cpu["settle"] = result.cpu_seconds
        waves = table(self.corner.folder / "settle.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
        half = self.corner.vdd / 2
        ref_edges = measure.crossings(waves["time"], waves["v(ref)"], half)
        fb_edges = measure.crossings(waves["time"], waves["v(fb)"], half)
        times, errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
        deviation, offset = measure.lock_error(errors, LOCK_CYCLES)
        vctrl_times = waves["time"] > SETTLE_TIME - LOCK_CYCLES * PERIOD
        settled = float(np.mean(waves["v(vctrl)"][vctrl_times]))
        vctrl_at_edges = np.interp(times, waves["time"], waves["v(vctrl)"])
        np.savetxt(self.corner.folder / "lock.csv", np.column_stack([times, errors, vctrl_at_edges]), delimiter=",",
                   header="time_s,phase_error_s,vctrl_v", comments="")
        return deviation, offset, settled

    # transistor cycles

    def cycles_deck(self, title, code, trim, preset, reference, stop, vectors):
        chosen = levels(code, trim, div_rst=1)
        analysis = [".options method=trap", f".ic v(cp_out)={preset:.5f} v(vctrl)={preset:.5f}",
                    "ikick ip in pulse(0 2m 50p 20p 20p 100p 1)", ".probe i(xcp,5)", ".save " + " ".join(vectors),
                    f".tran 1p {stop:.5e} 0 5p", ".control", "set num_threads=1", "run", "set wr_singlescale",
                    "set wr_vecnames", f"wrdata {title}.txt " + " ".join(vectors), ".endc"]
        return self.deck(title.replace("_", " "), self.lines + self.loads(), self.stimulus(chosen, reference, RELEASE), analysis)

    def first_fb(self, code, trim, preset, frequency):
        """The first fb edge after the divider's release, from the same deck with ref held low."""
        stop = RELEASE + 2.5 * DIVIDER_LATENCY_CYCLES / frequency
        result = run(self.corner.folder, "first_fb", self.cycles_deck("first_fb", code, trim, preset, None, stop, ["v(fb)"]))
        self.cpu["first_fb"] = result.cpu_seconds
        waves = table(self.corner.folder / "first_fb.txt", ["time", "v(fb)"])
        edges = measure.crossings(waves["time"], waves["v(fb)"], self.corner.vdd / 2)
        if edges.size == 0:
            raise SimulationError(f"first_fb: no fb edge within {stop * 1e9:.1f} ns")
        return float(edges[0])

    def transistor_cycles(self, code, trim, preset, frequency):
        # Up to the first reference edge this run is the first_fb run, so its first fb edge is known.
        first_ref = self.first_fb(code, trim, preset, frequency) - PHASE_ERROR - 25e-12
        stop = first_ref + TRANSISTOR_CYCLES * PERIOD + 1e-9
        vectors = ["v(ref)", "v(fb)", "v(ip)", "v(in)", "v(vctrl)", "i(vsupply)", "xcp:out#branch"]
        result = run(self.corner.folder, "cycles", self.cycles_deck("cycles", code, trim, preset, first_ref, stop, vectors), minutes=60)
        self.cpu["cycles"] = result.cpu_seconds
        if result.rows == 0:
            raise SimulationError("cycles: the log gives no count of time points")
        waves = table(self.corner.folder / "cycles.txt", ["time", *vectors[:4], *vectors[5:]])
        return waves, result


def figures(corner):
    bench = Bench(corner)
    code = bench.band_search()
    fit = bench.fit(code)
    f0, k1, k2, v0 = fit
    roots = np.roots([k2, k1, f0 - TARGET]) if abs(k2) > 0 else np.array([(TARGET - f0) / k1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SimulationError(f"the fitted tuning curve at code {code} never reaches {TARGET / 1e9:.2f} GHz")
    offset_volts = roots[np.argmin(np.abs(roots))]
    preset = float(v0 + offset_volts)
    kvco = k1 + 2 * k2 * offset_volts
    trim = bench.trim(kvco)
    capacitance = bench.vctrl_capacitance(code, preset)
    deviation, offset, settled = bench.settle(code, trim, fit, capacitance, preset)

    waves, result = bench.transistor_cycles(code, trim, settled, TARGET)
    half = corner.vdd / 2
    time = waves["time"]
    ref_edges = measure.crossings(time, waves["v(ref)"], half)
    fb_edges = measure.crossings(time, waves["v(fb)"], half)
    vco_edges = measure.crossings(time, waves["v(ip)"] - waves["v(in)"], 0.0)
    count_errors, counts = measure.count_errors(vco_edges, fb_edges, RATIO, TRANSISTOR_CYCLES)
    edge_times, cycle_errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    whole = (edge_times - PERIOD / 2 >= time[0]) & (edge_times + PERIOD / 2 <= time[-1])
    edge_times, cycle_errors = edge_times[whole][-TRANSISTOR_CYCLES:], cycle_errors[whole][-TRANSISTOR_CYCLES:]
    if edge_times.size < TRANSISTOR_CYCLES:
        raise SimulationError(f"the transistor run gave {edge_times.size} whole reference cycles with an fb edge, not {TRANSISTOR_CYCLES}")
    windows = np.concatenate([edge_times - PERIOD / 2, [edge_times[-1] + PERIOD / 2]])
    # The probe reads current into the pump's output pin, so the filter gets its negative.
    charges = -measure.charge_per_cycle(time, waves["xcp:out#branch"], windows)
    wrong = measure.wrong_corrections(cycle_errors, charges, int(np.sign(kvco)))
    power = measure.average_power(time, -waves["i(vsupply)"], corner.vdd, time[-1] - 2 * PERIOD, time[-1])
    simulated = time[-1] - time[0]
    minutes_full = bench.cpu["cycles"] / simulated * SETTLE_TIME / 60

    return {
        "band_code": code, "trim_code": trim, "f_mid_ghz": bench.tuning(code, "mid")[0] / 1e9,
        "kvco_mhz_per_v": kvco / 1e6, "vctrl_preset_v": preset, "vctrl_capacitance_pf": capacitance * 1e12,
        "lock_error_ps": deviation * 1e12, "static_offset_ps": offset * 1e12, "vctrl_settled_v": settled,
        "count_errors": count_errors, "wrong_corrections": wrong, "first_error_ps": cycle_errors[0] * 1e12,
        "last_error_ps": cycle_errors[-1] * 1e12, "power_mw": power * 1e3,
        "settle_cpu_s": bench.cpu["settle"], "cycles_cpu_s": bench.cpu["cycles"],
        "cycles_simulated_ns": simulated * 1e9, "cycles_ms_cpu_per_step": bench.cpu["cycles"] / result.rows * 1e3,
        "full_transistor_run_minutes": minutes_full, "tuning_cpu_s": sum(value for key, value in bench.cpu.items() if key.startswith("tuning")),
        "first_fb_cpu_s": bench.cpu["first_fb"],
    }, counts, charges


RUNS = {
    "lock_error_ps": "settling run", "static_offset_ps": "settling run", "vctrl_settled_v": "settling run",
    "count_errors": "transistor cycles", "wrong_corrections": "transistor cycles", "power_mw": "transistor cycles",
    "first_error_ps": "transistor cycles", "last_error_ps": "transistor cycles",
}


def main():
    try:
        corner = Corner.from_environment()
        values, counts, charges = figures(corner)
    except (SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    print("runs: settling run has the oscillator and divider behavioural, fitted at this corner; "
          "transistor cycles have every block as transistors")
    print("divider counts, last cycles: " + " ".join(str(count) for count in counts))
    print("pump charge per cycle, fC: " + " ".join(f"{charge * 1e15:.2f}" for charge in charges))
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
