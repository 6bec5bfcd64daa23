import math
import re

import numpy as np
import pytest

from vigiq import qvco
from vigiq.measure import MeasureError
from vigiq.spice import Corner

FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY


def waveform(delay=0.0, duty=0.5, cycles=40, points_per_cycle=400):
    """A sine shifted so that it is positive for duty of each period, starting its rise at delay."""
    time = np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    offset = math.sin(math.pi * (duty - 0.5))
    # a sine plus offset rises through zero at phase -asin(offset)
    start = -math.asin(offset) / (2 * math.pi * FREQUENCY)
    return time, np.sin(2 * np.pi * FREQUENCY * (time - delay + start)) + offset


def four_phases(extra=(0.0, 0.0, 0.0, 0.0)):
    """Rising edges of clk0, clk90, clk180 and clk270, each phase late by its extra degrees."""
    rising = []
    for index, degrees in enumerate(extra):
        time, value = waveform(delay=(index * 90 + degrees) / 360 * PERIOD)
        rising.append(qvco.edges(time, value)[0])
    return rising


def test_ideal_quadrature_has_no_error():
    assert qvco.quadrature_errors(four_phases(), PERIOD) == pytest.approx([0, 0, 0, 0], abs=1e-6)


def test_known_offset_on_clk90():
    errors = qvco.quadrature_errors(four_phases((0, 1.5, 0, 0)), PERIOD)
    assert errors == pytest.approx([1.5, -1.5, 0, 0], abs=1e-4)
    assert abs(qvco.worst(errors)) == pytest.approx(1.5, abs=1e-4)


def test_unequal_errors_in_both_orders():
    first = qvco.quadrature_errors(four_phases((0, 0.5, 0, -2.0)), PERIOD)
    second = qvco.quadrature_errors(four_phases((0, -2.0, 0, 0.5)), PERIOD)
    # clk270 early by 2 degrees: clk180 to clk270 reads -2, clk270 to clk0 reads +2
    assert first == pytest.approx([0.5, -0.5, -2.0, 2.0], abs=1e-4)
    assert second == pytest.approx([-2.0, 2.0, 0.5, -0.5], abs=1e-4)
    assert abs(qvco.worst(first)) == pytest.approx(2.0, abs=1e-4)
    assert abs(qvco.worst(second)) == pytest.approx(2.0, abs=1e-4)
    assert qvco.worst([1.0, -3.0]) == -3.0
    assert qvco.worst([-3.0, 1.0]) == -3.0
    assert qvco.worst([3.0, -1.0]) == 3.0


def test_reversed_rotation_reads_half_a_period():
    rising = four_phases()
    reversed_order = [rising[0], rising[3], rising[2], rising[1]]
    assert qvco.quadrature_errors(reversed_order, PERIOD) == pytest.approx([180, 180, 180, 180], abs=1e-4)


def test_wrong_period_is_caught():
    # a period off by a factor of 2 moves the quarter to an eighth
    errors = qvco.quadrature_errors(four_phases(), 2 * PERIOD)
    assert errors == pytest.approx([-45, -45, -45, -45], abs=1e-4)
    time, value = waveform()
    assert qvco.period(qvco.edges(time, value)[0]) == pytest.approx(PERIOD, rel=1e-6)


def test_known_duty():
    time, value = waveform(duty=0.45)
    rising, falling = qvco.edges(time, value)
    assert qvco.duty(rising, falling, PERIOD) == pytest.approx(45.0, abs=1e-3)
    assert qvco.duty(falling, rising, PERIOD) == pytest.approx(55.0, abs=1e-3)


def test_duty_of_a_missing_edge_fails():
    time, value = waveform(duty=0.5)
    rising, falling = qvco.edges(time, value)
    with pytest.raises(MeasureError):
        qvco.duty(rising, np.delete(falling, 20), PERIOD)


def test_garbled_and_missing_input_fails():
    time, value = waveform()
    with pytest.raises(MeasureError):
        qvco.edges(time[:1000], value[:1000])
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        qvco.edges(time, broken)
    with pytest.raises(MeasureError):
        qvco.edges(time, value[:-1])
    with pytest.raises(MeasureError):
        qvco.quadrature_errors(four_phases()[:3], PERIOD)
    with pytest.raises(MeasureError):
        qvco.period(np.concatenate([np.arange(20) * PERIOD, [20.5 * PERIOD]]))
    with pytest.raises(MeasureError):
        qvco.worst([])
    with pytest.raises(MeasureError):
        qvco.worst([1.0, float("nan")])


def test_capacitance_of_a_known_load():
    time = np.linspace(0, 40 * PERIOD, 16001)
    omega = 2 * np.pi * FREQUENCY
    volts = 1.0 + 0.45 * np.sin(omega * time)
    # 21 fF in parallel with 2 kohm
    amperes = 21e-15 * 0.45 * omega * np.cos(omega * time) + (volts - 1.0) / 2e3
    assert qvco.capacitance(time, volts, amperes, FREQUENCY) == pytest.approx(21e-15, rel=1e-3)
    assert qvco.capacitance(time, volts, 2 * amperes, FREQUENCY) == pytest.approx(42e-15, rel=1e-3)
    assert qvco.capacitance(time, volts, -amperes, FREQUENCY) == pytest.approx(-21e-15, rel=1e-3)
    with pytest.raises(MeasureError):
        qvco.capacitance(time[:10], volts[:10], amperes[:10], FREQUENCY)


def test_figures_from_a_synthetic_run():
    data = {}
    time, _ = waveform()
    data["time"] = time
    for index, phase in enumerate(qvco.PHASES):
        _, data[phase] = waveform(delay=index * PERIOD / 4, duty=0.48 if phase == "clk90" else 0.5)
        data[f"{phase}p"] = 1.5 + data[phase] / 4
        data[f"{phase}n"] = 1.5 - data[phase] / 4
    omega = 2 * np.pi * FREQUENCY
    for name, delay in (("ip", 0), ("in", 0.5), ("qp", 0.25), ("qn", 0.75)):
        phase = omega * (time - delay * PERIOD)
        data[f"v({name})"] = 1.0 + 0.45 * np.cos(phase)
        data[f"i_{name}"] = -(22e-15 if name in ("ip", "in") else 21e-15) * 0.45 * omega * np.sin(phase)
    data["tank_i"] = data["v(ip)"] - data["v(in)"]
    data["tank_q"] = data["v(qp)"] - data["v(qn)"]
    data["v(vcm)"] = np.full_like(time, 1.0)
    for index in range(6):
        data[f"tail{index}"] = np.full_like(time, 0.3 + 0.01 * index)
    result = qvco.figures(data)
    assert result["frequency_ghz"] == pytest.approx(4.0, rel=1e-5)
    assert result["duty_min_pct"] == pytest.approx(48.0, abs=1e-3)
    assert result["duty_max_pct"] == pytest.approx(50.0, abs=1e-3)
    # the short clk90 high time moves its falling edge only, so the rising edges stay in quadrature
    assert result["iq_error_deg"] == pytest.approx(0.0, abs=1e-3)
    assert result["receiver_cap_difference_ff"] == pytest.approx(1.0, rel=1e-3)
    assert result["buffer_tail_drain_v"] == pytest.approx(0.30)
    assert result["receiver_tail_drain_v"] == pytest.approx(0.34)
    assert result["swing_min_v"] == pytest.approx(0.5, rel=1e-3)


def test_the_deck_saves_every_vector_it_reads(tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = qvco.deck(corner, 4)
    saved = {line for line in text.split("\n") if line.startswith(".save ")}
    assert len(saved) == 1
    saved = set(saved.pop().split()[1:])
    control = text[text.index(".control"):]
    read = set(re.findall(r"\b[vi]\([^()]+\)", control))
    read |= {f"v({name})" for name in re.findall(r"wrdata qvco.txt (.*)", control)[0].split() if name.endswith(("p", "n"))
             and name[:-1] in qvco.PHASES}
    assert read and read <= saved
    # the deck reads the four tank currents and every tail through saved vectors
    assert {"i(vm_ip)", "i(vm_qn)", "v(xbuf270.tail)", "v(xrxq.src)"} <= read


def test_a_vector_left_out_of_the_save_list_is_caught(tmp_path, monkeypatch):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(qvco, "SAVED", [vector for vector in qvco.SAVED if vector != "i(vm_qp)"])
    text = qvco.deck(corner, 4)
    saved = set(next(line for line in text.split("\n") if line.startswith(".save ")).split()[1:])
    assert "i(vm_qp)" in set(re.findall(r"\b[vi]\([^()]+\)", text[text.index(".control"):])) - saved
