import math

import numpy as np
import pytest

from model import bench, isf, loop, noise

PERIOD = 250e-12


def crossings(advance, cycles=400):
    """Rising crossings of a clean oscillator and of a copy whose phase runs ahead by advance(t)."""
    reference = (np.arange(cycles) + 0.3) * PERIOD
    return reference, reference - advance(reference) * PERIOD / (2 * np.pi)


def kicked_advance(kicks, shifts, relax=0.15e-9, slow=0.0, sign=1):
    def advance(time):
        total = np.zeros_like(time)
        for kick, shift in zip(kicks, shifts):
            after = time > kick
            total[after] += shift * (1 - 0.8 * np.exp(-(time[after] - kick) / relax))
            # a relative mode between two tanks that dies slowly
            total[after] += sign * slow * np.exp(-(time[after] - kick) / 2e-9)
        return total
    return advance


def test_kick_shifts_and_phases_are_recovered():
    kicks = 2e-9 + np.arange(20) * (1e-9 + PERIOD / 20)
    truth = 0.01 * np.cos(2 * np.pi * np.arange(20) / 20 + 0.4)
    reference, kicked = crossings(kicked_advance(kicks, truth))
    phases, shifts = isf.kick_phase_shifts(reference, kicked, kicks)
    assert shifts == pytest.approx(truth, abs=2e-4)
    expected = 2 * np.pi * ((kicks - 0.3 * PERIOD) % PERIOD) / PERIOD
    assert phases == pytest.approx(expected, abs=1e-9)


def test_relative_mode_of_two_tanks_cancels():
    kicks = 2e-9 + np.arange(20) * (1e-9 + PERIOD / 20)
    truth = 0.01 * np.sin(2 * np.pi * np.arange(20) / 20)
    reference, kicked_i = crossings(kicked_advance(kicks, truth, slow=0.02, sign=1))
    _, kicked_q = crossings(kicked_advance(kicks, truth, slow=0.02, sign=-1))
    _, shifts = isf.kick_phase_shifts([reference, reference], [kicked_i, kicked_q], kicks)
    assert shifts == pytest.approx(truth, abs=2e-4)
    _, one_tank = isf.kick_phase_shifts(reference, kicked_i, kicks)
    assert np.max(np.abs(one_tank - truth)) > 1e-3


def test_kick_shift_sign_follows_the_advance():
    kicks = np.array([3e-9, 5e-9])
    reference, kicked = crossings(kicked_advance(kicks, [0.02, -0.01]))
    _, shifts = isf.kick_phase_shifts(reference, kicked, kicks)
    assert shifts == pytest.approx([0.02, -0.01], abs=2e-4)


def test_garbled_kick_input_fails():
    kicks = np.array([3e-9, 5e-9])
    reference, kicked = crossings(kicked_advance(kicks, [0.02, -0.01]))
    with pytest.raises(isf.IsfError):
        isf.kick_phase_shifts(reference, kicked, kicks[::-1])
    with pytest.raises(isf.IsfError):
        isf.kick_phase_shifts(reference, kicked + np.where(np.arange(kicked.size) > 100, PERIOD / 2, 0), kicks)
    with pytest.raises(isf.IsfError):
        isf.kick_phase_shifts(reference, kicked, np.array([3e-9, 500e-9]))
    with pytest.raises(isf.IsfError):
        isf.kick_phase_shifts(reference[:5], kicked[:5], kicks)
    with pytest.raises(isf.IsfError):
        isf.kick_phase_shifts([reference], kicked, kicks)


def test_fourier_resample_of_a_known_wave():
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 24))
    values = 1.5 + np.cos(phases) - 0.4 * np.sin(2 * phases)
    targets = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    assert isf.fourier_resample(phases, values, targets) == pytest.approx(1.5 + np.cos(targets) - 0.4 * np.sin(2 * targets), abs=1e-9)
    with pytest.raises(isf.IsfError):
        isf.fourier_resample(phases[:4], values[:4], targets, harmonics=3)
    with pytest.raises(isf.IsfError):
        isf.fourier_resample(phases, values[:-1], targets)


def test_noise_split_white_and_flicker():
    frequency = np.logspace(4, 10, 7)
    white, flicker = isf.noise_split(frequency, 1e-22 + 1e-18 / frequency, 4e9)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(1e-18, rel=1e-3)
    with pytest.raises(isf.IsfError):
        isf.noise_split(frequency[::-1], 1e-22 + 1e-18 / frequency, 4e9)
    with pytest.raises(isf.IsfError):
        isf.noise_split(frequency, -np.ones(7), 4e9)
    with pytest.raises(isf.IsfError):
        isf.noise_split(frequency, np.ones(7), 1e11)


def test_phase_psd_of_stationary_and_cyclostationary_noise():
    theta = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    offsets = np.array([1e5, 1e6])
    flat = isf.oscillator_phase_psd(offsets, {"a": np.full(32, 2e11)}, {"a": np.full(32, 1e-22)}, {"a": np.zeros(32)})
    assert flat == pytest.approx((2e11) ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2)
    pulsed = isf.oscillator_phase_psd(offsets, {"a": 2e11 * np.cos(theta)}, {"a": 1e-22 * (1 + np.cos(theta))}, {"a": np.zeros(32)})
    assert pulsed == pytest.approx(0.5 * flat)
    # flicker upconverts only through the mean of the effective sensitivity
    odd = isf.oscillator_phase_psd(offsets, {"a": 2e11 * np.cos(theta)}, {"a": np.zeros(32)}, {"a": np.full(32, 1e-18)})
    assert odd == pytest.approx(0.0, abs=1e-30)
    even = isf.oscillator_phase_psd(offsets, {"a": np.full(32, 2e11)}, {"a": np.zeros(32)}, {"a": np.full(32, 1e-18)})
    assert even == pytest.approx((2e11) ** 2 * 1e-18 / offsets / (2 * np.pi * offsets) ** 2)
    with pytest.raises(isf.IsfError):
        isf.oscillator_phase_psd(offsets, {"a": np.ones(32)}, {"b": np.ones(32)}, {"a": np.ones(32)})
    with pytest.raises(isf.IsfError):
        isf.oscillator_phase_psd(offsets, {"a": np.ones(32)}, {"a": np.ones(31)}, {"a": np.ones(32)})


def test_coil_noise_value():
    expected = 4 * isf.BOLTZMANN * 300.15 / (11 * 2 * math.pi * 4e9 * 1.5e-9)
    assert isf.coil_noise(27, 11, 4e9, 1.5e-9) == pytest.approx(expected)
    with pytest.raises(isf.IsfError):
        isf.coil_noise(27, 0, 4e9, 1.5e-9)


def test_jitter_of_a_flat_spectrum():
    frequency = noise.offsets()
    psd = np.full(frequency.size, 1e-14)
    expected = math.sqrt(1e-14 * (40e6 - 10e3)) / (2 * math.pi * 4e9)
    assert noise.jitter_seconds(frequency, psd, 4e9) == pytest.approx(expected, rel=1e-9)
    assert noise.jitter_seconds(frequency, 4 * psd, 4e9) == pytest.approx(2 * expected, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(frequency[:100], psd[:100], 4e9)
    with pytest.raises(noise.NoiseError):
        noise.jitter_seconds(frequency, -psd, 4e9)


def parameters():
    return loop.LoopParameters(icp=160e-6, kvco=150e6, r1=18e3, c1=60e-12, c2=1e-12, r3=2e3, c3=0.5e-12, c_vctrl=1.1e-12)


def test_transfers_at_their_limits():
    p = parameters()
    low, high = np.array([1e3]), np.array([100e6])
    assert noise.pump_referred(p, low, 1.0) == pytest.approx((2 * math.pi * 32 / 160e-6) ** 2, rel=0.02)
    assert noise.edge_referred(p, low, 1.0) == pytest.approx((2 * math.pi * 4e9) ** 2, rel=0.02)
    assert noise.vco_referred(p, high, 1.0) == pytest.approx(1.0, rel=0.05)
    assert noise.vco_referred(p, low, 1.0)[0] < 1e-4
    assert noise.pump_referred(p, high, 1.0)[0] < 1e-3 * noise.pump_referred(p, low, 1.0)[0]
    assert noise.sampled_edge_psd(1e-12, 125e6) == pytest.approx(1e-24 / 62.5e6)
    assert noise.reference_floor_dbc(p, 1e3) == pytest.approx(20 * math.log10(32), abs=0.1)


def test_resistor_noise_follows_resistance():
    p = parameters()
    f = noise.offsets()
    one = noise.resistor_referred(p, f, "r1", 18e3, 27)
    assert noise.resistor_referred(p, f, "r1", 36e3, 27) == pytest.approx(2 * one)
    # R1's noise divides between R1, C1 and the pump node, then R3 and C3
    f = np.array([1e4, 1e6, 1e8])
    s = 2j * np.pi * f
    c3 = p.c3 + p.c_vctrl
    pump_node = 1 / (s * p.c2 + 1 / (p.r3 + 1 / (s * c3)))
    expected = pump_node / (pump_node + p.r1 + 1 / (s * p.c1)) / (1 + s * p.r3 * c3)
    assert np.abs(loop.resistor_transfer(p, f, "r1")) == pytest.approx(np.abs(expected), rel=1e-9)


def test_filter_fit_recovers_known_elements():
    truth = (18e3, 60e-12, 1.2e-12, 2e3, 0.5e-12)
    frequency = np.logspace(4, 10, 61)
    z_in, z_out = bench.filter_impedances(truth, frequency)
    fitted = bench.fit_filter(frequency, z_in, z_out)
    assert [fitted[name] for name in ("r1", "c1", "c2", "r3", "c3")] == pytest.approx(truth, rel=1e-3)
    swapped = bench.filter_impedances((18e3, 60e-12, 0.5e-12, 2e3, 1.2e-12), frequency)
    fitted = bench.fit_filter(frequency, *swapped)
    assert fitted["c2"] == pytest.approx(0.5e-12, rel=1e-3) and fitted["c3"] == pytest.approx(1.2e-12, rel=1e-3)
    with pytest.raises(bench.SimulationError):
        bench.fit_filter(frequency[:5], z_in[:5], z_out[:5])
    with pytest.raises(bench.SimulationError):
        bench.fit_filter(frequency, z_in * np.nan, z_out)


def test_spice_numbers():
    assert bench.spice_number("0.75n") == pytest.approx(0.75e-9)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("40f") == pytest.approx(40e-15)
    with pytest.raises(bench.SimulationError):
        bench.spice_number("abc")


def test_last_pulse_width():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where(((time > 2e-9) & (time < 2.3e-9)) | ((time > 10e-9) & (time < 10.25e-9)), 1.8, 0.0)
    assert bench.last_pulse_width(time, value, 0.9, 9e-9) == pytest.approx(0.25e-9, abs=2e-12)
    assert bench.last_pulse_width(time, value, 0.9, 1e-9) == pytest.approx(0.25e-9, abs=2e-12)
    with pytest.raises(bench.SimulationError):
        bench.last_pulse_width(time, value, 0.9, 11e-9)


def test_cycle_samples_of_a_sine():
    time = np.linspace(0, 2e-9, 20001)
    wave = np.sin(2 * np.pi * 4e9 * time)
    edges = np.arange(9) * 250e-12
    phases, samples = bench.cycle_samples(time, {"ip": wave, "in": -wave}, edges, 1.9e-9, 32)
    assert samples["ip"] == pytest.approx(np.sin(phases), abs=1e-4)
    assert samples["in"] == pytest.approx(-np.sin(phases), abs=1e-4)
    with pytest.raises(bench.SimulationError):
        bench.cycle_samples(time, {"ip": wave}, edges, 0.1e-9, 32)


def test_oscillator_frequency_in_the_last_window():
    time = np.linspace(0, 6e-9, 60001)
    phase = 2 * np.pi * np.where(time < 3e-9, 3.9e9 * time, 3.9e9 * 3e-9 + 4.1e9 * (time - 3e-9))
    waves = {"time": time, "v(ip)": 1.0 + 0.4 * np.sin(phase), "v(in)": 1.0 - 0.4 * np.sin(phase)}
    assert bench.Runs.frequency(waves, 6e-9) == pytest.approx(4.1e9, rel=1e-4)
    assert bench.Runs.frequency(waves, 2.9e-9) == pytest.approx(3.9e9, rel=1e-4)
    quiet = dict(waves, **{"v(ip)": 1.0 + 0.01 * np.sin(phase), "v(in)": 1.0 - 0.01 * np.sin(phase)})
    with pytest.raises(bench.SimulationError):
        bench.Runs.frequency(quiet, 6e-9)


def test_plot_table_read_and_garbled(tmp_path):
    from model import plot
    good = tmp_path / "phase_noise.csv"
    good.write_text("offset_hz,qvco,total\n1e4,-80,-79\n1e5,-100,-99\n1e6,-120,-118\n")
    offsets, sources = plot.read(good)
    assert offsets == pytest.approx([1e4, 1e5, 1e6]) and sources["total"] == pytest.approx([-79, -99, -118])
    bad = tmp_path / "bad.csv"
    bad.write_text("offset_hz,qvco\n1e5,-100\n1e4,-80\n1e6,x\n")
    with pytest.raises(ValueError):
        plot.read(bad)
    with pytest.raises(ValueError):
        plot.read(tmp_path / "missing.csv")


def test_rising_slope_of_a_ramp():
    time = np.linspace(0, 10e-9, 10001)
    value = np.clip((time - 5e-9) * 18e9, 0, 1.8)
    assert bench.rising_slope(time, value, 0.9, 1e-9) == pytest.approx(18e9, rel=1e-6)
    with pytest.raises(bench.SimulationError):
        bench.rising_slope(time, 1.8 - value, 0.9, 1e-9)


def test_gated_current_scales_white_by_duty_and_slow_noise_by_its_square():
    frequency = np.logspace(3, 8, 51)
    psd = 1e-22 + 1e-16 / frequency
    offsets = np.array([1e4, 1e6])
    gated = noise.gated_current_psd(frequency, psd, 0.03, offsets)
    white = 1e-22 + 1e-24
    slow = 1e-22 + 1e-16 / offsets - white
    assert gated == pytest.approx(0.03 * white + 0.03**2 * slow, rel=1e-3)
    assert 3.0 < noise.gated_current_psd(frequency, psd, 0.06, offsets)[0] / gated[0] < 4.0
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd(frequency, psd, 0.0, offsets)
    with pytest.raises(noise.NoiseError):
        noise.gated_current_psd(frequency[::-1], psd, 0.03, offsets)


class FakeCorner:
    vdd = 1.8


def fake_runs(curve):
    """Runs whose every oscillator run returns curve(code, vctrl) without ngspice."""
    runs = bench.Runs.__new__(bench.Runs)
    runs.corner, runs.tunings, runs.cpu, runs.workers = FakeCorner(), {}, {}, 1
    runs.settled_frequency = lambda name, title, code, volts, *rest: curve(code, volts)
    return runs


def linear_bands(offset):
    # 60 MHz a code, 190 MHz/V, code 7 at the middle tap lands at 4.0 GHz plus offset
    return lambda code, volts: 4.0e9 + offset + 190e6 * (volts - 0.9) - 60e6 * (code - 7)


def test_band_search_and_calibration_on_a_known_plant():
    for offset, taps in ((10e6, ("low", "mid")), (-10e6, ("mid", "high"))):
        runs = fake_runs(linear_bands(offset))
        band = runs.band_search()
        assert band.code == 7 and (band.residual > 0) == (offset > 0)
        curve = runs.tuning_curve(band.code, band.residual)
        assert curve["lock"] == pytest.approx(0.9 - offset / 190e6, abs=1e-6)
        assert curve["chord"] == pytest.approx(190e6, rel=1e-6)
        lower, upper = taps
        expected = round(16384 * linear_bands(offset)(7, bench.rules.TAPS[upper] * 1.8) / 4e9) - \
            round(16384 * linear_bands(offset)(7, bench.rules.TAPS[lower] * 1.8) / 4e9)
        assert curve["delta"] == expected
        assert curve["trim"] == bench.rules.trim_code(expected)


def test_band_search_refuses_a_frozen_oscillator():
    runs = fake_runs(lambda code, volts: 4.0e9 + 190e6 * (volts - 0.9))
    with pytest.raises(bench.SimulationError):
        runs.band_search()


def test_tuning_curve_that_misses_the_target_fails():
    runs = fake_runs(lambda code, volts: 3.0e9 + 10e6 * volts - 40e6 * code)
    with pytest.raises(bench.SimulationError):
        runs.tuning_curve(0, 1)
