import math
import re
import sys
import types

import numpy as np
import pytest

from model import rules
from vigiq import qvco
from vigiq.measure import MeasureError
from vigiq.spice import Corner, SimulationError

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


def read_vectors(commands):
    """The simulator vectors that the measurement's commands read."""
    text = "\n".join(commands)
    read = set(re.findall(r"\b[vi]\([^()]+\)", text))
    names = re.findall(r"wrdata \S+ (.*)", text)[0].split()
    return read | {f"v({name})" for name in names if name.endswith(("p", "n")) and name[:-1] in qvco.PHASES}


def saved_vectors(corner):
    lines = [line for line in qvco.bench_circuit(corner, 4) if line.startswith(".save ")]
    assert len(lines) == 1
    return set(lines[0].split()[1:])


def test_the_deck_saves_every_vector_it_reads(tmp_path):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    session = FakeSession(tmp_path, tuning_curve())
    point = qvco.OperatingPoint(6, 0.95, 170e6, 38e6)
    with pytest.raises(SimulationError):
        qvco.measurement(session, "qvco", corner, point, qvco.OUTPUTS, qvco.COLUMNS)
    read = read_vectors(session.commands[-1])
    assert read and read <= saved_vectors(corner)
    # the measurement reads the four tank currents and every tail through saved vectors
    assert {"i(vm_ip)", "i(vm_qn)", "v(xbuf270.tail)", "v(xrxq.src)"} <= read
    # and the calibration runs read the I tank only
    assert {"v(ip)", "v(in)"} <= saved_vectors(corner)


def test_a_vector_left_out_of_the_save_list_is_caught(tmp_path, monkeypatch):
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(qvco, "SAVED", [vector for vector in qvco.SAVED if vector != "i(vm_qp)"])
    assert "i(vm_qp)" in read_vectors([*qvco.OUTPUTS, "wrdata qvco.txt " + " ".join(qvco.COLUMNS)]) - saved_vectors(corner)


# operating point

VDD = 1.71
MIDDLE = VDD / 2


def tuning_curve(top=4.25e9, step=38e6, slope=175e6, bend=-20e6, dead=()):
    """Frequency at a band code and vctrl: code 0 fastest, a parabola in vctrl about the middle tap."""
    def frequency(code, vctrl):
        if code in dead:
            return None
        offset = vctrl - MIDDLE
        return top - step * code + slope * offset + bend * offset ** 2
    return frequency


class FakeSession:
    """Stands in for an ngspice session: each run writes a sine at the curve's frequency.

    A run pauses where a stop condition says and goes on at resume. Runs named in `drifting`
    move 20 MHz between their last two windows at their first check, or at every check when
    they are also in `restless`.
    """

    def __init__(self, folder, curve, drifting=(), restless=()):
        self.folder = folder
        self.curve = curve
        self.drifting = set(drifting)
        self.restless = set(restless)
        self.decks = []
        self.commands = []
        self.levels = {}
        self.pause = None
        self.checks = 0

    def start(self, deck):
        self.decks.append(deck)

    def batch(self, commands):
        self.commands.append(commands)
        for command in commands:
            words = command.split()
            if words[0] == "alter":
                self.levels[words[1]] = float(words[-1])
            elif words[:3] == ["stop", "when", "time"]:
                self.pause = float(words[-1])
            elif words[0] == "delete":
                self.pause = None
            elif words[0] == "tran":
                step, self.stop, self.begin = (float(word) for word in words[1:4])
                self.now = min(self.pause or self.stop, self.stop)
                self.checks = 0
            elif words[0] == "resume":
                self.now = min(self.pause or self.stop, self.stop)
            elif words[0] == "wrdata" and words[2:] == ["v(ip)", "v(in)"]:
                code = sum(round(self.levels[f"v_band{bit}"] / VDD) << bit for bit in range(4))
                self.write(words[1], self.curve(code, self.levels["v_vctrl"]), code, self.begin, self.now)
                self.checks += 1
        return ""

    def write(self, name, frequency, code, start, stop):
        time = np.arange(start, stop + 0.5e-12, 1e-12)
        if frequency is None:
            swing = np.full_like(time, 0.01)
        else:
            run = name.removesuffix(".txt")
            drift = run in self.restless or (run in self.drifting and self.checks == 0)
            late = np.clip(time - (stop - 1.5e-9), 0, None) if drift else 0
            swing = 0.6 * np.sin(2 * np.pi * (frequency * time + 20e6 * late))
        rows = np.column_stack([time, 1.0 + swing / 2, 1.0 - swing / 2])
        np.savetxt(self.folder / name, rows, header="time v(ip) v(in)", comments="")


def corner_at(folder):
    return Corner("slow", VDD, 125.0, folder / "header.spice", folder / "cells.spice", folder)


def circuit_maker(corner, code):
    return [f"* circuit at code {code}"]


def lock(curve, code):
    """vctrl at 4.0 GHz on the curve and the slope there, by bisection."""
    low, high = 0.35, VDD - 0.35
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if curve(code, middle) < qvco.TARGET else (low, middle)
    vctrl = (low + high) / 2
    return vctrl, (curve(code, vctrl + 1e-6) - curve(code, vctrl - 1e-6)) / 2e-6


def test_calibration_picks_the_nearer_neighbour(tmp_path):
    # code 6 counts 1030 and code 7 counts 1020, so the neighbour check moves to 7
    curve = tuning_curve()
    session = FakeSession(tmp_path, curve)
    point = qvco.calibrate(session, circuit_maker, corner_at(tmp_path))
    vctrl, kvco = lock(curve, 7)
    assert point.code == 7
    assert point.vctrl == pytest.approx(vctrl, abs=1e-4)
    assert point.kvco == pytest.approx(kvco, rel=1e-3)
    assert point.band_step == pytest.approx(38e6, rel=1e-4)
    assert len(session.decks) == 1 and session.decks[0].startswith("* circuit at code 0\n")
    assert "set num_threads=1" in session.decks[0]


def test_calibration_keeps_the_code_when_it_is_nearer(tmp_path):
    # code 5 counts 1028 and code 6 counts 1018, so the neighbour check keeps 5
    curve = tuning_curve(top=4.2116e9, step=39e6)
    point = qvco.calibrate(FakeSession(tmp_path, curve), circuit_maker, corner_at(tmp_path))
    counts = {code: round(rules.ideal_count(curve(code, MIDDLE), rules.BAND_COUNT_CYCLES)) for code in (5, 6)}
    assert counts == {5: 1028, 6: 1018}
    assert point.code == 5
    assert point.vctrl == pytest.approx(lock(curve, 5)[0], abs=1e-4)
    assert point.band_step == pytest.approx(39e6, rel=1e-4)


def test_an_end_code_takes_its_band_step_from_its_one_neighbour(tmp_path):
    # code 15 still runs above the target, so the search keeps it and no code 16 exists
    curve = tuning_curve(top=4.6e9, step=38e6, slope=300e6)
    point = qvco.calibrate(FakeSession(tmp_path, curve), circuit_maker, corner_at(tmp_path))
    assert point.code == 15
    assert point.band_step == pytest.approx(38e6, rel=1e-4)


def test_the_band_step_runs_the_neighbour_when_the_search_did_not(tmp_path, monkeypatch):
    def search(count):
        return rules.BandResult("ok", 6, count(6) - rules.BAND_TARGET)

    monkeypatch.setattr(qvco.rules, "band_search", search)
    point = qvco.calibrate(FakeSession(tmp_path, tuning_curve()), circuit_maker, corner_at(tmp_path))
    # code 6 runs above the target, so its step is read towards code 7
    assert point.code == 6
    assert point.band_step == pytest.approx(38e6, rel=1e-4)
    assert (tmp_path / "calibration_7_mid.txt").is_file()
    assert not (tmp_path / "calibration_5_mid.txt").exists()


def test_an_unsettled_run_goes_on_to_the_next_check(tmp_path):
    curve = tuning_curve()
    session = FakeSession(tmp_path, curve, drifting={"calibration_8_mid"})
    point = qvco.calibrate(session, circuit_maker, corner_at(tmp_path))
    assert point.code == 7
    commands = [command for batch in session.commands for command in batch]
    runs = [command for command in commands if command.startswith("tran")]
    # every tap is one run to the last check, paused at the first
    assert all("8.0000e-09" in command for command in runs)
    assert len(runs) == len({name for name in commands if name.startswith("wrdata")})
    # only the drifting tap went on, once, and was read again at 5 ns
    assert commands.count("resume") == 1
    assert "stop when time > 5.0000e-09" in commands
    assert "calibration_8_mid" in (tmp_path / "progress.log").read_text().split("settled by 5 ns")[0].splitlines()[-1]


def test_a_run_that_never_settles_fails(tmp_path):
    session = FakeSession(tmp_path, tuning_curve(), restless={"calibration_8_mid", "calibration_8_mid_long"})
    with pytest.raises(SimulationError, match="calibration_8_mid: code 8 .* has not settled in 8 ns"):
        qvco.calibrate(session, circuit_maker, corner_at(tmp_path))


def test_a_dead_band_fails(tmp_path):
    with pytest.raises(SimulationError, match="did not oscillate"):
        qvco.calibrate(FakeSession(tmp_path, tuning_curve(dead={8})), circuit_maker, corner_at(tmp_path))


def test_a_failed_band_search_fails(tmp_path):
    # every band runs fast, so code 15 is kept 110 counts above the target
    with pytest.raises(SimulationError, match="band search ended 'range' at code 15"):
        qvco.calibrate(FakeSession(tmp_path, tuning_curve(top=5.0e9)), circuit_maker, corner_at(tmp_path))


def test_a_lock_point_outside_the_window_fails(tmp_path):
    # code 6 runs 15 MHz fast at the middle tap and tunes by 20 MHz/V, so 4.0 GHz lies near 0.1 V
    curve = tuning_curve(top=4.243e9, slope=20e6, bend=0.0)
    with pytest.raises(MeasureError, match="does not reach"):
        qvco.calibrate(FakeSession(tmp_path, curve), circuit_maker, corner_at(tmp_path))


def test_neighbour_in_both_orders():
    assert qvco.neighbour(6, True, {5, 7}) == 7
    assert qvco.neighbour(6, False, {5, 7}) == 5
    assert qvco.neighbour(6, True, {5}) == 5
    assert qvco.neighbour(6, False, {7}) == 7
    assert qvco.neighbour(6, True, set()) == 7
    assert qvco.neighbour(6, False, set()) == 5
    assert qvco.neighbour(15, True, set()) == 14
    assert qvco.neighbour(0, False, set()) == 1


def test_band_step_in_both_orders():
    frequencies = {6: 4.02e9, 7: 3.98e9}
    assert qvco.band_step(frequencies, 6, 7) == pytest.approx(40e6)
    assert qvco.band_step(frequencies, 7, 6) == pytest.approx(40e6)
    with pytest.raises(MeasureError):
        qvco.band_step({6: 3.98e9, 7: 4.02e9}, 6, 7)
    with pytest.raises(MeasureError):
        qvco.band_step({6: 4.02e9, 8: 3.94e9}, 6, 8)


def test_half_a_band_step_from_the_target():
    point = qvco.OperatingPoint(6, 0.9, 175e6, 40e6)
    assert qvco.frequency_error(point, 4.019e9) == pytest.approx(19e6)
    assert qvco.frequency_error(point, 3.981e9) == pytest.approx(-19e6)
    for frequency in (4.021e9, 3.979e9):
        with pytest.raises(MeasureError, match="half of its 40.0 MHz band step"):
            qvco.frequency_error(point, frequency)


def test_the_measurement_runs_at_the_operating_point(tmp_path):
    corner = corner_at(tmp_path)
    session = FakeSession(tmp_path, tuning_curve())
    with pytest.raises(SimulationError):
        qvco.measurement(session, "qvco", corner, qvco.OperatingPoint(9, 0.93456, 170e6, 38e6), qvco.OUTPUTS, qvco.COLUMNS)
    commands = session.commands[-1]
    assert commands[:5] == ["alter v_band0 dc = 1.7100", "alter v_band1 dc = 0.0000", "alter v_band2 dc = 0.0000",
                            "alter v_band3 dc = 1.7100", "alter v_vctrl dc = 0.93456"]
    assert commands[5] == f"tran {qvco.STEP:.4e} {qvco.STOP:.4e} {qvco.SETTLED:.4e} {qvco.STEP:.4e}"


def test_calibration_and_measurement_share_the_step(tmp_path):
    session = FakeSession(tmp_path, tuning_curve())
    qvco.calibrate(session, circuit_maker, corner_at(tmp_path))
    limits = {command.split()[-1] for batch in session.commands for command in batch if command.startswith("tran")}
    assert limits == {f"{qvco.STEP:.4e}"}


# runs

def test_the_budget_run_is_dispatched(monkeypatch):
    budget = types.ModuleType("vigiq.iq_budget")
    budget.main = lambda: 7
    monkeypatch.setitem(sys.modules, "vigiq.iq_budget", budget)
    monkeypatch.setenv("QVCO_RUN", "budget")
    assert qvco.main() == 7


def test_a_missing_budget_module_fails_loudly(monkeypatch):
    monkeypatch.setitem(sys.modules, "vigiq.iq_budget", None)
    monkeypatch.setenv("QVCO_RUN", "budget")
    with pytest.raises(ImportError):
        qvco.main()


def test_an_unknown_run_fails(monkeypatch, capsys):
    monkeypatch.setenv("QVCO_RUN", "budgets")
    assert qvco.main() == 1
    assert "QVCO_RUN=budgets" in capsys.readouterr().err
