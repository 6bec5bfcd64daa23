import math

import numpy as np
import pytest

from model import loop

# a loop whose second and third poles sit far above the crossover: the textbook second order
ICP, KVCO, R1, C1, RATIO = 100e-6, 100e6, 10e3, 100e-12, 32


def second_order(icp=ICP, **changes):
    values = dict(icp=icp, kvco=KVCO, r1=R1, c1=C1, c2=1e-18, r3=1e-3, c3=1e-18, c_vctrl=0.0, ratio=RATIO,
                  f_ref=125e6, pfd_delay=0.0)
    return loop.LoopParameters(**(values | changes))


def textbook(icp=ICP):
    a = icp * KVCO / (RATIO * C1)
    tau = R1 * C1
    omega_c = math.sqrt((a**2 * tau**2 + math.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    omega_n = math.sqrt(a)
    zeta = tau * omega_n / 2
    omega_3db = omega_n * math.sqrt(1 + 2 * zeta**2 + math.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    return omega_c / (2 * math.pi), math.degrees(math.atan(omega_c * tau)), omega_3db / (2 * math.pi), omega_n, zeta


def fourth_order(**changes):
    values = dict(icp=160e-6, kvco=150e6, r1=18e3, c1=60e-12, c2=1e-12, r3=2e3, c3=0.5e-12, c_vctrl=1.1e-12)
    return loop.LoopParameters(**(values | changes))


def test_second_order_matches_closed_form():
    crossover, margin, bandwidth, _, _ = textbook()
    p = second_order()
    assert loop.crossover_hz(p) == pytest.approx(crossover, rel=1e-4)
    assert loop.phase_margin_deg(p) == pytest.approx(margin, abs=0.05)
    assert loop.bandwidth_hz(p) == pytest.approx(bandwidth, rel=1e-3)


def test_double_pump_current_moves_crossover_by_closed_form_ratio():
    ratio = textbook(2 * ICP)[0] / textbook(ICP)[0]
    assert ratio > 1.5
    measured = loop.crossover_hz(second_order(2 * ICP)) / loop.crossover_hz(second_order())
    assert measured == pytest.approx(ratio, rel=1e-4)
    assert loop.crossover_hz(fourth_order(icp=320e-6)) > 1.6 * loop.crossover_hz(fourth_order())


def test_delay_costs_its_phase_at_crossover():
    p, q = fourth_order(pfd_delay=0.0), fourth_order(pfd_delay=4e-9)
    crossover = loop.crossover_hz(p)
    assert loop.crossover_hz(q) == pytest.approx(crossover, rel=1e-9)
    assert loop.phase_margin_deg(p) - loop.phase_margin_deg(q) == pytest.approx(360 * crossover * 4e-9, rel=1e-6)


def test_filter_impedance_against_hand_formula():
    p = fourth_order()
    f = np.array([1e4, 2e6, 50e6])
    s = 2j * np.pi * f
    c3 = p.c3 + p.c_vctrl
    z1 = 1 / (1 / (p.r1 + 1 / (s * p.c1)) + s * p.c2)
    z_in = 1 / (1 / z1 + 1 / (p.r3 + 1 / (s * c3)))
    expected = z_in / (1 + s * p.r3 * c3)
    assert loop.impedance(p, f) == pytest.approx(expected, rel=1e-9)
    a, b, c, d = loop.filter_state_space(p)
    assert a.shape == (3, 3) and b.shape == (3, 1) and c.shape == (1, 3) and d.shape == (1, 1)


def test_third_pole_and_vctrl_load_cost_margin():
    bare = fourth_order(c_vctrl=0.0, c3=1e-15, r3=1.0)
    assert loop.phase_margin_deg(fourth_order()) < loop.phase_margin_deg(bare) - 3


def test_step_response_follows_second_order_closed_form():
    _, _, _, omega_n, zeta = textbook()
    p = second_order()
    step = 0.2e-9
    t = np.linspace(0, 3e-6, 601)
    error = loop.step_response(p, t, step)
    assert zeta < 1
    omega_d = omega_n * math.sqrt(1 - zeta**2)
    expected = -step * np.exp(-zeta * omega_n * t) * (np.cos(omega_d * t) - zeta / math.sqrt(1 - zeta**2) * np.sin(omega_d * t))
    assert error[0] == pytest.approx(-step)
    assert np.max(np.abs(error - expected)) < 0.03 * step


def test_step_response_sign_follows_step():
    p = fourth_order()
    t = np.linspace(0, 1e-6, 300)
    early, late = loop.step_response(p, t, -0.2e-9), loop.step_response(p, t, 0.2e-9)
    assert early == pytest.approx(-late, abs=1e-18)
    assert late[0] < 0 and abs(late[-1]) < 0.1 * 0.2e-9


def test_swapped_gain_sign_is_refused():
    with pytest.raises(loop.ModelError):
        fourth_order(kvco=-150e6)
    with pytest.raises(loop.ModelError):
        fourth_order(icp=-160e-6)


def test_garbled_input_raises():
    with pytest.raises(loop.ModelError):
        fourth_order(icp="160u")
    with pytest.raises(loop.ModelError):
        fourth_order(r1=float("nan"))
    with pytest.raises(loop.ModelError):
        fourth_order(c3=0.0, c_vctrl=0.0)
    with pytest.raises(loop.ModelError):
        loop.open_loop(fourth_order(), [-1.0])
    with pytest.raises(loop.ModelError):
        loop.open_loop(fourth_order(), [])
    with pytest.raises(loop.ModelError):
        loop.step_response(fourth_order(), np.array([1e-9, 0.0]), 0.2e-9)
    with pytest.raises(loop.ModelError):
        loop.step_response(fourth_order(), np.array([0.0, 1e-9]), float("inf"))
    with pytest.raises(loop.ModelError):
        loop.resistor_transfer(fourth_order(), [1e6], "r2")


def test_gain_scale_reaches_the_bandwidth():
    p = fourth_order()
    scale = loop.gain_scale_for_bandwidth(p, 3.16e6)
    assert loop.bandwidth_hz(fourth_order(icp=160e-6 * scale)) == pytest.approx(3.16e6, rel=1e-6)
    assert loop.gain_scale_for_bandwidth(p, 4e6) > scale > loop.gain_scale_for_bandwidth(p, 2.5e6)
    with pytest.raises(loop.ModelError):
        loop.gain_scale_for_bandwidth(p, -1.0)
    with pytest.raises(loop.ModelError):
        loop.gain_scale_for_bandwidth(p, 60e6)


def test_varactor_bias_network_against_hand_formula():
    p = fourth_order(c_vctrl=0.4e-12, c_varactor=1.9e-12, c_coupling=12.8e-12, r_varactor_bias=2.4e3)
    f = np.array([1e5, 3e6, 30e6])
    s = 2j * np.pi * f
    tau_zero, tau_pole = 2.4e3 * 12.8e-12, 2.4e3 * (12.8e-12 + 1.9e-12)
    varactor = s * 1.9e-12 * (1 + s * tau_zero) / (1 + s * tau_pole)
    vctrl_load = s * (p.c3 + 0.4e-12) + varactor
    pump_node = 1 / (s * p.c2 + 1 / (p.r3 + 1 / vctrl_load))
    z1 = 1 / (1 / (p.r1 + 1 / (s * p.c1)) + 1 / pump_node)
    vctrl = z1 / (1 + p.r3 * vctrl_load)
    assert loop.impedance(p, f) == pytest.approx(vctrl, rel=1e-9)
    assert loop.tuning_impedance(p, f) == pytest.approx(vctrl * (1 + s * tau_zero) / (1 + s * tau_pole), rel=1e-9)


def test_varactor_doublet_costs_margin_and_keeps_the_sampled_loop_stable():
    plain = fourth_order(c_vctrl=2.3e-12)
    doublet = fourth_order(c_vctrl=0.4e-12, c_varactor=1.9e-12, c_coupling=12.8e-12, r_varactor_bias=2.4e3)
    assert 0.5 < loop.phase_margin_deg(plain) - loop.phase_margin_deg(doublet) < 3
    error = loop.step_response(doublet, np.linspace(0, 3e-6, 301), 0.2e-9)
    assert error[0] == pytest.approx(-0.2e-9) and abs(error[-1]) < 0.02e-9
    with pytest.raises(loop.ModelError):
        fourth_order(c_varactor=1e-12)
