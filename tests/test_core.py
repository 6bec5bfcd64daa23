import numpy as np
import pytest

from vigiq import core, qvco
from vigiq.measure import MeasureError
from vigiq.spice import SimulationError

FREQUENCY = 4.0e9
PERIOD = 1 / FREQUENCY


def settled(lags=(0.0, 0.0, 0.0, 0.0), amplitudes=(0.45, 0.45), cycles=32, points_per_cycle=200):
    """Buffer outputs and tank voltages of an oscillator whose phases run late by lags, in degrees."""
    time = 7e-9 + np.arange(cycles * points_per_cycle) * PERIOD / points_per_cycle
    data = {"time": time}
    for index, (phase, lag) in enumerate(zip(core.PHASES, lags)):
        data[phase] = 0.5 * np.sin(2 * np.pi * FREQUENCY * time - np.radians(index * 90 + lag))
    data["tank_i"] = amplitudes[0] * np.sin(2 * np.pi * FREQUENCY * time)
    data["tank_q"] = amplitudes[1] * np.sin(2 * np.pi * FREQUENCY * time - np.pi / 2)
    return data


def test_ideal_quadrature():
    result = core.figures(settled())
    assert result["iq_error_deg"] == pytest.approx(0, abs=1e-3)
    assert result["f_ghz"] == pytest.approx(4.0, rel=1e-5)
    assert result["tank_amplitude_v"] == pytest.approx(0.45, rel=1e-3)


def test_late_q_reads_its_lag():
    result = core.figures(settled(lags=(0, 2.0, 0, 0)))
    assert result["iq_error_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["lag_error_clk0_deg"] == pytest.approx(2.0, abs=1e-3)
    assert result["lag_error_clk90_deg"] == pytest.approx(-2.0, abs=1e-3)


def test_worst_pair_in_both_orders():
    first = core.figures(settled(lags=(0, 0.3, 0, -1.2)))
    second = core.figures(settled(lags=(0, -1.2, 0, 0.3)))
    assert first["iq_error_deg"] == pytest.approx(1.2, abs=1e-3)
    assert second["iq_error_deg"] == pytest.approx(1.2, abs=1e-3)
    assert first["lag_error_clk270_deg"] == pytest.approx(1.2, abs=1e-3)
    assert second["lag_error_clk0_deg"] == pytest.approx(-1.2, abs=1e-3)


def test_reversed_rotation_reads_half_a_period():
    data = settled()
    data["clk90"], data["clk270"] = data["clk270"], data["clk90"]
    assert core.figures(data)["iq_error_deg"] == pytest.approx(180, abs=1e-3)


def test_smaller_tank_sets_the_amplitude():
    assert core.figures(settled(amplitudes=(0.45, 0.30)))["tank_amplitude_v"] == pytest.approx(0.30, rel=1e-3)
    assert core.figures(settled(amplitudes=(0.30, 0.45)))["tank_amplitude_v"] == pytest.approx(0.30, rel=1e-3)


def test_frequency_is_not_doubled():
    data = settled(cycles=64, points_per_cycle=100)
    data["time"] = data["time"] * 2
    assert core.figures(data)["f_ghz"] == pytest.approx(2.0, rel=1e-5)


def test_dead_tank_fails():
    data = settled()
    data["tank_q"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        core.figures(data)


def test_garbled_input_fails():
    data = settled()
    data["clk90"][1000] = np.nan
    with pytest.raises(MeasureError):
        core.figures(data)
    with pytest.raises(KeyError):
        core.figures({name: value for name, value in settled().items() if name != "clk180"})
    short = {name: value[:400] for name, value in settled().items()}
    with pytest.raises(MeasureError):
        core.figures(short)


def test_phase_at_another_frequency_fails():
    data = settled()
    data["clk180"] = 0.5 * np.sin(2 * np.pi * 1.05 * FREQUENCY * data["time"])
    with pytest.raises(MeasureError):
        core.figures(data)


class Corner:
    header = "header.spice"
    netlist = "cells.spice"
    vdd = 1.71


def test_circuit_names_the_band_and_loads():
    text = "\n".join(core.bench_circuit(Corner(), 5))
    assert "v_band0 band0_drive 0 dc {1*vdd}" in text
    assert "v_band1 band1_drive 0 dc {0*vdd}" in text
    assert "v_band2 band2_drive 0 dc {1*vdd}" in text
    assert text.count(" clk_buffer") == 4
    assert text.count(" div_input") == 2
    assert "v_vctrl vctrl_drive 0 dc {vdd/2}" in text
    assert ".tran" not in text and ".control" not in text
    assert "set num_threads=1" in qvco.session_deck(core.bench_circuit(Corner(), 0))


def test_the_measurement_writes_every_column_it_reads(tmp_path):
    class Session:
        folder = tmp_path

        def batch(self, commands):
            self.commands = commands

    session = Session()
    with pytest.raises(SimulationError, match="core.txt was not written"):
        qvco.measurement(session, "core", Corner(), qvco.OperatingPoint(6, 0.9, 175e6, 40e6), core.OUTPUTS, core.COLUMNS)
    assert session.commands[4] == "alter v_vctrl dc = 0.90000"
    assert session.commands[-2] == "wrdata core.txt " + " ".join(core.COLUMNS)
    assert {command.split()[1] for command in core.OUTPUTS} == set(core.COLUMNS)
