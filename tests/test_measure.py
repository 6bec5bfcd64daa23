import numpy as np
import pytest

from vigiq import measure


def square(frequency, stop, delay=0.0, points=20000):
    time = np.linspace(0, stop, points)
    return time, np.where(np.sin(2 * np.pi * frequency * (time - delay)) > 0, 1.8, 0.0)


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75, 3.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([], [], 0.5)


def test_frequency_of_a_known_sine():
    time = np.linspace(0, 20e-9, 40001)
    value = np.sin(2 * np.pi * 4.0e9 * time)
    assert measure.frequency(time, value, 0.0) == pytest.approx(4.0e9, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time[:100], value[:100], 0.0)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 8e-9
    late = ref + 30e-12
    times, errors = measure.phase_errors(ref, late, 8e-9)
    assert errors == pytest.approx(np.full(10, 30e-12))
    _, errors = measure.phase_errors(late, ref, 8e-9)
    assert errors == pytest.approx(np.full(10, -30e-12))
    assert times.size == 10


def test_phase_error_leaves_out_missing_fb():
    times, errors = measure.phase_errors(np.arange(4) * 8e-9, np.array([]), 8e-9)
    assert times.size == 0 and errors.size == 0
    _, errors = measure.phase_errors(np.arange(4) * 8e-9, np.array([0.0, 8e-9]), 8e-9)
    assert errors.size == 2
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0], [0.0], 0.0)


def test_lock_error_is_deviation_from_mean():
    errors = np.full(20, 40e-12)
    errors[-3] = 52e-12
    deviation, mean = measure.lock_error(errors)
    assert mean == pytest.approx(40e-12 + 12e-12 / 16)
    assert deviation == pytest.approx(12e-12 - 12e-12 / 16)


def test_lock_error_picks_worst_in_both_orders():
    first = np.zeros(16)
    first[2], first[9] = 5e-12, -20e-12
    second = first[::-1].copy()
    for errors in (first, second):
        deviation, mean = measure.lock_error(errors)
        assert deviation == pytest.approx(20e-12 + mean)


def test_lock_error_uses_only_the_last_cycles():
    errors = np.concatenate([np.full(5, 500e-12), np.zeros(16)])
    assert measure.lock_error(errors)[0] == 0.0
    with pytest.raises(measure.MeasureError):
        measure.lock_error(np.zeros(15))


def test_count_errors_finds_a_long_period():
    vco = np.arange(32 * 12 + 2) * 0.25e-9 + 0.1e-9
    fb = np.arange(12) * 8e-9
    errors, counts = measure.count_errors(vco, fb, 32, 10)
    assert errors == 0 and list(counts) == [32] * 10
    stretched = fb.copy()
    stretched[7:] += 0.25e-9
    errors, counts = measure.count_errors(vco, stretched, 32, 10)
    assert errors == 1 and list(counts).count(33) == 1
    shortened = fb.copy()
    shortened[4:] -= 0.25e-9
    errors, counts = measure.count_errors(vco, shortened, 32, 10)
    assert errors == 1 and list(counts).count(31) == 1
    errors, _ = measure.count_errors(vco, fb, 16, 10)
    assert errors == 10


def test_count_errors_with_vco_edges_on_fb_edges():
    vco = np.arange(32 * 12 + 2) * 0.25e-9
    fb = np.arange(12) * 8e-9 + 0.3e-12 * (np.arange(12) % 2)
    errors, counts = measure.count_errors(vco, fb, 32, 10)
    assert errors == 0 and list(counts) == [32] * 10


def test_count_errors_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.count_errors(np.arange(100) * 0.25e-9, np.arange(5) * 8e-9, 32, 10)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(np.array([]), np.arange(12) * 8e-9, 32, 10)


def test_charge_per_cycle_of_known_pulses():
    time = np.linspace(0, 24e-9, 24001)
    current = np.where((time % 8e-9) < 1e-9, 100e-6, 0.0)
    current[time > 16e-9] *= -1
    charges = measure.charge_per_cycle(time, current, [0.0, 8e-9, 16e-9, 24e-9])
    assert charges == pytest.approx([100e-15, 100e-15, -100e-15], rel=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.charge_per_cycle(time, current, [0.0, 30e-9])


def test_wrong_corrections_follow_gain_sign():
    errors = np.array([10e-12, -5e-12, 20e-12])
    right = np.array([1e-15, -1e-15, 3e-15])
    assert measure.wrong_corrections(errors, right, 1) == 0
    assert measure.wrong_corrections(errors, -right, 1) == 3
    assert measure.wrong_corrections(errors, -right, -1) == 0
    assert measure.wrong_corrections(errors, right * [1, 1, -1], 1) == 1
    with pytest.raises(measure.MeasureError):
        measure.wrong_corrections(errors, right[:2], 1)
    with pytest.raises(measure.MeasureError):
        measure.wrong_corrections(errors, right, 0)


def test_average_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 10e-3, 20e-3)
    assert measure.average_power(time, current, 1.8, 5e-9, 10e-9) == pytest.approx(36e-3, rel=1e-3)
    assert measure.average_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(27e-3, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 1.8, 5e-9, 11e-9)


def test_step_error_of_a_known_difference():
    model = 200e-12 * np.exp(-np.arange(12) / 3.0)
    measured = model + 30e-12
    percent, _ = measure.step_error(measured, model, offset=30e-12)
    assert percent == pytest.approx(0.0, abs=1e-9)
    measured[5] += 40e-12
    percent, index = measure.step_error(measured, model, offset=30e-12)
    assert percent == pytest.approx(20.0) and index == 5


def test_step_error_scales_with_the_step_not_twice_it():
    model = -100e-12 * np.exp(-np.arange(10) / 2.0)
    measured = model.copy()
    measured[3] -= 10e-12
    assert measure.step_error(measured, model)[0] == pytest.approx(10.0)
    assert measure.step_error(2 * measured, 2 * model)[0] == pytest.approx(10.0)
    assert measure.step_error(measured, -model)[0] > 100


def test_step_error_picks_the_worst_in_both_orders():
    model = np.array([100e-12, 60e-12, 30e-12, 10e-12, 0.0, 0.0])
    first = model + np.array([0.0, 5e-12, 0.0, 0.0, -12e-12, 0.0])
    second = model + np.array([0.0, -12e-12, 0.0, 0.0, 5e-12, 0.0])
    assert measure.step_error(first, model) == (pytest.approx(12.0), 4)
    assert measure.step_error(second, model) == (pytest.approx(12.0), 1)


def test_step_error_rejects_garbled_input():
    model = np.array([100e-12, 50e-12, 20e-12])
    with pytest.raises(measure.MeasureError):
        measure.step_error(model[:2], model)
    with pytest.raises(measure.MeasureError):
        measure.step_error([100e-12], [100e-12])
    with pytest.raises(measure.MeasureError):
        measure.step_error([100e-12, np.nan, 0.0], model)
    with pytest.raises(measure.MeasureError):
        measure.step_error([5e-12, 1e-12, 0.0], model, offset=5e-12)


def test_window_margin_inside_outside_and_both_edges():
    assert measure.window_margin([0.5, 0.9, 1.2], 0.35, 1.45) == pytest.approx(0.15)
    assert measure.window_margin([0.4, 0.9, 1.0], 0.35, 1.45) == pytest.approx(0.05)
    assert measure.window_margin([1.0, 0.9, 0.4], 0.35, 1.45) == pytest.approx(0.05)
    assert measure.window_margin([0.3, 0.9], 0.35, 1.45) == pytest.approx(-0.05)
    assert measure.window_margin([0.9, 1.5], 0.35, 1.45) == pytest.approx(-0.05)
    with pytest.raises(measure.MeasureError):
        measure.window_margin([], 0.35, 1.45)
    with pytest.raises(measure.MeasureError):
        measure.window_margin([0.9], 1.45, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.window_margin([np.inf], 0.35, 1.45)


def test_pump_gain_of_a_known_pump():
    errors = np.array([-200e-12, -150e-12, -90e-12, -40e-12]) - 50e-12
    charges = 160e-6 * (errors + 50e-12)
    assert measure.pump_gain(errors, charges, offset=-50e-12) == pytest.approx(160e-6)
    assert measure.pump_gain(errors, -charges, offset=-50e-12) == pytest.approx(160e-6)
    assert measure.pump_gain(errors, 2 * charges, offset=-50e-12) == pytest.approx(320e-6)
    assert measure.pump_gain(errors, charges) != pytest.approx(160e-6, rel=0.05)


def test_pump_gain_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.pump_gain([1e-10, 2e-10], [1e-15])
    with pytest.raises(measure.MeasureError):
        measure.pump_gain([1e-10], [1e-15])
    with pytest.raises(measure.MeasureError):
        measure.pump_gain([1e-10, np.nan], [1e-15, 2e-15])
    with pytest.raises(measure.MeasureError):
        measure.pump_gain([3e-12, 3e-12], [1e-15, 2e-15], offset=3e-12)


def test_make_verdict_on_the_loop_rows(tmp_path):
    from vigiq import loop

    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "lock"\nabout = "Lock"\nfigure = "loop.lock_error_ps"\nmax = 20\n\n'
                      '[[spec]]\nname = "model_agreement"\nabout = "Model"\nfigure = "loop.step_error_pct"\nmax = 20\n\n'
                      '[[spec]]\nname = "jitter"\nabout = "Jitter"\nfigure = "model.jitter_ps"\nmax = 1.5\n')
    pending = tmp_path / "pending"
    pending.write_text("# open\nvigiq:spec:model_agreement  not yet\n")
    table = tmp_path / "table.md"
    header = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    table.write_text(header + "| Lock | at most 20 | 2 | ps | tt | 2 | 2 | met on the schematic |\n"
                              "| Model | at most 20 | 31 | % | tt | 31 | 31 | missed on the schematic |\n")
    assert loop.verdict(tmp_path, limits, pending) == 0
    table.write_text(header + "| Lock | at most 20 | 65 | ps | tt | 65 | 65 | missed on the schematic |\n"
                              "| Model | at most 20 | 5 | % | tt | 5 | 5 | met on the schematic |\n")
    assert loop.verdict(tmp_path, limits, pending) == 1
    table.write_text(header + "| Model | at most 20 | 5 | % | tt | 5 | 5 | met on the schematic |\n")
    assert loop.verdict(tmp_path, limits, pending) == 1
    table.unlink()
    assert loop.verdict(tmp_path, limits, pending) == 1


def test_step_error_in_shares_of_a_given_step():
    model = np.array([-100.0, -60.0, -30.0])
    measured = model + np.array([0.0, 5.0, 0.0])
    assert measure.step_error(measured, model, step=-50.0)[0] == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.step_error(measured, model, step=float("nan"))


def test_divided_cycles_across_a_change_of_frequency():
    fast = np.arange(200) * 0.25e-9
    slow = fast[-1] + np.arange(1, 300) * 0.3e-9
    vco = np.concatenate([fast, slow])
    fb = vco[5::32][:15]
    assert measure.divided_cycles(vco, fb) == pytest.approx([32.0] * 14)
    assert measure.divided_cycles(vco, vco[5::16][:20]) == pytest.approx([16.0] * 19)
    midway = np.array([vco[5] + 0.125e-9, vco[37] + 0.125e-9])
    assert measure.divided_cycles(vco, midway) == pytest.approx([32.0])


def test_divided_cycles_rejects_garbled_edges():
    vco = np.arange(100) * 0.25e-9
    with pytest.raises(measure.MeasureError):
        measure.divided_cycles(vco, np.array([2e-9, 1e-9]))
    with pytest.raises(measure.MeasureError):
        measure.divided_cycles(vco, np.array([1e-9, 30e-9]))
    with pytest.raises(measure.MeasureError):
        measure.divided_cycles(np.array([0.0]), np.array([]))
    with pytest.raises(measure.MeasureError):
        measure.divided_cycles(vco, np.array([np.nan]))


def test_divider_miscounts_right_halved_and_stopped():
    vco = np.arange(32 * 12) * 0.25e-9
    release = 1e-9
    right = vco[20::32]
    miscounts, cycles = measure.divider_miscounts(vco, right, release, 32)
    assert miscounts == 0 and cycles == pytest.approx([32.0] * (right.size - 1))
    halved = np.concatenate([vco[20:150:32], vco[164::16]])
    miscounts, cycles = measure.divider_miscounts(vco, halved, release, 32)
    assert miscounts == int(np.sum(np.abs(cycles - 32) > 0.25)) and miscounts >= 10
    stopped = vco[20:150:32]
    miscounts, _ = measure.divider_miscounts(vco, stopped, release, 32)
    assert miscounts == 7
    assert measure.divider_miscounts(vco, np.array([]), release, 32)[0] == 11
    late_start = vco[100::32]
    assert measure.divider_miscounts(vco, late_start, release, 32)[0] == 1
    with pytest.raises(measure.MeasureError):
        measure.divider_miscounts(vco, right, 200e-9, 32)


def test_divider_miscounts_across_a_step():
    fast = np.arange(200) * 0.25e-9
    slow = fast[-1] + np.arange(1, 300) * 0.3e-9
    vco = np.concatenate([fast, slow])
    step = fast[-1]
    # a fixed 0.6 ns delay from the VCO edge to fb
    fb = vco[20::32] + 0.6e-9
    miscounts, cycles = measure.divider_miscounts(vco, fb, 1e-9, 32, steps=[step])
    assert miscounts == 0 and np.min(cycles) < 31.75
    assert measure.divider_miscounts(vco, fb, 1e-9, 32)[0] == 1
    slipped = np.concatenate([vco[20:190:32], vco[213::32]]) + 0.6e-9
    assert measure.divider_miscounts(vco, slipped, 1e-9, 32, steps=[step])[0] == 1
    # the step falls between the VCO edge that ends a period and that period's fb edge
    fb = vco[5::32] + 0.6e-9
    assert fb[6] - 0.6e-9 < step < fb[6]
    assert measure.divider_miscounts(vco, fb, 1e-9, 32, steps=[step])[0] == 1
    miscounts, cycles = measure.divider_miscounts(vco, fb, 1e-9, 32, steps=[step], delay=1e-9)
    assert miscounts == 0 and np.min(cycles) < 31.75
