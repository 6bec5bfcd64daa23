"""Calibration, lock and rotation rules of vigiq_ctrl; the RTL follows them count for count."""

import math
from dataclasses import dataclass

from model.pump_trim import RELATIVE_CURRENT

# clocks
REF_HZ = 125e6
RATIO = 32

# enable and rotation
# While the bias is off vbgp rests on vcm, and vcm ramps up over about 0.5 us, so en_bias lifts
# the pmos gate nets only to about 0.94 V and vbgp's 10 uA sink brings them within 10 mV of their
# bias in up to 10.6 us (ss, 1.71 V, 125 C, bias and core alone). The oscillator waits 4096 cycles
# (32.8 us), about three times that, because no crossing beyond the corners was run.
BIAS_SETTLE_CYCLES = 4096
ENABLE_SETTLE_CYCLES = 64
ROTATION_READS = 4
ROTATION_GAP_CYCLES = 4
ROTATION_ATTEMPTS = 3
DIVIDER_SETTLE_CYCLES = 16

# calibration taps, as fractions of vdd
# Neighbouring taps sit vdd/6 apart (0.3 V at 1.8 V), so the pair on the lock point's side still
# brackets a lock point half a 51 MHz band step from the middle at 95 MHz/V (0.27 V).
TAPS = {"low": 4 / 12, "mid": 1 / 2, "high": 8 / 12}
TAP_STEP = TAPS["mid"] - TAPS["low"]
CAL_SEL = {"low": 0b00, "mid": 0b01, "high": 0b10}

# The tap settling wait counts in units of 16 reference cycles. The default of 112 units
# (14.3 us) is five (R_tap + R1 + R3) x C1, with R_tap 7.5 kohm of ladder at the middle tap
# plus an estimated 3.5 kohm of select and hold switches at slow, then 12 kohm and 130 ohm into
# 120 pF (2.8 us). C1 is then within 0.6 % of the tap step and vctrl within 0.3 %.
TAP_SETTLE_UNIT_CYCLES = 16
TAP_SETTLE_DEFAULT = 112

# band search
BAND_CODES = 16
BAND_SETTLE_CYCLES = 16
# One count of 1024 cycles is 3.9 MHz, finer than half the smallest band step (24 MHz), so the
# residual's sign tells the side of the lock point.
BAND_COUNT_CYCLES = 1024
BAND_TARGET = 1024
# Codes 0 and 15 lie about 180 counts (700 MHz) apart, and a frozen oscillator gives none.
BAND_SPAN_MIN = 64
# 62.5 MHz. After the neighbour check only an end code leaves more than half a step, and the
# fine window (about 0.5 V) does not reach that far at 125 MHz/V.
BAND_ERROR_MAX = 16
ATTEMPTS = 3

# loop-gain calibration
GAIN_COUNT_CYCLES = 16384
# 32 counts over vdd/6 at 1.8 V is 26 MHz/V, far below any working varactor
GAIN_DELTA_MIN = 32
# 16384-cycle count difference times relative current that centres the bandwidth. The hand value
# was 188 (Icp x Kvco of 3.67e4 A Hz/V for the 12 kohm, 120 pF filter, 240 uA at code 16, over vdd/6).
# With the varactor doublet in the loop, the model bench's centring targets (trim_target_for_centre)
# came out at 203, 189 and 225 at tt, slow and fast, so 206 puts slow and fast equally far from centre.
TRIM_TARGET = 206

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


def chord_hz_per_v(delta, vdd):
    """Oscillator slope that a gain count difference stands for, over the vdd/6 between two taps."""
    return delta * RATIO * REF_HZ / (GAIN_COUNT_CYCLES * TAP_STEP * vdd)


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
    """Band code from count(code), the 1024-cycle fb count at the middle tap (None or 0: dead fb).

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
