"""Band step bench: the divider on the running tank through band search's step from code 0 to code 15."""

import sys

import numpy as np

from model.rules import BAND_CODES, CAL_SEL, RATIO
from vigiq import tuning
from vigiq.measure import MeasureError, crossings, divider_miscounts
from vigiq.spice import ROOT, Corner, SimulationError, body, run, table
from vigiq.startup import BLOCKS, KICK_TIME, MAX_STEP, OUTPUTS, TOP, WIRING, Bench

# the oscillator section with the whole divider, fb into the PFD, vctrl on the filter's middle tap
STEP_BLOCKS = BLOCKS | {"divider", "pfd", "loop_filter"}
ENABLE_TIME = 1e-9
RELEASE = 5e-9
STEP_TIME = 30e-9
STOP_TIME = STEP_TIME + 48e-9
EDGE_TIME = 50e-12
FIRST_CODE, LAST_CODE = 0, BAND_CODES - 1
# A tank under this peak-to-peak at the last code does not oscillate, and the divider can't be judged.
STARTED_SWING = 0.1
SPAN = 20e-9
# From a VCO edge to fb the divider takes 0.45 to 0.82 ns (this bench at tt, slow_cold, fast_hot
# and slow_low_passives), so the period that the step falls in reaches 1 ns back.
DIVIDER_DELAY = 1e-9
CLOCK_GATES = ("xdiv.xcml.ckip", "xdiv.xcml.ckin")
SLAVE = ("xdiv.xcml.sp", "xdiv.xcml.sn")
VECTORS = ["v(ip)", "v(in)", "v(fb)", "v(vctrl)", *(f"v({net})" for net in CLOCK_GATES + SLAVE)]
RUN_MINUTES = 20
STEP_WIRING = [*WIRING, "spice/divider.spice"]


def controls(vdd):
    """Levels of the controller's outputs during band search; the band bits step at STEP_TIME."""
    held = {"en_bias": 1, "en_rot": 0, "swap": 0, "cal_hold": 1,
            "cal_sel0": CAL_SEL["mid"] & 1, "cal_sel1": CAL_SEL["mid"] >> 1 & 1, "ref": 0}
    waves = {name: f"dc {level * vdd:.4f}" for name, level in held.items()}
    waves["en_osc"] = f"pwl(0 0 {ENABLE_TIME:.4e} 0 {ENABLE_TIME + EDGE_TIME:.4e} {vdd:.4f})"
    waves["div_rst"] = f"pwl(0 {vdd:.4f} {RELEASE:.4e} {vdd:.4f} {RELEASE + EDGE_TIME:.4e} 0)"
    for bit in range(4):
        before, after = (FIRST_CODE >> bit & 1) * vdd, (LAST_CODE >> bit & 1) * vdd
        waves[f"band{bit}"] = (f"pwl(0 {before:.4f} {STEP_TIME:.4e} {before:.4f} "
                               f"{STEP_TIME + EDGE_TIME:.4e} {after:.4f})")
    return waves


def circuit(corner):
    _, lines = body(ROOT / TOP, "vigiq")
    lines = Bench.subset(lines, STEP_BLOCKS)
    # 100 fF a side at each clock output
    lines += [f"xload_{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8" for net in OUTPUTS]
    lines += ["cw_q_leads q_leads vss 5f", "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    # each control through a logic output's resistance
    for name, wave in controls(corner.vdd).items():
        lines += [f"v_{name} {name}_drive 0 {wave}", f"r_{name} {name}_drive {name} 1k"]
    return lines + tuning.kicks(KICK_TIME)


def deck(corner):
    includes = [corner.header, corner.netlist, *(ROOT / path for path in STEP_WIRING)]
    analysis = [".options method=trap klu", ".save " + " ".join(VECTORS), ".control", "set num_threads=1",
                "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                f"tran 1p {STOP_TIME:.4e} 0 {MAX_STEP:.4e}", "wrdata step.txt " + " ".join(VECTORS), ".endc"]
    return "\n".join([f"* vigiq band step bench, code {FIRST_CODE} to {LAST_CODE} at the middle tap",
                      *(f'.include "{path}"' for path in includes), "", *circuit(corner), "", *analysis, ".end", ""])


def peak(waves, pair, start, stop):
    """Half the peak-to-peak of a differential pair of nets between start and stop."""
    time = waves["time"]
    window = (time > start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return 0.5 * float(np.ptp(waves[f"v({pair[0]})"][window] - waves[f"v({pair[1]})"][window]))


def smallest_peak(waves, pair, start, stop, span=2e-9):
    """The smallest of the half peak-to-peaks over successive spans between start and stop."""
    edges = np.arange(start, stop - span / 2, span)
    return min(peak(waves, pair, edge, min(edge + span, stop)) for edge in edges)


def main():
    try:
        corner = Corner.from_environment()
        result = run(corner.folder, "step", deck(corner), minutes=RUN_MINUTES)
        waves = table(corner.folder / "step.txt", ["time", *VECTORS])
        time = waves["time"]
        tank = waves["v(ip)"] - waves["v(in)"]
        vco = crossings(time, tank, 0.0)
        fb = crossings(time, waves["v(fb)"], corner.vdd / 2)
        miscounts, cycles = divider_miscounts(vco, fb, RELEASE, RATIO, steps=[STEP_TIME], delay=DIVIDER_DELAY)
        swings = {"first": peak(waves, ("ip", "in"), STEP_TIME - SPAN / 2, STEP_TIME),
                  "last": peak(waves, ("ip", "in"), STOP_TIME - SPAN, STOP_TIME)}
        gates = {"first": peak(waves, CLOCK_GATES, STEP_TIME - SPAN / 2, STEP_TIME),
                 "least": smallest_peak(waves, CLOCK_GATES, STEP_TIME, STOP_TIME),
                 "last": peak(waves, CLOCK_GATES, STOP_TIME - SPAN, STOP_TIME)}
        slave = {"first": peak(waves, SLAVE, STEP_TIME - SPAN / 2, STEP_TIME),
                 "last": peak(waves, SLAVE, STOP_TIME - SPAN, STOP_TIME)}
        late = vco[vco > STOP_TIME - SPAN]
        if late.size < 3:
            raise MeasureError(f"the tank has {late.size} rising crossings in the last {SPAN * 1e9:.0f} ns at code {LAST_CODE}")
        frequency = (late.size - 1) / (late[-1] - late[0])
    except (SimulationError, MeasureError, OSError) as error:
        print(f"band step bench failed: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner.name}, vdd {corner.vdd:.2f} V, divider released at {RELEASE * 1e9:.0f} ns, "
          f"code {FIRST_CODE} to {LAST_CODE} at {STEP_TIME * 1e9:.0f} ns, run to {STOP_TIME * 1e9:.0f} ns")
    print(f"vctrl {float(np.mean(waves['v(vctrl)'])):.3f} V, tank at code {LAST_CODE} "
          f"{frequency / 1e9:.3f} GHz in the last {SPAN * 1e9:.0f} ns")
    print(f"tank, half peak-to-peak of ip less in: code {FIRST_CODE} {swings['first']:.3f} V, "
          f"code {LAST_CODE} {swings['last']:.3f} V")
    print(f"div2_cml clock gates, half peak-to-peak: code {FIRST_CODE} {gates['first']:.3f} V, "
          f"least after the step {gates['least']:.3f} V, last {gates['last']:.3f} V")
    print(f"div2_cml slave outputs, half peak-to-peak: code {FIRST_CODE} {slave['first']:.3f} V, "
          f"last {slave['last']:.3f} V")
    print("fb periods in VCO cycles: " + " ".join(f"{value:.2f}" for value in cycles))
    print(f"cpu seconds: {result.cpu_seconds:.1f}")
    if 2 * swings["last"] < STARTED_SWING:
        print(f"band step bench failed: the tank swings {2 * swings['last'] * 1e3:.0f} mV peak to peak at code "
              f"{LAST_CODE}, so it does not oscillate there and the divider can't be judged", file=sys.stderr)
        return 1
    print(f"tank_swing_v = {swings['last']:.4f}")
    print(f"clock_gate_v = {gates['least']:.4f}")
    print(f"miscounts = {miscounts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
