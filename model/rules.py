"""Calibration, lock and rotation rules of vigiq_ctrl; the RTL follows them count for count."""

import math
from dataclasses import dataclass

from model.pump_trim import RELATIVE_CURRENT

# clocks
REF_HZ = 125e6
RATIO = 32

# enable and rotation
# After en_bias, vcm's rise kicks the pmos gate nets above vdd and vbgp's sink takes them back
# to their bias in up to 17.5 us (ss, 1.71 V, 125 C, bias and core alone), so the oscillator
# waits 3072 cycles (24.6 us).
BIAS_SETTLE_CYCLES = 3072
ENABLE_SETTLE_CYCLES = 64
ROTATION_READS = 4
ROTATION_GAP_CYCLES = 4
ROTATION_ATTEMPTS = 3
DIVIDER_SETTLE_CYCLES = 16

# calibration taps, as fractions of vdd
TAPS = {"low": 5 / 12, "mid": 1 / 2, "high": 7 / 12}
CAL_SEL = {"low": 0b00, "mid": 0b01, "high": 0b10}

# The tap settling wait counts in units of 16 reference cycles. The default of 64 units
# (8.2 us) is about five (R_tap + R1 + R3) x C1 of the revised filter (6.6 + 18 + 2 kohm
# into 60 pF), so that the count starts within 1 % of the tap step.
TAP_SETTLE_UNIT_CYCLES = 16
TAP_SETTLE_DEFAULT = 64

# band search
BAND_CODES = 16
BAND_SETTLE_CYCLES = 16
BAND_COUNT_CYCLES = 256
BAND_TARGET = 256
# Codes 0 and 15 lie about 32 counts apart (500 MHz) with the bank sized for the two-group
# varactor, and a frozen oscillator gives none, so half of that span is the bar.
BAND_SPAN_MIN = 16
BAND_ERROR_MAX = 4
ATTEMPTS = 3

# loop-gain calibration
GAIN_COUNT_CYCLES = 16384
GAIN_DELTA_MIN = 16
# 16384-cycle count difference times relative current that puts the bandwidth at the window's
# geometric centre. 150 MHz/V over vdd/12 at 1.8 V gives 92 at code 16; the model bench's centring
# targets were 96.4, 94.2 and 91.3 at tt, slow and fast with the filter's first revision and 98.5
# at tt with its second, so 96 serves the three corners together.
TRIM_TARGET = 96

# lock
LOCK_COUNT_CYCLES = 2048
LOCK_COUNT_TOLERANCE = 1
LOCK_QUIET_CYCLES = 256
LOCK_WINDOWS_MAX = 8
UNLOCK_LATE_WINDOW = 16
UNLOCK_LATE_COUNT = 4
UNLOCK_COUNT_ERROR = 2
MONITOR_HOLD_CYCLES = 16

# counter
COUNT_MAX = 0xFFFF
ACK_TIMEOUT_CYCLES = 64


class RuleError(ValueError):
    """An input that no rule accepts (a count that is not a count, a wrong table)."""


def _check_count(value, name="count"):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RuleError(f"{name} must be an integer count, not {value!r}")
    if value < 0 or value > COUNT_MAX:
        raise RuleError(f"{name} {value} is outside 0 to {COUNT_MAX}")
    return value


def _check_table(table):
    if len(table) != 32:
        raise RuleError(f"the trim table has {len(table)} entries, not 32")
    for value in table:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RuleError(f"relative current {value!r} is not a positive number")
    if any(b <= a for a, b in zip(table, table[1:])):
        raise RuleError("relative currents must rise with the code")
    return table


def ideal_count(f_vco_hz, cycles):
    """fb edges in a gate of `cycles` reference periods, before rounding."""
    return cycles * f_vco_hz / (RATIO * REF_HZ)


@dataclass
class BandResult:
    outcome: str
    code: int
    residual: int = 0
    span: int = 0

    @property
    def ok(self):
        return self.outcome == "ok"


def _measure(count, code):
    value = count(code)
    if value is None:
        return None
    _check_count(value)
    return None if value == 0 else value


def _neighbour_check(count, code):
    here = _measure(count, code)
    if here is None:
        return BandResult("dead", code)
    best, best_count = code, here
    neighbour = code + 1 if here >= BAND_TARGET else code - 1
    if 0 <= neighbour < BAND_CODES:
        there = _measure(count, neighbour)
        if there is None:
            return BandResult("dead", neighbour)
        if abs(there - BAND_TARGET) < abs(here - BAND_TARGET):
            best, best_count = neighbour, there
    residual = best_count - BAND_TARGET
    if abs(residual) > BAND_ERROR_MAX:
        return BandResult("range", best, residual)
    return BandResult("ok", best, residual)


def band_search(count):
    """Band code from count(code), the 256-cycle fb count at the middle tap (None or 0: dead fb).

    Codes 0 and 15 are counted first, then four steps of successive approximation keep the
    highest code whose count still reaches the target, and last the code and its neighbour
    on the target's side are counted again and the nearer one kept (the lower code on a tie).
    """
    fastest = _measure(count, 0)
    if fastest is None:
        return BandResult("dead", 0)
    slowest = _measure(count, BAND_CODES - 1)
    if slowest is None:
        return BandResult("dead", BAND_CODES - 1)
    span = fastest - slowest
    if span < BAND_SPAN_MIN:
        return BandResult("frozen", BAND_CODES - 1, span=span)

    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        value = _measure(count, trial)
        if value is None:
            return BandResult("dead", trial, span=span)
        if value >= BAND_TARGET:
            code = trial

    result = _neighbour_check(count, code)
    result.span = span
    return result


def monitor_step(code, low, high):
    """Code one step towards the centre when the monitor flags a rail while locked, or None at an end code.

    vctrl near the low rail means the band runs fast, so the code goes up (more capacitance).
    """
    if low == high:
        raise RuleError("a band step needs exactly one of low and high")
    stepped = code + 1 if low else code - 1
    return stepped if 0 <= stepped < BAND_CODES else None


def recentre(count, code, low, high):
    """Band after a monitor flag while locked: the stepped code, then the neighbour check (None: no step)."""
    stepped = monitor_step(code, low, high)
    if stepped is None:
        return None
    return _neighbour_check(count, stepped)


def gain_taps(residual):
    """Taps that bracket the lock point: a count above target puts the lock point below the middle tap."""
    if isinstance(residual, bool) or not isinstance(residual, int):
        raise RuleError(f"residual must be an integer count, not {residual!r}")
    return ("low", "mid") if residual > 0 else ("mid", "high")


def trim_code(delta, table=RELATIVE_CURRENT, target=TRIM_TARGET):
    """Trim whose relative current times delta is nearest target (the lower code on a tie).

    delta is the 16384-cycle count at the upper tap minus that at the lower one. None means
    that the oscillator does not follow vctrl (delta below GAIN_DELTA_MIN).
    """
    if isinstance(delta, bool) or not isinstance(delta, int):
        raise RuleError(f"delta must be an integer count difference, not {delta!r}")
    _check_table(table)
    if delta < GAIN_DELTA_MIN:
        return None
    return min(range(32), key=lambda code: (abs(table[code] * delta - target), code))


def trim_thresholds(table=RELATIVE_CURRENT, target=TRIM_TARGET):
    """Smallest delta at which code c or lower wins over code c + 1, for c = 0 to 30.

    The RTL picks the lowest c whose threshold delta reaches, else 31.
    """
    _check_table(table)
    return [math.ceil(2 * target / (table[code] + table[code + 1])) for code in range(31)]


def trim_from_thresholds(delta, thresholds):
    for code, threshold in enumerate(thresholds):
        if delta >= threshold:
            return code
    return 31


def is_locked(count, quiet_cycles):
    _check_count(count)
    return abs(count - LOCK_COUNT_CYCLES) <= LOCK_COUNT_TOLERANCE and quiet_cycles >= LOCK_QUIET_CYCLES


def lost_lock(late_history, count=None):
    """Loss of lock from the last 16 late samples (1 for late) or a 2048-cycle count."""
    history = list(late_history)[-UNLOCK_LATE_WINDOW:]
    if any(value not in (0, 1) for value in history):
        raise RuleError("late samples must be 0 or 1")
    if sum(history) >= UNLOCK_LATE_COUNT:
        return True
    return count is not None and abs(_check_count(count) - LOCK_COUNT_CYCLES) >= UNLOCK_COUNT_ERROR


def rotation_swap(reads):
    """Swap from the q_leads reads: True or False when all agree, None when they disagree."""
    reads = list(reads)
    if len(reads) != ROTATION_READS or any(value not in (0, 1) for value in reads):
        raise RuleError(f"need {ROTATION_READS} reads of 0 or 1, not {reads!r}")
    if len(set(reads)) > 1:
        return None
    return bool(reads[0])
