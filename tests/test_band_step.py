import numpy as np
import pytest

from vigiq import band_step
from vigiq.measure import MeasureError


def sines(amplitude, stop=20e-9, points=40001):
    time = np.linspace(0, stop, points)
    wave = amplitude(time) * np.sin(2 * np.pi * 4e9 * time)
    return {"time": time, "v(a)": 0.9 + wave / 2, "v(b)": 0.9 - wave / 2}


def test_peak_reads_half_the_differential_swing():
    waves = sines(lambda time: np.full_like(time, 0.3))
    assert band_step.peak(waves, ("a", "b"), 5e-9, 10e-9) == pytest.approx(0.3, rel=1e-3)
    assert band_step.peak(waves, ("b", "a"), 5e-9, 10e-9) == pytest.approx(0.3, rel=1e-3)


def test_smallest_peak_finds_the_dip_on_either_side():
    dip = sines(lambda time: np.where((time > 12e-9) & (time < 14e-9), 0.1, 0.3))
    assert band_step.smallest_peak(dip, ("a", "b"), 4e-9, 20e-9) == pytest.approx(0.1, abs=0.02)
    early = sines(lambda time: np.where((time > 4e-9) & (time < 6e-9), 0.1, 0.3))
    assert band_step.smallest_peak(early, ("a", "b"), 4e-9, 20e-9) == pytest.approx(0.1, abs=0.02)


def test_peak_needs_samples_in_its_window():
    waves = sines(lambda time: np.full_like(time, 0.3))
    with pytest.raises(MeasureError):
        band_step.peak(waves, ("a", "b"), 30e-9, 40e-9)


def test_controls_step_the_band_from_the_first_to_the_last_code():
    waves = band_step.controls(1.8)
    levels = []
    for bit in range(4):
        numbers = [float(word) for word in waves[f"band{bit}"].removeprefix("pwl(").rstrip(")").split()]
        levels.append((numbers[1] > 0.9, numbers[-1] > 0.9))
    assert sum(before << bit for bit, (before, _) in enumerate(levels)) == band_step.FIRST_CODE == 0
    assert sum(after << bit for bit, (_, after) in enumerate(levels)) == band_step.LAST_CODE == 15
    assert waves["cal_hold"].startswith("dc 1.8")
    assert waves["div_rst"].startswith("pwl(0 1.8")
