"""Known answers of the logic bench's behavioural plant (model/plant.py)."""

import math

import pytest

from model import rules
from model.plant import Controls, Plant, PlantError, PlantParameters, tap_fraction

TT = {"vdd": 1.8, "band": 4, "kvco_mhz_per_v": 200, "offset_mhz": 25}


def test_counts_at_the_middle_tap():
    plant = Plant(PlantParameters.from_table("tt", TT))
    middle = rules.TAPS["mid"] * 1.8
    assert plant.ideal_count(4, middle, 256) == pytest.approx(256 * 4025 / 4000)
    assert plant.ideal_count(0, middle, 256) > plant.ideal_count(15, middle, 256) + 40
    step = plant.band_centre_hz(4) - plant.band_centre_hz(5)
    assert 55e6 < step < 70e6


def test_kvco_at_the_curve_centre():
    plant = Plant(PlantParameters.from_table("tt", TT))
    slope = (plant.vco_hz(4, 0.901) - plant.vco_hz(4, 0.899)) / 0.002
    assert slope == pytest.approx(200e6 * 4025 / 4000, rel=1e-3)


def test_tap_decode_follows_the_filter():
    assert [tap_fraction(code) for code in (0b00, 0b01, 0b10, 0b11)] == [4 / 12, 1 / 2, 8 / 12, 1 / 2]


def test_hold_settles_towards_the_tap():
    plant = Plant(PlantParameters.from_table("tt", TT))
    controls = Controls(en_bias=1, en_osc=1, div_rst=0, cal_hold=1, cal_sel=0b10)
    target = 8 / 12 * 1.8
    tau = (11e3 + 130 + 12e3) * 120e-12
    for cycle in range(1, 3001):
        plant.on_ref_rise(cycle * 8e-9, controls)
        if cycle == round(tau / 8e-9):
            assert 0.3 < (target - plant.state[0]) / (target - 0.9) < 0.45
            assert plant.vctrl > plant.state[0]
    assert plant.vctrl == pytest.approx(target, abs=1e-4)


def test_pump_moves_vctrl_the_right_way():
    closed = Controls(en_bias=1, en_osc=1, div_rst=0, en_pump=1, cal_hold=0, trim=16)
    plants = [Plant(PlantParameters.from_table("tt", TT)) for _ in range(2)]
    for plant in plants:
        plant.on_ref_rise(0.0, closed)
        plant.on_fb_rise(0.5e-9)
        plant.on_ref_rise(8e-9, closed)
        assert plant.vctrl > 0.9 and plant.late == 0
    early, quiet = plants
    early.on_fb_rise(15e-9)
    for plant in plants:
        plant.on_ref_rise(16e-9, closed)
    assert early.vctrl < quiet.vctrl


def test_late_needs_more_than_a_nanosecond():
    plant = Plant(PlantParameters.from_table("tt", TT))
    plant.on_ref_rise(0.0, Controls())
    plant.on_fb_rise(0.9e-9)
    assert plant.late == 0
    plant.on_ref_rise(8e-9, Controls())
    plant.on_fb_rise(9.2e-9)
    assert plant.late == 1
    plant.on_fb_rise(15.3e-9)
    plant.on_ref_rise(16e-9, Controls())
    assert plant.late == 0
    plant.on_fb_rise(22.5e-9)
    plant.on_ref_rise(24e-9, Controls())
    assert plant.late == 1


def test_rotation_reads_the_other_way_before_the_enable_settles():
    plant = Plant(PlantParameters.from_table("tt", dict(TT, reversed=True)))
    on = Controls(en_bias=1, en_osc=1, en_rot=1)
    assert plant.on_ref_rise(0.0, on).q_leads == 0
    assert plant.on_ref_rise(100e-9, on).q_leads == 0
    assert plant.on_ref_rise(208e-9, on).q_leads == 1


@pytest.mark.parametrize("change", [
    {"vdd": 3.3}, {"band": 16}, {"kvco_mhz_per_v": -5}, {"behaviour": "broken"}, {"colour": 1},
    {"offset_mhz": math.nan},
])
def test_garbled_plant_raises(change):
    with pytest.raises((PlantError, ValueError)):
        Plant(PlantParameters.from_table("bad", dict(TT, **change)))


def test_missing_figure_raises():
    with pytest.raises(PlantError):
        PlantParameters.from_table("bad", {"vdd": 1.8, "band": 4, "offset_mhz": 0})


def test_lock_point_and_slope():
    plant = Plant(PlantParameters.from_table("tt", TT))
    # 25 MHz fast at the middle tap: 200 MHz/V x 4.025 / 4.0 x 0.6 V x tanh(x / 0.6) = -25 MHz
    offset = 0.6 * math.atanh(-25e6 / (200e6 * 4025 / 4000 * 0.6))
    assert plant.lock_vctrl(4) - 0.9 == pytest.approx(offset, abs=1e-6)
    assert plant.slope_hz_per_v(4, 0.9) == pytest.approx(200e6 * 4025 / 4000)
    assert plant.slope_hz_per_v(4, 0.9 + offset) == pytest.approx(200e6 * 4025 / 4000 / math.cosh(offset / 0.6) ** 2)
    assert plant.lock_vctrl(0) is None and plant.lock_vctrl(15) is None
