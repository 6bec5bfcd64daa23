"""Logic bench cases: vigiq_ctrl in Icarus, closed around model/plant.py by cocotb."""

import json
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Event, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import rules
from model.plant import Controls, Plant, PlantParameters, tap_fraction

ROOT = Path(os.environ["LOGIC_ROOT"])
RESULTS = Path(os.environ["LOGIC_RESULTS"])
with open(ROOT / "tests" / "cases" / "logic_plants.toml", "rb") as handle:
    PLANTS = tomllib.load(handle)["plant"]

CLOCK_NS = 8
BAND_COUNT_HZ = rules.RATIO * rules.REF_HZ / rules.BAND_COUNT_CYCLES

# register map
CONTROL, MANUAL_BAND, MANUAL_TRIM, STATUS, BAND, TRIM = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5
ENABLE_SETTLE, TAP_SETTLE, RESIDUAL, DELTA_LOW, LOCK_LOW, RECALIBRATIONS = 0x6, 0x7, 0x8, 0xA, 0xC, 0xF
RUN, MANUAL_BAND_ON, MANUAL_TRIM_ON, RECALIBRATE = 0x01, 0x02, 0x04, 0x10
CAUSES = {"dead": 1, "frozen": 2, "range": 3, "gain": 4, "pull_in": 5, "rotation": 6}

# cycles allowed for each phase, well above what the sequence needs
COLD_START_LIMIT = 80000
FAIL_LIMIT = 40000
PULL_IN_FAIL_LIMIT = 3 * 80000
LOCK_KEEP = 4096


def plant_set(name, **changes):
    table = dict(PLANTS[name])
    table.update(changes)
    return PlantParameters.from_table(name, table)


@dataclass
class Snapshot:
    controls: Controls
    locked: int
    cal_fail: int


def decode(word):
    controls = Controls(
        band=(word >> 17) & 0xF,
        trim=(word >> 12) & 0x1F,
        swap=(word >> 11) & 1,
        en_bias=(word >> 10) & 1,
        en_osc=(word >> 9) & 1,
        en_rot=(word >> 8) & 1,
        en_pump=(word >> 7) & 1,
        en_mon=(word >> 6) & 1,
        cal_hold=(word >> 5) & 1,
        cal_sel=(word >> 3) & 3,
        div_rst=(word >> 2) & 1,
    )
    return Snapshot(controls, (word >> 1) & 1, word & 1)


class Bench:
    def __init__(self, dut, case, params):
        self.dut = dut
        self.case = case
        self.plant = Plant(params)
        self.cycle = 0
        self.word = None
        self.now = decode(0)
        self.history = []
        self.unknown_cycles = 0
        self.flags_word = 0
        self.watch = None
        self.hook = None
        self.checks = []
        self.figures = {}

    # set-up
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.flags.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.ref_clk.value = 0
        await Timer(1, "ns")
        Clock(dut.ref_clk, CLOCK_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self._plant_loop())
        cocotb.start_soon(self._fb_loop())
        await ClockCycles(dut.ref_clk, 4)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1

    async def _plant_loop(self):
        dut = self.dut
        edge = RisingEdge(dut.ref_clk)
        while True:
            await edge
            self.cycle += 1
            value = dut.controls.value
            if value.is_resolvable:
                word = value.to_unsigned()
            else:
                self.unknown_cycles += 1
                word = -1
            if word != self.word:
                self.word = word
                self.now = decode(max(word, 0))
                self.history.append((self.cycle, self.now))
            flags = self.plant.on_ref_rise(get_sim_time("ps") * 1e-12, self.now.controls)
            packed = flags.late << 3 | flags.low << 2 | flags.high << 1 | flags.q_leads
            if packed != self.flags_word:
                self.flags_word = packed
                dut.flags.value = packed
            if self.hook is not None:
                self.hook(self)
            if self.watch is not None:
                predicate, deadline, event = self.watch
                if predicate(self) or self.cycle >= deadline:
                    self.watch = None
                    event.set()

    async def _fb_loop(self):
        # fb edges come from the plant's VCO phase; the plant gives the period at each edge
        dut = self.dut
        last_rise = None
        while True:
            period = self.plant.fb_period()
            if period is None:
                last_rise = None
                await RisingEdge(dut.ref_clk)
                continue
            period_ps = period * 1e12
            now = get_sim_time("ps")
            if last_rise is None:
                last_rise = now - 0.63 * period_ps
            rise = last_rise + period_ps + self.plant.take_phase_step() * 1e12
            delay = max(round(rise - now), 1)
            await Timer(delay, "ps")
            last_rise = rise
            dut.fb.value = 1
            self.plant.on_fb_rise(get_sim_time("ps") * 1e-12)
            await Timer(max(round(period_ps / 2), 1), "ps")
            dut.fb.value = 0

    async def wait_for(self, predicate, cycles):
        event = Event()
        self.watch = (predicate, self.cycle + cycles, event)
        await event.wait()
        return predicate(self)

    # bus
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.addr.value = address
        await FallingEdge(dut.ref_clk)
        return dut.rdata.value.to_unsigned()

    async def read_word(self, low_address):
        return await self.read(low_address) | await self.read(low_address + 1) << 8

    # bookkeeping
    def check(self, name, ok, detail=""):
        self.checks.append({"case": self.case, "check": name, "ok": bool(ok), "detail": detail})
        self.dut._log.info("%s %s: %s %s", self.case, name, "pass" if ok else "FAIL", detail)

    def first_cycle(self, predicate, after=0):
        for cycle, snapshot in self.history:
            if cycle >= after and predicate(snapshot):
                return cycle
        return None

    def ever(self, predicate, after=0):
        return self.first_cycle(predicate, after) is not None

    def finish(self):
        self.check("no unknown controls", self.unknown_cycles == 0, f"{self.unknown_cycles} cycles")
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": self.case, "checks": self.checks, "figures": self.figures}) + "\n")
        failed = [item["check"] for item in self.checks if not item["ok"]]
        assert not failed, f"{self.case}: {failed}"


# expected results from the rules, for the plant as set
def expected_band(plant):
    middle = rules.TAPS["mid"] * plant.p.vdd
    picks = set()
    for rounding in (int, round, lambda value: int(value) + 1):
        result = rules.band_search(lambda code: rounding(plant.ideal_count(code, middle, rules.BAND_COUNT_CYCLES)))
        picks.add((result.outcome, result.code))
    return picks


def tap_runs(bench, after):
    """Distinct cal_sel values while cal_hold is high, in order, from cycle `after` on."""
    runs = []
    for cycle, snapshot in bench.history:
        if cycle < after or not snapshot.controls.cal_hold:
            continue
        name = {0b00: "low", 0b01: "mid", 0b10: "high"}.get(snapshot.controls.cal_sel, "bad")
        if not runs or runs[-1] != name:
            runs.append(name)
    return runs


async def check_calibration(bench, after=0, expect_band=True):
    plant = bench.plant
    band = await bench.read(BAND)
    trim = await bench.read(TRIM)
    residual = await bench.read(RESIDUAL)
    residual = residual - 256 if residual & 0x80 else residual
    delta = await bench.read_word(DELTA_LOW)
    status = await bench.read(STATUS)

    if expect_band:
        picks = expected_band(plant)
        bench.check("band as the rules pick it", ("ok", band) in picks, f"band {band}, rules {sorted(picks)}")
    bench.check("band on the output", bench.now.controls.band == band, f"register {band}, output {bench.now.controls.band}")

    middle = tap_fraction(0b01) * plant.p.vdd
    ideal_residual = plant.ideal_count(band, middle, rules.BAND_COUNT_CYCLES) - rules.BAND_TARGET
    bench.check("residual count", abs(residual - ideal_residual) < 1.0 + 1e-9,
                f"{residual} against {ideal_residual:.2f}")

    taps = rules.gain_taps(residual)
    runs = tap_runs(bench, after)
    wanted = ["mid", "low", "mid"] if taps == ("low", "mid") else ["mid", "high"]
    bench.check("calibration taps", runs[-len(wanted):] == wanted and runs[0] == "mid",
                f"taps {runs}, residual {residual}")

    lower, upper = (plant.tap_voltage(name) for name in taps)
    ideal_delta = (plant.ideal_count(band, upper, rules.GAIN_COUNT_CYCLES)
                   - plant.ideal_count(band, lower, rules.GAIN_COUNT_CYCLES))
    bench.check("gain count difference", abs(delta - ideal_delta) <= 2.0, f"{delta} against {ideal_delta:.2f}")
    bench.check("trim as the rules pick it from the count", trim == rules.trim_code(delta),
                f"trim {trim}, rules {rules.trim_code(delta)}")
    ideal_trim = rules.trim_code(round(ideal_delta))
    bench.check("trim against the plant", ideal_trim is not None and abs(trim - ideal_trim) <= 1,
                f"trim {trim}, plant {ideal_trim}")
    bench.check("trim on the output", bench.now.controls.trim == trim)
    bench.figures.update(band=band, trim=trim, residual=residual, delta=delta)

    # lock point against the taps that were counted
    # The residual cannot tell the side of a lock point within one band-search count of the
    # middle tap, so there either pair that holds the middle tap will do.
    lock_point = plant.lock_vctrl(band)
    counted = sorted(set(runs[-2:]), key=lambda name: rules.TAPS.get(name, 0.0))
    bench.check("lock point inside the window", lock_point is not None, f"band {band}")
    if lock_point is not None:
        slope = plant.slope_hz_per_v(band, lock_point)
        bracketed = len(counted) == 2 and "bad" not in counted and (
            plant.tap_voltage(counted[0]) <= lock_point <= plant.tap_voltage(counted[1])
            or ("mid" in counted and abs(lock_point - middle) <= BAND_COUNT_HZ / slope))
        bench.check("counted taps bracket the lock point", bracketed,
                    f"lock point {lock_point - middle:+.3f} V from the middle tap, taps {counted}")
        chord = rules.chord_hz_per_v(delta, plant.p.vdd)
        bench.figures.update(lock_offset_v=round(lock_point - middle, 3), chord_over_slope=round(chord / slope, 3))
    return status


async def cold_start(bench, limit=COLD_START_LIMIT):
    await bench.start()
    ok = await bench.wait_for(lambda b: b.now.locked, limit)
    bench.check("locks", ok, f"after {bench.cycle} cycles")
    if ok:
        bench.figures["cold_start_us"] = bench.cycle * CLOCK_NS / 1000
    return ok


def check_order(bench):
    """Enables come up in order, the rotation is read after the enable wait, the divider waits for the read."""
    bias = bench.first_cycle(lambda s: s.controls.en_bias)
    osc = bench.first_cycle(lambda s: s.controls.en_osc)
    rot_off = bench.first_cycle(lambda s: s.controls.en_osc and not s.controls.en_rot)
    release = bench.first_cycle(lambda s: not s.controls.div_rst)
    hold = bench.first_cycle(lambda s: s.controls.cal_hold)
    pump = bench.first_cycle(lambda s: s.controls.en_pump)
    cycles = [bias, osc, rot_off, release, hold, pump]
    bench.check("sequence order", None not in cycles and cycles == sorted(cycles), f"cycles {cycles}")
    if osc is not None and rot_off is not None:
        bench.check("rotation read after the enable wait",
                    (rot_off - osc) * CLOCK_NS * 1e-9 > bench.plant.p.enable_settle,
                    f"{(rot_off - osc) * CLOCK_NS} ns after en_osc")
    bench.check("pump off during calibration",
                not bench.ever(lambda s: s.controls.en_pump and s.controls.cal_hold))


async def keeps_lock(bench, cycles=LOCK_KEEP):
    start = bench.cycle
    dropped = await bench.wait_for(lambda b: not b.now.locked, cycles)
    bench.check("stays locked", not dropped, f"for {bench.cycle - start} cycles")
    count = await bench.read_word(LOCK_LOW)
    bench.check("lock count", abs(count - rules.LOCK_COUNT_CYCLES) <= rules.LOCK_COUNT_TOLERANCE, f"{count}")
    bench.check("no monitor flag in lock", not (bench.flags_word & 0b0110), f"vctrl {bench.plant.vctrl:.3f} V")


async def run_cold_start(dut, name, **changes):
    bench = Bench(dut, f"cold_start_{name}", plant_set(name, **changes))
    if await cold_start(bench):
        check_order(bench)
        await check_calibration(bench)
        bench.check("swap", bench.now.controls.swap == int(bench.plant.p.reversed))
        await keeps_lock(bench)
    bench.check("no cal_fail", not bench.ever(lambda s: s.cal_fail))
    bench.finish()


@cocotb.test()
async def cold_start_tt(dut):
    await run_cold_start(dut, "tt")


@cocotb.test()
async def cold_start_slow(dut):
    await run_cold_start(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await run_cold_start(dut, "fast")


@cocotb.test()
async def cold_start_range_low(dut):
    await run_cold_start(dut, "range_low")


@cocotb.test()
async def cold_start_range_high(dut):
    await run_cold_start(dut, "range_high")


@cocotb.test()
async def cold_start_half_step_above(dut):
    await run_cold_start(dut, "half_step_above")


@cocotb.test()
async def cold_start_half_step_below(dut):
    await run_cold_start(dut, "half_step_below")


@cocotb.test()
async def reversed_rotation(dut):
    bench = Bench(dut, "reversed_rotation", plant_set("tt", reversed=True))
    if await cold_start(bench):
        check_order(bench)
        bench.check("swap set for a leading Q", bench.now.controls.swap == 1)
        await check_calibration(bench)
    status = await bench.read(STATUS)
    bench.check("swap in status", status & 0b100)
    bench.finish()


async def run_failure(dut, name, cause, limit=FAIL_LIMIT):
    bench = Bench(dut, name, plant_set(name))
    await bench.start()
    failed = await bench.wait_for(lambda b: b.now.cal_fail, limit)
    bench.check("cal_fail", failed, f"after {bench.cycle} cycles")
    await ClockCycles(dut.ref_clk, 64)
    status = await bench.read(STATUS)
    bench.check("failure cause", status >> 5 == CAUSES[cause], f"status 0x{status:02x}, wanted cause {CAUSES[cause]}")
    bench.check("never locked", not bench.ever(lambda s: s.locked))
    bench.check("pump off after cal_fail", not bench.now.controls.en_pump)
    bench.figures["fail_us"] = bench.cycle * CLOCK_NS / 1000
    bench.finish()


@cocotb.test()
async def dead_fb(dut):
    await run_failure(dut, "dead_fb", "dead")


@cocotb.test()
async def ignores_code(dut):
    await run_failure(dut, "ignores_code", "frozen")


@cocotb.test()
async def out_of_range(dut):
    await run_failure(dut, "out_of_range", "range")


@cocotb.test()
async def no_pull_in(dut):
    await run_failure(dut, "no_pull_in", "pull_in", PULL_IN_FAIL_LIMIT)


@cocotb.test()
async def rotation_noise(dut):
    await run_failure(dut, "rotation_noise", "rotation")


@cocotb.test()
async def reference_step(dut):
    """A reference phase step of 4 ns is an fb step of -4 ns to the PFD and the counters."""
    bench = Bench(dut, "reference_step", plant_set("tt"))
    if await cold_start(bench):
        await keeps_lock(bench)
        band, trim = bench.now.controls.band, bench.now.controls.trim
        bench.plant.phase_step(-4e-9)
        step = bench.cycle
        lost = await bench.wait_for(lambda b: not b.now.locked, 64)
        bench.check("loses lock", lost, f"{bench.cycle - step} cycles after the step")
        relocked = await bench.wait_for(lambda b: b.now.locked, COLD_START_LIMIT)
        bench.check("relocks", relocked, f"{bench.cycle - step} cycles after the step")
        if relocked:
            bench.figures["relock_us"] = (bench.cycle - step) * CLOCK_NS / 1000
            bench.check("same band and trim", (bench.now.controls.band, bench.now.controls.trim) == (band, trim),
                        f"{band}, {trim} then {bench.now.controls.band}, {bench.now.controls.trim}")
            bench.check("recalibrated once", await bench.read(RECALIBRATIONS) == 1)
            await keeps_lock(bench)
    bench.check("no cal_fail", not bench.ever(lambda s: s.cal_fail))
    bench.finish()


@cocotb.test()
async def drift_to_rail(dut):
    """The oscillator drifts down by 150 MHz over 100 us while locked, beyond what vctrl can follow."""
    bench = Bench(dut, "drift_to_rail", plant_set("tt"))
    if await cold_start(bench):
        await keeps_lock(bench, 1024)
        band = bench.now.controls.band
        start = bench.cycle
        ramp = 12500
        flagged_at = []

        def drift(b):
            b.plant.drift_hz = -150e6 * min(b.cycle - start, ramp) / ramp
            if b.now.locked and b.flags_word & 0b0010:
                flagged_at.append(b.cycle)

        bench.hook = drift
        ended = await bench.wait_for(lambda b: not b.now.locked, 2 * ramp)
        bench.check("high flag while locked, then lock ends", ended and flagged_at,
                    f"flag from cycle {flagged_at[0] - start if flagged_at else None}, "
                    f"lock ends at {bench.cycle - start}")
        left = bench.cycle
        relocked = await bench.wait_for(lambda b: b.now.locked, COLD_START_LIMIT)
        visited = []
        for cycle, snapshot in bench.history:
            if cycle >= left and snapshot.controls.cal_hold and snapshot.controls.band not in visited[-1:]:
                visited.append(snapshot.controls.band)
        bench.check("band steps towards the centre, no full search",
                    visited[:2] == [band, band - 1] and set(visited) <= {band, band - 1, band - 2},
                    f"locked band {band}, bands visited {visited}")
        bench.check("relocks", relocked)
        if relocked:
            bench.figures.update(band_before=band, band_after=bench.now.controls.band)
            bench.check("band moved up in frequency", bench.now.controls.band < band,
                        f"{band} then {bench.now.controls.band}")
            await keeps_lock(bench)
            low, high = 0.4, bench.plant.p.vdd - 0.4
            bench.check("vctrl back inside the window", low < bench.plant.vctrl < high, f"{bench.plant.vctrl:.3f} V")
    bench.check("no cal_fail", not bench.ever(lambda s: s.cal_fail))
    bench.finish()


@cocotb.test()
async def monitor_at_end_code(dut):
    """Locked at code 0, the oscillator drifts until vctrl sits above the high threshold; no band is left to try."""
    bench = Bench(dut, "monitor_at_end_code", plant_set("end_code"))
    if await cold_start(bench):
        bench.check("band 0", bench.now.controls.band == 0)
        start = bench.cycle
        ramp = 2000

        def drift(b):
            b.plant.drift_hz = -44e6 * min(b.cycle - start, ramp) / ramp

        bench.hook = drift
        flagged = await bench.wait_for(lambda b: b.flags_word & 0b0010, 2 * ramp)
        bench.check("high flag", flagged, f"vctrl {bench.plant.vctrl:.3f} V")
        start_keep = bench.cycle
        dropped = await bench.wait_for(lambda b: not b.now.locked, 2 * LOCK_KEEP)
        bench.check("stays locked with the flag", not dropped and bench.flags_word & 0b0010,
                    f"for {bench.cycle - start_keep} cycles, vctrl {bench.plant.vctrl:.3f} V")
        bench.check("no recalibration", await bench.read(RECALIBRATIONS) == 0)
    bench.check("no cal_fail", not bench.ever(lambda s: s.cal_fail))
    bench.finish()


@cocotb.test()
async def register_controls(dut):
    bench = Bench(dut, "register_controls", plant_set("tt"))
    await bench.start()
    # the reset leaves through two flops before the bus answers
    await ClockCycles(dut.ref_clk, 2)
    defaults = [await bench.read(address) for address in (CONTROL, MANUAL_BAND, MANUAL_TRIM, ENABLE_SETTLE, TAP_SETTLE)]
    bench.check("register defaults", defaults == [RUN, 8, 16, rules.ENABLE_SETTLE_CYCLES, rules.TAP_SETTLE_DEFAULT],
                f"{defaults}")

    await bench.write(MANUAL_TRIM, 20)
    await bench.write(CONTROL, RUN | MANUAL_TRIM_ON)
    locked = await bench.wait_for(lambda b: b.now.locked, COLD_START_LIMIT)
    bench.check("locks with a manual trim", locked and bench.now.controls.trim == 20 and await bench.read(TRIM) == 20,
                f"trim {bench.now.controls.trim} after {bench.cycle} cycles")
    bench.check("no gain calibration with a manual trim", tap_runs(bench, 0) == ["mid"], f"{tap_runs(bench, 0)}")

    await bench.write(CONTROL, RUN | MANUAL_TRIM_ON | RECALIBRATE)
    dropped = await bench.wait_for(lambda b: not b.now.locked, 64)
    relocked = await bench.wait_for(lambda b: b.now.locked, COLD_START_LIMIT)
    bench.check("recalibrate bit", dropped and relocked and await bench.read(RECALIBRATIONS) == 1)

    await bench.write(CONTROL, 0)
    await ClockCycles(dut.ref_clk, 4)
    controls = bench.now.controls
    enables = (controls.en_bias, controls.en_osc, controls.en_pump, controls.cal_hold, controls.div_rst, bench.now.locked)
    bench.check("run off stops everything", enables == (0, 0, 0, 0, 1, 0), f"{enables}")

    await bench.write(MANUAL_BAND, 5)
    await bench.write(CONTROL, RUN | MANUAL_BAND_ON)
    started = bench.cycle
    locked = await bench.wait_for(lambda b: b.now.locked, COLD_START_LIMIT)
    bench.check("locks on a manual band", locked and bench.now.controls.band == 5, f"band {bench.now.controls.band}")
    if locked:
        await check_calibration(bench, after=started, expect_band=False)
    bench.finish()


@cocotb.test()
async def reset_mid_sequence(dut):
    bench = Bench(dut, "reset_mid_sequence", plant_set("fast"))
    await bench.start()
    await bench.wait_for(lambda b: b.now.controls.cal_hold and b.now.controls.cal_sel != 0b01, COLD_START_LIMIT)
    await ClockCycles(dut.ref_clk, 500)
    dut.rst_n.value = 0
    await ClockCycles(dut.ref_clk, 2)
    controls = bench.now.controls
    idle = (controls.en_bias, controls.en_osc, controls.en_rot, controls.en_pump, controls.en_mon,
            controls.cal_hold, controls.div_rst, bench.now.locked, bench.now.cal_fail, controls.swap)
    bench.check("outputs at reset values", idle == (0, 0, 0, 0, 0, 0, 1, 0, 0, 0), f"{idle}")
    await ClockCycles(dut.ref_clk, 8)
    dut.rst_n.value = 1
    released = bench.cycle
    ok = await bench.wait_for(lambda b: b.now.locked, COLD_START_LIMIT)
    bench.check("locks after the reset", ok, f"{bench.cycle - released} cycles after release")
    if ok:
        await check_calibration(bench, after=released)
        await keeps_lock(bench)
    bench.finish()
