"""Known answers of the controller's rules in model/rules.py, and the RTL's copies of its constants."""

import re
from pathlib import Path

import pytest

from model import rules
from model.pump_trim import RELATIVE_CURRENT

RTL = Path(__file__).resolve().parents[1] / "rtl"


def recorder(function):
    calls = []

    def count(code):
        calls.append(code)
        return function(code)

    return count, calls


def test_band_search_on_a_linear_plant():
    count, calls = recorder(lambda code: 1120 - 16 * code)
    result = rules.band_search(count)
    assert (result.outcome, result.code, result.residual, result.span) == ("ok", 6, 0, 240)
    assert calls == [0, 15, 8, 4, 6, 7, 6, 7]


def test_band_search_keeps_the_lower_code_on_a_tie():
    result = rules.band_search(lambda code: 1048 - 16 * code)
    assert (result.code, result.residual) == (1, 8)


def test_band_search_takes_a_nearer_neighbour():
    result = rules.band_search(lambda code: 1052 - 16 * code)
    assert (result.code, result.residual) == (2, -4)


def test_band_search_failures():
    assert rules.band_search(lambda code: 0).outcome == "dead"
    assert rules.band_search(lambda code: None).outcome == "dead"
    assert rules.band_search(lambda code: 1024).outcome == "frozen"
    assert rules.band_search(lambda code: 800 + 16 * code).outcome == "frozen"
    assert rules.band_search(lambda code: 1080 - 4 * code).outcome == "frozen"
    assert rules.band_search(lambda code: 1080 - 5 * code).outcome == "ok"
    out_of_range = rules.band_search(lambda code: 1320 - 16 * code)
    assert (out_of_range.outcome, out_of_range.code, out_of_range.residual) == ("range", 15, 56)
    edge = rules.band_search(lambda code: 1280 - 16 * code)
    assert (edge.outcome, edge.code, edge.residual) == ("ok", 15, 16)


def test_recentre_steps_towards_the_centre():
    count, calls = recorder(lambda code: 1108 - 16 * code)
    high = rules.recentre(count, 6, low=False, high=True)
    assert (high.code, high.residual, calls) == (5, 4, [5, 6])

    count, calls = recorder(lambda code: 1124 - 16 * code)
    low = rules.recentre(count, 4, low=True, high=False)
    assert (low.code, low.residual, calls) == (6, 4, [5, 6])

    assert rules.recentre(lambda code: 1024, 15, low=True, high=False) is None
    assert rules.recentre(lambda code: 1024, 0, low=False, high=True) is None
    assert rules.monitor_step(0, low=True, high=False) == 1
    assert rules.monitor_step(15, low=False, high=True) == 14
    with pytest.raises(rules.RuleError):
        rules.recentre(lambda code: 1024, 4, low=True, high=True)


def test_trim_rule_for_unequal_deltas_in_both_orders():
    def trim(delta):
        return rules.trim_code(delta, target=92)

    assert trim(92) == 16
    assert trim(123) == 8
    assert trim(61) == 25
    first, second = trim(61), trim(123)
    assert first > second
    assert [trim(delta) for delta in (123, 61)] == [8, 25]
    assert trim(184) == 0
    assert trim(50) == 30
    assert trim(31) is None
    assert trim(32) == 31
    assert rules.trim_code(rules.TRIM_TARGET) == 16


def test_trim_table_matches_the_rule():
    thresholds = rules.trim_thresholds()
    assert all(a > b for a, b in zip(thresholds, thresholds[1:]))
    for delta in range(rules.GAIN_DELTA_MIN, 40000):
        assert rules.trim_from_thresholds(delta, thresholds) == rules.trim_code(delta), delta


def test_calibration_taps_follow_the_residual():
    assert rules.gain_taps(2) == ("low", "mid")
    assert rules.gain_taps(0) == ("mid", "high")
    assert rules.gain_taps(-1) == ("mid", "high")
    assert rules.TAPS == {"low": 4 / 12, "mid": 1 / 2, "high": 8 / 12}
    assert rules.CAL_SEL == {"low": 0b00, "mid": 0b01, "high": 0b10}


def test_chord_from_a_count_difference():
    # 150 MHz/V over 0.3 V is 45 MHz, 184.32 counts of 16384 cycles at 4 GHz / 32 a count
    assert rules.chord_hz_per_v(184.32, 1.8) == pytest.approx(150e6)
    assert rules.chord_hz_per_v(184.32, 1.71) == pytest.approx(150e6 * 1.8 / 1.71)


def test_lock_rules():
    assert rules.is_locked(2049, 256) and rules.is_locked(2047, 300)
    assert not rules.is_locked(2050, 256) and not rules.is_locked(2048, 255)
    assert rules.lost_lock([0] * 12 + [1] * 4)
    assert not rules.lost_lock([1] * 3 + [0] * 13)
    assert rules.lost_lock([0] * 16, 2050) and rules.lost_lock([0] * 16, 2046)
    assert not rules.lost_lock([0] * 16, 2049)


def test_rotation_reads():
    assert rules.rotation_swap([1, 1, 1, 1]) is True
    assert rules.rotation_swap([0, 0, 0, 0]) is False
    assert rules.rotation_swap([1, 0, 1, 1]) is None


@pytest.mark.parametrize("call", [
    lambda: rules.trim_code(92.5),
    lambda: rules.trim_code("92"),
    lambda: rules.trim_code(True),
    lambda: rules.trim_code(92, table=RELATIVE_CURRENT[:31]),
    lambda: rules.trim_code(92, table=tuple(reversed(RELATIVE_CURRENT))),
    lambda: rules.trim_thresholds(table=(1.0,) * 32),
    lambda: rules.band_search(lambda code: -3),
    lambda: rules.band_search(lambda code: 2.5),
    lambda: rules.band_search(lambda code: "1024"),
    lambda: rules.gain_taps(0.5),
    lambda: rules.is_locked(2048.0, 256),
    lambda: rules.lost_lock([0, 2, 0]),
    lambda: rules.rotation_swap([1, 1]),
])
def test_garbled_input_raises(call):
    with pytest.raises(rules.RuleError):
        call()


RTL_CONSTANTS = [
    ("vigiq_band_search.sv", "SETTLE_CYCLES", "BAND_SETTLE_CYCLES"),
    ("vigiq_band_search.sv", "TARGET", "BAND_TARGET"),
    ("vigiq_band_search.sv", "SPAN_MIN", "BAND_SPAN_MIN"),
    ("vigiq_band_search.sv", "ERROR_MAX", "BAND_ERROR_MAX"),
    ("vigiq_gain_cal.sv", "DELTA_MIN", "GAIN_DELTA_MIN"),
    ("vigiq_lock.sv", "WINDOW", "LOCK_COUNT_CYCLES"),
    ("vigiq_lock.sv", "QUIET_CYCLES", "LOCK_QUIET_CYCLES"),
    ("vigiq_lock.sv", "LATE_COUNT", "UNLOCK_LATE_COUNT"),
    ("vigiq_lock.sv", "WINDOWS_MAX", "LOCK_WINDOWS_MAX"),
    ("vigiq_sequencer.sv", "BIAS_SETTLE", "BIAS_SETTLE_CYCLES"),
    ("vigiq_sequencer.sv", "ROTATION_READS", "ROTATION_READS"),
    ("vigiq_sequencer.sv", "ROTATION_GAP", "ROTATION_GAP_CYCLES"),
    ("vigiq_sequencer.sv", "ROTATION_ATTEMPTS", "ROTATION_ATTEMPTS"),
    ("vigiq_sequencer.sv", "DIVIDER_SETTLE", "DIVIDER_SETTLE_CYCLES"),
    ("vigiq_sequencer.sv", "ATTEMPTS", "ATTEMPTS"),
    ("vigiq_sequencer.sv", "MONITOR_HOLD", "MONITOR_HOLD_CYCLES"),
    ("vigiq_fb_counter.sv", "ACK_TIMEOUT", "ACK_TIMEOUT_CYCLES"),
]


def localparam(text, name):
    found = re.findall(rf"(?:localparam|parameter)\s+(?:int|logic\s*\[[^\]]*\])\s+{name}\s*=\s*(?:\d+'d)?(\d+)", text)
    if len(found) != 1:
        raise rules.RuleError(f"{name} is declared {len(found)} times")
    return int(found[0])


@pytest.mark.parametrize("source, name, rule", RTL_CONSTANTS)
def test_rtl_constants_follow_the_rules(source, name, rule):
    text = (RTL / source).read_text()
    assert localparam(text, name) == getattr(rules, rule)


def test_rtl_count_lengths_and_register_defaults():
    sequencer = (RTL / "vigiq_sequencer.sv").read_text()
    for cycles in (rules.BAND_COUNT_CYCLES, rules.GAIN_COUNT_CYCLES, rules.LOCK_COUNT_CYCLES):
        assert f"15'd{cycles}" in sequencer
    registers = (RTL / "vigiq_regs.sv").read_text()
    assert f"enable_settle  <= 8'd{rules.ENABLE_SETTLE_CYCLES};" in registers
    assert f"tap_settle     <= 8'd{rules.TAP_SETTLE_DEFAULT};" in registers
    assert "{settle, 4'b0000}" in (RTL / "vigiq_gain_cal.sv").read_text() and rules.TAP_SETTLE_UNIT_CYCLES == 16


def test_a_missing_constant_is_caught():
    with pytest.raises(rules.RuleError):
        localparam("localparam int OTHER = 3;", "WINDOW")
