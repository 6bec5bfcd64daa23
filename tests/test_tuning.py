import numpy as np
import pytest

from vigiq.tuning import MeasureError, band_figures, lock_point, one_sign, rising_zeros, rules_band_code, settled_frequency


def sine(frequency, stop=8e-9, step=2e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def chirp(start, end, stop=8e-9, step=2e-12):
    time = np.arange(0, stop, step)
    frequency = start + (end - start) * time / stop
    return time, np.sin(2 * np.pi * np.cumsum(frequency) * step)


# zero crossings

def test_rising_zeros_interpolates_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([-1.0, 1.0, -1.0, -3.0, 1.0])
    assert rising_zeros(time, value) == pytest.approx([0.5, 3.75])


def test_rising_zeros_ignores_falling_edges():
    time = np.array([0.0, 1.0, 2.0])
    assert rising_zeros(time, np.array([1.0, -1.0, -2.0])).size == 0


@pytest.mark.parametrize("time, value", [
    (np.arange(5.0), np.array([0.0, 1.0, np.nan, 1.0, 0.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([-1.0, 1.0, -1.0, 1.0])),
    (np.arange(4.0), np.arange(3.0)),
    (np.arange(2.0), np.arange(2.0)),
])
def test_rising_zeros_rejects_garbled_waves(time, value):
    with pytest.raises(MeasureError):
        rising_zeros(time, value)


# settled frequency

def test_settled_frequency_of_a_steady_sine():
    frequency, settled = settled_frequency(*sine(4.0e9))
    assert frequency == pytest.approx(4.0e9, rel=1e-4)
    assert settled


def test_settled_frequency_is_not_half_or_double():
    frequency, _ = settled_frequency(*sine(3.6e9))
    assert 3.5e9 < frequency < 3.7e9


def test_settled_frequency_flags_a_drifting_oscillator():
    frequency, settled = settled_frequency(*chirp(3.8e9, 4.2e9))
    assert not settled
    assert frequency > 4.1e9


def test_settled_frequency_flags_drift_either_way():
    _, settled = settled_frequency(*chirp(4.2e9, 3.8e9))
    assert not settled


def test_settled_frequency_needs_cycles():
    with pytest.raises(MeasureError):
        settled_frequency(*sine(4.0e9, stop=0.6e-9))


def test_settled_frequency_rejects_a_dead_oscillator():
    time = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(MeasureError):
        settled_frequency(time, np.full_like(time, 1e-3))


# one sign

def test_one_sign_rising_and_falling():
    assert one_sign([3.9e9, 4.0e9, 4.1e9])
    assert one_sign([4.1e9, 4.0e9, 3.9e9])


def test_one_sign_catches_a_turn_over():
    assert not one_sign([3.9e9, 4.0e9, 3.95e9])
    assert not one_sign([4.0e9, 3.9e9, 3.95e9])


def test_one_sign_catches_a_flat_step():
    assert not one_sign([3.9e9, 3.9e9, 4.0e9])


@pytest.mark.parametrize("values", [[4.0e9], [], [3.9e9, np.nan, 4.0e9]])
def test_one_sign_rejects_missing_input(values):
    with pytest.raises(MeasureError):
        one_sign(values)


# lock point

def test_lock_point_on_a_line():
    volts = np.linspace(0.35, 1.45, 5)
    vctrl, slope = lock_point(volts, 3.9e9 + 150e6 * (volts - 0.35))
    assert vctrl == pytest.approx(0.35 + 0.1e9 / 150e6, abs=1e-6)
    assert slope == pytest.approx(150e6, rel=1e-6)


def test_lock_point_takes_the_local_slope_not_the_chord():
    volts = np.linspace(0.35, 1.45, 5)
    frequencies = 3.8e9 + 100e6 * (volts - 0.35) + 200e6 * (volts - 0.35) ** 2
    vctrl, slope = lock_point(volts, frequencies)
    expected = 100e6 + 400e6 * (vctrl - 0.35)
    assert slope == pytest.approx(expected, rel=1e-6)
    assert frequencies[0] + (vctrl - 0.35) * 100e6 + 200e6 * (vctrl - 0.35) ** 2 == pytest.approx(4.0e9, rel=2e-3)


def test_lock_point_keeps_the_sign_of_a_falling_curve():
    volts = np.linspace(0.35, 1.45, 5)
    _, slope = lock_point(volts, 4.1e9 - 150e6 * (volts - 0.35))
    assert slope == pytest.approx(-150e6, rel=1e-6)


def test_lock_point_outside_the_band():
    volts = np.linspace(0.35, 1.45, 5)
    assert lock_point(volts, 3.7e9 + 100e6 * volts) is None


@pytest.mark.parametrize("volts, frequencies", [
    ([0.35, 0.9], [3.9e9, 4.1e9]),
    ([0.35, 0.9, 1.45], [3.9e9, 4.1e9]),
    ([0.35, 1.45, 0.9], [3.9e9, 4.1e9, 4.0e9]),
    ([0.35, 0.9, 1.45], [3.9e9, np.nan, 4.1e9]),
])
def test_lock_point_rejects_garbled_curves(volts, frequencies):
    with pytest.raises(MeasureError):
        lock_point(volts, frequencies)


# band figures

def bands(step=40e6, span=150e6, count=4, top=4.2e9, narrow=None):
    volts = np.array([0.35, 0.9, 1.45])
    curves = {}
    for code in range(count):
        width = narrow[1] if narrow and narrow[0] == code else span
        middle = top - code * step
        curves[code] = (volts, middle + width * (volts - 0.9) / 1.1)
    return curves


def test_band_figures_known_answer():
    figures = band_figures(bands())
    assert figures["f_high"] == pytest.approx(4.2e9 + 75e6)
    assert figures["f_low"] == pytest.approx(4.2e9 - 3 * 40e6 - 75e6)
    assert figures["overlap_pct"] == pytest.approx(100 * (150e6 - 40e6) / 40e6)
    assert figures["steps"][1] == pytest.approx(40e6)


def test_band_figures_picks_the_smallest_overlap_wherever_it_is():
    # a narrow band at either end of the pair list gives the same worst
    early = band_figures(bands(narrow=(1, 50e6)))
    late = band_figures(bands(narrow=(2, 50e6)))
    assert early["overlap_pct"] == pytest.approx(100 * ((150e6 + 50e6) / 2 - 40e6) / 40e6)
    assert late["overlap_pct"] == pytest.approx(early["overlap_pct"])
    assert early["overlap_pct"] < band_figures(bands())["overlap_pct"]


def test_band_figures_gap_is_negative():
    assert band_figures(bands(step=100e6, span=60e6))["overlap_pct"] == pytest.approx(-40.0)


def test_band_figures_rejects_bands_out_of_order():
    curves = bands()
    curves[1], curves[2] = curves[2], curves[1]
    with pytest.raises(MeasureError):
        band_figures(curves)


def test_band_figures_rejects_missing_codes():
    curves = bands()
    del curves[2]
    with pytest.raises(MeasureError):
        band_figures(curves)
    with pytest.raises(MeasureError):
        band_figures({0: curves[0]})


def test_band_figures_rejects_a_broken_curve():
    curves = bands()
    curves[1] = (curves[1][0], np.array([4.1e9, np.nan, 4.2e9]))
    with pytest.raises(MeasureError):
        band_figures(curves)


# band code by the controller's rules

def stepped_curves(top, step, codes=16):
    """Straight curves over 0.35 to 1.45 V, code 0 highest, 150 MHz/V."""
    volts = np.array([0.35, 0.9, 1.45])
    return {code: (volts, top - code * step + 150e6 * (volts - 1.45)) for code in range(codes)}


def test_rules_band_code_picks_the_band_nearest_the_target():
    # middles at 4.2175 GHz less 40 MHz a code: code 5 sits at 4.0175, code 6 at 3.9775
    assert rules_band_code(stepped_curves(4.3e9, 40e6), 0.9) == 5
    # a band step of 20 MHz moves the pick to code 11 (3.9975 GHz, one count under the target)
    assert rules_band_code(stepped_curves(4.3e9, 20e6), 0.9) == 11


def test_rules_band_code_fails_without_a_pick():
    with pytest.raises(MeasureError):
        rules_band_code(stepped_curves(4.3e9, 2e6), 0.9)
    with pytest.raises(MeasureError):
        rules_band_code(stepped_curves(4.3e9, 40e6, codes=15), 0.9)
    with pytest.raises(MeasureError):
        rules_band_code(stepped_curves(4.3e9, 40e6), 1.6)
