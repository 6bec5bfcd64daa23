from pathlib import Path

import numpy as np
import pytest

from vigiq import pump_match
from vigiq.spice import Corner


def corner(vdd=1.71):
    return Corner("slow", vdd, 125.0, Path("/run/header.spice"), Path("/run/cells.spice"), Path("/run"))


# figures

def test_mismatch_is_over_the_mean():
    assert pump_match.mismatch_pct(101e-6, 99e-6) == pytest.approx(2.0)
    assert pump_match.mismatch_pct(np.array([99e-6]), np.array([101e-6]))[0] == pytest.approx(-2.0)


def test_mismatch_needs_current():
    with pytest.raises(pump_match.MeasureError):
        pump_match.mismatch_pct(0.0, 0.0)


def test_window_is_the_monitor_taps():
    low, high = pump_match.window(1.8)
    assert low == pytest.approx(0.4)
    assert high == pytest.approx(1.4)


def test_worst_inside_keeps_the_sign_and_place():
    volts = np.linspace(0.3, 1.5, 13)
    values = np.where(volts > 1.35, -9.0, 0.1 * volts)
    values[3] = -0.5
    worst, where = pump_match.worst_inside(volts, values, 0.4, 1.3)
    assert worst == pytest.approx(-0.5)
    assert where == pytest.approx(0.6)


def test_worst_inside_needs_a_point():
    with pytest.raises(pump_match.MeasureError):
        pump_match.worst_inside(np.array([0.1, 0.2]), np.array([1.0, 2.0]), 0.5, 0.6)


def test_settling_from_the_last_excursion():
    time = np.linspace(0, 3e-6, 301)
    values = np.where(time < 1.2e-6, 10.0, 0.1)
    values[50] = 0.0
    assert pump_match.settling_time(time, values, 1.0, 0.2e-6) == pytest.approx(1.0e-6)


def test_settling_that_never_ends_takes_the_whole_record():
    time = np.linspace(0, 1e-6, 11)
    assert pump_match.settling_time(time, np.full(11, 5.0), 1.0, 0.2e-6) == pytest.approx(0.8e-6)


def test_reversals_count_ringing_only():
    time = np.linspace(0, 1, 1001)
    rising = 0.65 * (1 - np.exp(-time / 0.05))
    ringing = 0.65 * (1 - np.exp(-time / 0.05) * np.cos(40 * time))
    assert pump_match.reversals(time, rising, 0.0, 1e-3) == 0
    assert pump_match.reversals(time, ringing, 0.0, 1e-3) >= 3


def test_reversals_ignore_the_band():
    time = np.linspace(0, 1, 101)
    values = 0.65 + 0.5e-3 * np.sin(50 * time)
    values[-1] = 0.65
    assert pump_match.reversals(time, values, 0.0, 1e-3) == 0


# decks

def test_sweep_deck_holds_each_code_and_no_models():
    deck, columns = pump_match.sweep_deck(corner(), "match_sweep")
    assert ".lib" not in deck
    assert '.include "/run/header.spice"' in deck
    for code in pump_match.CODES:
        assert f"xcp{code} up upb dn dnb out{code} ibias" in deck
        assert f"v(xcp{code}.match)" in columns
    assert "v_t31_4 t31_4 0 {1*vdd}" in deck
    assert "v_t16_4 t16_4 0 {1*vdd}" in deck and "v_t16_0 t16_0 0 {0*vdd}" in deck
    assert "pwl(0 0.3 4.000e-06 0.3" in deck and "1.4100)" in deck and " uic" in deck


def test_start_deck_raises_en_with_the_bias_on():
    deck, _ = pump_match.start_deck(corner(), "match_start_top", pump_match.start_volts(1.71, "top"))
    assert "v_out out 0 1.3600" in deck
    assert "v_en_bias en_bias 0 {vdd}" in deck
    assert "pulse(0 {vdd} 2.000e-07" in deck
    assert "trim4 en vdd vss charge_pump" in deck
