import math

import numpy as np
import pytest

from vigiq import pump

PERIOD = 8e-9


def record(cycles=3, points=400, jitter=False):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    if jitter:
        # uneven steps, as ngspice writes them
        rng = np.random.default_rng(7)
        inner = np.sort(rng.uniform(0, cycles * PERIOD, cycles * points))
        time = np.unique(np.concatenate(([0], inner, [cycles * PERIOD])))
    return time


# harmonics

def test_sine_of_known_amplitude():
    time = record(jitter=True)
    wave = 0.9 + 170e-6 * np.sin(2 * np.pi * time / PERIOD + 0.4) + 40e-6 * np.cos(4 * np.pi * time / PERIOD)
    amplitudes = pump.harmonics(time, wave, PERIOD, 2)
    assert amplitudes[0] == pytest.approx(170e-6, rel=5e-3)
    assert amplitudes[1] == pytest.approx(40e-6, rel=5e-3)
    assert amplitudes[2] == pytest.approx(0, abs=2e-6)


def test_drift_is_removed():
    time = record()
    wave = 0.9 + 1e5 * time + 100e-6 * np.sin(2 * np.pi * time / PERIOD)
    assert pump.harmonics(time, wave, PERIOD, 3)[0] == pytest.approx(100e-6, rel=1e-2)


def test_only_the_last_cycles_count():
    time = record(cycles=3)
    wave = np.where(time < PERIOD, 1e-3, 50e-6) * np.sin(2 * np.pi * time / PERIOD)
    assert pump.harmonics(time, wave, PERIOD, 2)[0] == pytest.approx(50e-6, rel=1e-2)


def test_short_record_fails():
    time = record(cycles=1)
    with pytest.raises(pump.MeasureError):
        pump.harmonics(time, np.sin(time), PERIOD, 2)


@pytest.mark.parametrize("garble", ["nan", "length", "order"])
def test_garbled_record_fails(garble):
    time = record()
    wave = np.sin(2 * np.pi * time / PERIOD)
    if garble == "nan":
        wave[10] = np.nan
    elif garble == "length":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(pump.MeasureError):
        pump.harmonics(time, wave, PERIOD, 2)


# spur

def test_spur_known_answer():
    # 150 MHz/V and 1 mV at 125 MHz: beta 1.2e-3, sideband 6e-4
    assert pump.spur_dbc(150e6, 1e-3) == pytest.approx(20 * math.log10(6e-4), abs=1e-9)


def test_spur_from_a_sine():
    time = record(jitter=True)
    wave = 0.8 + 0.2e-3 * np.sin(2 * np.pi * time / PERIOD)
    ripple = pump.harmonics(time, wave, PERIOD, 2)[0]
    assert pump.spur_dbc(150e6, ripple) == pytest.approx(20 * math.log10(150e6 * 0.2e-3 / 250e6), abs=0.05)


def test_spur_doubles_by_six_db():
    assert pump.spur_dbc(150e6, 2e-4) - pump.spur_dbc(150e6, 1e-4) == pytest.approx(6.0206, abs=1e-3)
    assert pump.spur_dbc(300e6, 1e-4) - pump.spur_dbc(150e6, 1e-4) == pytest.approx(6.0206, abs=1e-3)


def test_spur_is_the_same_for_either_sign_of_gain():
    assert pump.spur_dbc(-150e6, 1e-4) == pump.spur_dbc(150e6, 1e-4)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-4), (150e6, 0), (150e6, -1e-4), (math.nan, 1e-4), (150e6, math.inf)])
def test_spur_without_a_figure_fails(kvco, ripple):
    with pytest.raises(pump.MeasureError):
        pump.spur_dbc(kvco, ripple)


# charge

def pulses(up, down, width=0.3e-9):
    time = record(points=2000)
    phase = np.mod(time, PERIOD)
    return time, np.where(phase < width, up - down, 0.0)


def test_charge_per_cycle():
    time, current = pulses(100e-6, 90e-6)
    found = pump.charges(time, current, PERIOD, 2)
    assert found == pytest.approx([3e-15, 3e-15], rel=2e-2)


def test_charge_sign():
    time, current = pulses(90e-6, 100e-6)
    assert np.all(pump.charges(time, current, PERIOD, 2) < 0)


def test_offset_opposes_the_charge():
    assert pump.static_offset(1.6e-15, 160e-6) == pytest.approx(-10e-12)
    assert pump.static_offset(-1.6e-15, 160e-6) == pytest.approx(10e-12)
    with pytest.raises(pump.MeasureError):
        pump.static_offset(1e-15, 0.0)


# lock point

def curve(volts, middle=0.8, slope=150e6, bend=-40e6):
    volts = np.asarray(volts)
    return 4e9 + slope * (volts - middle) + bend * (volts - middle) ** 2


def test_lock_point_and_gain():
    volts = np.array([0.75, 0.9, 1.05])
    vctrl, kvco = pump.lock_gain(volts, curve(volts), 0.35, 1.45)
    assert vctrl == pytest.approx(0.8, abs=1e-6)
    assert kvco == pytest.approx(150e6, rel=1e-6)


def test_lock_point_beyond_the_taps():
    volts = np.array([0.75, 0.9, 1.05])
    vctrl, kvco = pump.lock_gain(volts, curve(volts, middle=0.55), 0.35, 1.45)
    assert vctrl == pytest.approx(0.55, abs=1e-6)


@pytest.mark.parametrize("middle", [0.6, 1.2])
def test_nearest_root_wins(middle):
    # a strong bend puts a second crossing in the window; the one nearer the middle tap is kept
    volts = np.array([0.75, 0.9, 1.05])
    other = 0.9 + (0.9 - middle) * 1.8
    bend = 150e6 / (middle - other)
    vctrl, _ = pump.lock_gain(volts, curve(volts, middle=middle, bend=bend), 0.35, 1.45)
    assert vctrl == pytest.approx(middle, abs=1e-6)


def test_no_lock_in_the_window_fails():
    volts = np.array([0.75, 0.9, 1.05])
    with pytest.raises(pump.MeasureError):
        pump.lock_gain(volts, curve(volts, middle=0.1, bend=0), 0.35, 1.45)


# nominal trim table

def test_trim_table_shape():
    from model.pump_trim import MIDDLE_CURRENT, RELATIVE_CURRENT

    assert len(RELATIVE_CURRENT) == 32
    assert RELATIVE_CURRENT[16] == 1.0
    steps = [high / low for low, high in zip(RELATIVE_CURRENT, RELATIVE_CURRENT[1:])]
    assert all(1.0 < step <= 1.06 for step in steps)
    assert RELATIVE_CURRENT[-1] / RELATIVE_CURRENT[0] >= 3
    assert 200e-6 <= MIDDLE_CURRENT <= 280e-6
