"""Behavioural vigiq for the logic bench: oscillator, divider, PFD, pump, filter, monitor and rotation detector."""

import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy import linalg, optimize

from model import rules
from model.loop import LoopParameters, filter_state_space
from model.pump_trim import MIDDLE_CURRENT, RELATIVE_CURRENT

REF_PERIOD = 1 / rules.REF_HZ
TARGET_HZ = rules.RATIO * rules.REF_HZ

# pump compliance and monitor thresholds, from each rail
PUMP_HEADROOM = 0.35
MONITOR_THRESHOLD = 0.4
# late rises when a pump pulse outlasts the check delay
LATE_DELAY = 1.0e-9

BEHAVIOURS = ("normal", "dead", "ignores_code")


class PlantError(ValueError):
    """A plant parameter set that cannot describe a chip."""


@dataclass
class PlantParameters:
    name: str
    vdd: float
    band: int
    offset_hz: float
    kvco: float
    source: str = ""
    curve_width: float = 0.6
    cap_ratio: float = 0.035
    reversed: bool = False
    behaviour: str = "normal"
    pump_scale: float = 1.0
    enable_settle: float = 200e-9
    rotation_noise: bool = False
    r1: float = 12e3
    c1: float = 120e-12
    c2: float = 0.1e-12
    r3: float = 130.0
    c3: float = 0.0
    c_vctrl: float = 2.3e-12
    r_tap: float = 11e3

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type in ("float", float):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise PlantError(f"{self.name}: {item.name} must be a finite number, not {value!r}")
        if not 1.5 <= self.vdd <= 2.0:
            raise PlantError(f"{self.name}: vdd {self.vdd} V is not a vigiq supply")
        if not isinstance(self.band, int) or not 0 <= self.band < rules.BAND_CODES:
            raise PlantError(f"{self.name}: band {self.band!r} is not a code")
        if self.kvco <= 0 or self.curve_width <= 0 or self.cap_ratio <= 0:
            raise PlantError(f"{self.name}: kvco, curve_width and cap_ratio must be positive")
        if self.behaviour not in BEHAVIOURS:
            raise PlantError(f"{self.name}: behaviour {self.behaviour!r} is not one of {BEHAVIOURS}")

    @classmethod
    def from_table(cls, name, table):
        """A parameter set as typed in the plants file, with Kvco in MHz/V and the offset in MHz."""
        values = dict(table)
        for key in ("kvco_mhz_per_v", "offset_mhz"):
            if key not in values:
                raise PlantError(f"{name}: {key} is missing")
        values["kvco"] = float(values.pop("kvco_mhz_per_v")) * 1e6
        values["offset_hz"] = float(values.pop("offset_mhz")) * 1e6
        known = {item.name for item in fields(cls)} - {"name"}
        unknown = set(values) - known
        if unknown:
            raise PlantError(f"{name}: unknown keys {sorted(unknown)}")
        return cls(name=name, **values)


@dataclass
class Controls:
    band: int = 0
    trim: int = 16
    swap: int = 0
    en_bias: int = 0
    en_osc: int = 0
    en_rot: int = 0
    en_pump: int = 0
    en_mon: int = 0
    cal_hold: int = 0
    cal_sel: int = 0b01
    div_rst: int = 1


@dataclass
class Flags:
    late: int = 0
    low: int = 0
    high: int = 0
    q_leads: int = 0


def tap_fraction(cal_sel):
    if cal_sel & 0b01:
        return rules.TAPS["mid"]
    if cal_sel & 0b10:
        return rules.TAPS["high"]
    return rules.TAPS["low"]


@dataclass
class Plant:
    p: PlantParameters
    controls: Controls = field(default_factory=Controls)

    def __post_init__(self):
        p = self.p
        loop = LoopParameters(icp=MIDDLE_CURRENT, kvco=p.kvco, r1=p.r1, c1=p.c1, c2=p.c2, r3=p.r3, c3=p.c3,
                              c_vctrl=p.c_vctrl)
        # The filter steps one reference period at a time, with the pump's charge of that period
        # landing at its middle. Under cal_hold the vctrl node also sees the tap through R_tap.
        a, b, c, _ = filter_state_space(loop)
        self._c = c.ravel()
        if not np.allclose(self._c, [0.0, 0.0, 1.0]):
            raise PlantError("the filter's vctrl is expected to be its third state")
        self._hop = linalg.expm(a * REF_PERIOD)
        self._kick = linalg.expm(a * REF_PERIOD / 2) @ b.ravel()
        held = a.copy()
        held[2, 2] -= 1 / (p.r_tap * loop.c_vctrl_total)
        self._hold_hop = linalg.expm(held * REF_PERIOD)

        # band frequencies at the centre of the curve, code 0 highest
        self._centre = 4e9 + p.offset_hz
        self._f0 = self._centre * math.sqrt(1 + p.cap_ratio * p.band)

        self.state = np.full(3, p.vdd / 2)
        self.drift_hz = 0.0
        self.pfd = 0
        self.pfd_start = 0.0
        self.accounted = 0.0
        self.charge = 0.0
        self.late = 0
        self.osc_on_since = None
        self.rotation_seed = 0x5A5A
        self.pending_step = 0.0

    # oscillator
    def band_centre_hz(self, code):
        if self.p.behaviour == "ignores_code":
            return self._centre
        return self._f0 / math.sqrt(1 + self.p.cap_ratio * code)

    def vco_hz(self, code, vctrl):
        p = self.p
        centre = self.band_centre_hz(code)
        slope = p.kvco / 4e9
        return centre * (1 + slope * p.curve_width * math.tanh((vctrl - p.vdd / 2) / p.curve_width)) + self.drift_hz

    @property
    def vctrl(self):
        return float(self.state[2])

    def fb_running(self):
        c = self.controls
        return self.p.behaviour != "dead" and bool(c.en_bias and c.en_osc and not c.div_rst)

    def fb_period(self):
        """fb period in seconds, or None while fb is stuck."""
        if not self.fb_running():
            return None
        return rules.RATIO / self.vco_hz(self.controls.band, self.vctrl)

    def take_phase_step(self):
        step, self.pending_step = self.pending_step, 0.0
        return step

    def phase_step(self, seconds):
        """fb edges move by `seconds`; a reference step of +d is an fb step of -d to every counter and the PFD."""
        self.pending_step += seconds

    def pump_current(self):
        c = self.controls
        if not c.en_pump or c.cal_hold:
            return 0.0
        return MIDDLE_CURRENT * RELATIVE_CURRENT[c.trim] * self.p.vdd / 1.8 * self.p.pump_scale

    # PFD
    def _account(self, now, sign):
        start = max(self.pfd_start, self.accounted)
        self.charge += sign * self.pump_current() * max(now - start, 0.0)
        self.accounted = now

    def on_fb_rise(self, t):
        if self.pfd == 1:
            self._account(t, +1)
            self.late = int(t - self.pfd_start > LATE_DELAY)
            self.pfd = 0
        elif self.pfd == 0:
            self.pfd = -1
            self.pfd_start = t
            self.accounted = t
        else:
            self.late = 1

    def _on_ref_pfd(self, t):
        if self.pfd == -1:
            self._account(t, -1)
            self.late = int(t - self.pfd_start > LATE_DELAY)
            self.pfd = 0
        elif self.pfd == 0:
            self.pfd = 1
            self.pfd_start = t
            self.accounted = t
        else:
            self._account(t, +1)
            self.late = 1

    # reference edge
    def on_ref_rise(self, t, controls):
        previous = self.controls
        self.controls = controls
        self._on_ref_pfd(t)

        p = self.p
        if controls.cal_hold:
            tap = tap_fraction(controls.cal_sel) * p.vdd
            self.state = tap + self._hold_hop @ (self.state - tap)
        else:
            charge = self.charge
            if (charge > 0 and self.vctrl > p.vdd - PUMP_HEADROOM) or (charge < 0 and self.vctrl < PUMP_HEADROOM):
                charge = 0.0
            self.state = self._hop @ self.state + self._kick * charge
        self.charge = 0.0

        if controls.en_osc and controls.en_bias:
            if self.osc_on_since is None or not (previous.en_osc and previous.en_bias):
                self.osc_on_since = t
        else:
            self.osc_on_since = None

        flags = Flags(late=self.late)
        if controls.en_mon:
            flags.low = int(self.vctrl < MONITOR_THRESHOLD)
            flags.high = int(self.vctrl > p.vdd - MONITOR_THRESHOLD)
        flags.q_leads = self._q_leads(t)
        return flags

    def _q_leads(self, t):
        c = self.controls
        if not (c.en_rot and self.osc_on_since is not None) or self.p.behaviour == "dead":
            return 0
        if self.p.rotation_noise:
            bit = ((self.rotation_seed >> 0) ^ (self.rotation_seed >> 2) ^ (self.rotation_seed >> 3)
                   ^ (self.rotation_seed >> 5)) & 1
            self.rotation_seed = (self.rotation_seed >> 1) | (bit << 15)
            return self.rotation_seed & 1
        # until the stack bias settles the detector reads the other rotation
        settled = t - self.osc_on_since >= self.p.enable_settle
        return int(self.p.reversed == settled)

    # expected results
    def ideal_count(self, code, vctrl, cycles):
        return rules.ideal_count(self.vco_hz(code, vctrl), cycles)

    def slope_hz_per_v(self, code, vctrl):
        p = self.p
        return self.band_centre_hz(code) * p.kvco / 4e9 / math.cosh((vctrl - p.vdd / 2) / p.curve_width) ** 2

    def lock_vctrl(self, code):
        """vctrl at which the band runs at 32 times the reference, or None outside the rails."""
        def error(vctrl):
            return self.vco_hz(code, vctrl) - TARGET_HZ

        if error(0.0) > 0 or error(self.p.vdd) < 0:
            return None
        return optimize.brentq(error, 0.0, self.p.vdd, xtol=1e-9)

    def tap_voltage(self, name):
        return rules.TAPS[name] * self.p.vdd
