import re
from pathlib import Path

import numpy as np
import pytest

from model import rules
from model.loop import LoopParameters, ModelError, step_response
from vigiq import loop, measure
from vigiq.spice import Corner, Result, SimulationError

STEP = 5e-12
BAND_STEP = 37e6


def band_frequency(code, crossing):
    """A bank whose middle-tap frequency falls by BAND_STEP a code and meets the target between codes."""
    return loop.TARGET + (crossing - code) * BAND_STEP


class FakeRuns:
    """Stands in for ngspice: writes the tuning table that a deck of each code asks for."""

    def __init__(self, folder, crossing, broken=None):
        self.folder = folder
        self.crossing = crossing
        self.broken = broken
        self.names = []

    def __call__(self, folder, name, deck, minutes=60, command=None, first=()):
        self.names.append(name)
        if name == self.broken:
            raise SimulationError(f"{name}: ngspice failed (Error: no such vector v(ip))")
        code, tap = re.fullmatch(r"tuning_(\d+)_(\w+)", name).groups()
        volts = {"low": 0.75, "mid": 0.9, "high": 1.05}[tap]
        frequency = band_frequency(int(code), self.crossing) + 130e6 * (volts - 0.9)
        time = np.arange(0, loop.TUNING_STOP, STEP)
        swing = np.sin(2 * np.pi * frequency * time)
        columns = np.column_stack([time, swing / 2, -swing / 2, np.full(time.size, volts)])
        np.savetxt(Path(folder) / f"{name}.txt", columns, header="time v(ip) v(in) v(vctrl)", comments="")
        return Result("", 1.0, time.size)


def bench(tmp_path, monkeypatch, crossing, workers, broken=None):
    fake = FakeRuns(tmp_path, crossing, broken)
    monkeypatch.setattr(loop, "run_from_op", fake)
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    return loop.Bench(corner, workers), fake


@pytest.mark.parametrize("crossing", [0.3, 4.6, 7.5, 10.2, 14.7])
def test_band_search_sees_the_counts_of_one_run_at_a_time(tmp_path, monkeypatch, crossing):
    direct = rules.band_search(lambda code: round(rules.ideal_count(band_frequency(code, crossing), rules.BAND_COUNT_CYCLES)))
    for workers in (1, 3):
        folder = tmp_path / str(workers)
        folder.mkdir()
        subject, fake = bench(folder, monkeypatch, crossing, workers)
        result, _ = subject.band_search()
        subject.finish()
        assert (result.code, result.residual, result.outcome) == (direct.code, direct.residual, direct.outcome)
        assert len(fake.names) == len(set(fake.names))
        assert len(fake.names) <= (8 if workers == 1 else 11)


def test_lookahead_follows_both_outcomes_of_the_first_approximation_step():
    known = {0: 1100, 15: 950, 8: 1010}
    assert loop.band_lookahead(known, 4, 3) == [4, 6, 2]
    assert loop.band_lookahead({}, 0, 3) == [0, 15, 8]


def test_a_failed_tuning_run_fails_the_bench_by_name(tmp_path, monkeypatch):
    subject, _ = bench(tmp_path, monkeypatch, 7.5, 3, broken="tuning_15_mid")
    with pytest.raises(SimulationError, match="tuning_15_mid"):
        subject.band_search()


def test_a_failed_look_ahead_run_fails_the_bench_too(tmp_path, monkeypatch):
    # code 2 is only run ahead here, since the count at code 4 sends the search up
    subject, _ = bench(tmp_path, monkeypatch, 4.6, 3, broken="tuning_2_mid")
    with pytest.raises(SimulationError, match="tuning_2_mid"):
        subject.band_search()
        subject.finish()


def parameters(**changes):
    values = dict(icp=190e-6, kvco=130e6, r1=16e3, c1=90e-12, c2=0.09e-12, r3=100.0, c3=0.06e-12, c_vctrl=2.6e-12)
    return LoopParameters(**(values | changes))


def test_drift_response_without_drift_is_the_step_response():
    edges = np.arange(40) / loop.REFERENCE
    expected = step_response(parameters(), edges, 0.2e-9)
    assert loop.drift_response(parameters(), 0.2e-9, np.zeros(40)) == pytest.approx(expected, abs=1e-16)


def test_drift_adds_to_fb_before_the_pump_acts():
    drift = np.linspace(0, 50e-12, 10)
    idle = loop.drift_response(parameters(icp=1e-12), 0.2e-9, drift)
    assert idle == pytest.approx(-0.2e-9 + drift, abs=1e-15)
    # a late oscillator takes the error of an early fb towards zero sooner
    corrected = loop.drift_response(parameters(), 0.2e-9, drift)
    plain = loop.drift_response(parameters(), 0.2e-9, np.zeros(10))
    assert np.all(corrected[1:] > plain[1:])
    assert corrected[-1] - plain[-1] < drift[-1]


def test_drift_response_rejects_a_garbled_drift():
    with pytest.raises(ModelError):
        loop.drift_response(parameters(), 0.2e-9, np.array([0.0, np.nan]))
    with pytest.raises(ModelError):
        loop.drift_response(parameters(), 0.2e-9, np.array([]))


def test_a_fast_oscillator_drifts_early():
    time = np.arange(0, 100e-9, 2e-12)
    swing = np.sin(2 * np.pi * 4.004e9 * time)
    edges = 10e-9 + np.arange(10) / loop.REFERENCE
    drift = loop.oscillator_drift(time, swing, edges, 4.0e9)
    assert drift == pytest.approx(-1e-3 * (edges - edges[0]), abs=2e-14)


def test_drift_needs_the_oscillator_over_every_edge():
    time = np.arange(0, 50e-9, 2e-12)
    swing = np.sin(2 * np.pi * 4.0e9 * time)
    with pytest.raises(SimulationError):
        loop.oscillator_drift(time, swing, 10e-9 + np.arange(10) / loop.REFERENCE, 4.0e9)


def test_each_block_is_fed_through_its_own_meter():
    lines = [f"{name} a vdd vss block" for names in loop.SUPPLY_GROUPS.values() for name in names]
    lines += ["cw_a a vss 6f"]
    metered = loop.Bench.metered(lines)
    assert "xbias a vdd_xbias vss block" in metered
    assert "cw_a a vss 6f" in metered
    assert "v_meter_xcp vdd vdd_xcp 0" in metered
    assert sum(line.startswith("v_meter_") for line in metered) == len(lines) - 1
    assert not any(" vdd " in f" {line} " for line in metered if line.startswith("x"))


def test_metering_fails_when_a_block_is_missing():
    lines = [f"{name} a vdd vss block" for names in loop.SUPPLY_GROUPS.values() for name in names if name != "xlf"]
    with pytest.raises(SimulationError, match="xlf"):
        loop.Bench.metered(lines)


def test_the_first_fb_edge_shift_is_read_against_the_later_edges():
    tank = 4.0e9
    time = np.arange(0, 40e-9, 1e-12)
    swing = np.sin(2 * np.pi * tank * time)
    # fb edges 32 tank cycles apart, 3 ps after a tank edge, the first one 6 ps early;
    # the delay puts later edges just past a tank edge and the first one just before it
    edges = (3 + 32 * np.arange(10)) / tank + 253e-12
    edges[0] -= 6e-12
    assert loop.first_edge_shift(time, swing, edges) == pytest.approx(-6e-12, abs=0.2e-12)


def test_the_cycles_model_takes_the_step_from_the_steady_edges():
    drift = np.linspace(0, 20e-12, 10)
    offset, shift, step = -30e-12, -6e-12, -0.2e-9
    # a loop that met the model exactly, with its first fb edge early
    moved = drift.copy()
    moved[0] += shift
    errors = loop.drift_response(parameters(), -step, moved) + offset
    assert errors[0] == pytest.approx(step + shift + offset)
    response, found = loop.cycles_model(parameters(), errors, offset, drift, shift)
    assert found == pytest.approx(step)
    assert measure.step_error(errors, response, offset, found)[0] == pytest.approx(0, abs=1e-9)
    # taking the early edge as part of the step misses by a few per cent
    plain = loop.drift_response(parameters(), -(errors[0] - offset), drift)
    assert measure.step_error(errors, plain, offset)[0] > 2
