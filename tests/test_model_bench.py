import threading
import time

import numpy as np
import pytest

from model import bench
from vigiq.spice import ROOT, SimulationError


def test_gather_keeps_the_order_of_tasks():
    def slow(value, delay):
        time.sleep(delay)
        return value

    tasks = {"first": lambda: slow(1, 0.2), "second": lambda: slow(2, 0.0), "third": lambda: slow(3, 0.1)}
    for workers in (1, 3):
        found = bench.gather(tasks, workers)
        assert list(found) == ["first", "second", "third"] and list(found.values()) == [1, 2, 3]


def test_gather_runs_at_most_workers_at_once():
    running, peak, lock = [0], [0], threading.Lock()

    def task():
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    bench.gather({f"run_{index}": task for index in range(9)}, 3)
    assert peak[0] == 3


def test_gather_names_the_failed_run_and_stops_the_rest():
    started = []

    def fails(name, delay):
        def task():
            started.append(name)
            time.sleep(delay)
            raise bench.SimulationError("ngspice failed")
        return task

    def passes(name):
        def task():
            started.append(name)
            time.sleep(0.3)
            return name
        return task

    tasks = {"pump_up": passes("pump_up"), "pump_dn": fails("pump_dn", 0.0)}
    tasks |= {f"later_{index}": passes(f"later_{index}") for index in range(6)}
    with pytest.raises(bench.SimulationError, match="^pump_dn: ngspice failed"):
        bench.gather(tasks, 2)
    # the freed worker may take one more task before the rest are cancelled
    assert sum(name.startswith("later") for name in started) <= 1

    # two failures: the first in the order of tasks is raised, whichever ends first
    tasks = {"kicked_ip": fails("kicked_ip", 0.2), "kicked_qp": fails("kicked_qp", 0.0)}
    for workers in (1, 2):
        with pytest.raises(bench.SimulationError, match="^kicked_ip: "):
            bench.gather(tasks, workers)


def test_gather_passes_other_errors_unchanged():
    def broken():
        raise KeyError("v(ip)")

    with pytest.raises(KeyError):
        bench.gather({"unkicked": broken, "kicked_ip": lambda: 1}, 2)


NETWORK = (0.4e-12, 1.6e-12, 12.8e-12, 4.0e3)
FREQUENCY = np.logspace(5, 8, 31)


def test_varactor_fit_recovers_known_elements():
    admittance, transfer = bench.varactor_response(NETWORK, FREQUENCY)
    found = bench.fit_varactor(FREQUENCY, admittance, transfer)
    assert [found[name] for name in ("c_vctrl", "c_varactor", "c_coupling", "r_varactor_bias")] == pytest.approx(NETWORK, rel=1e-4)


def test_varactor_fit_refuses_garbled_input():
    admittance, transfer = bench.varactor_response(NETWORK, FREQUENCY)
    broken = transfer.copy()
    broken[4] = np.nan
    with pytest.raises(bench.SimulationError):
        bench.fit_varactor(FREQUENCY, admittance, broken)
    with pytest.raises(bench.SimulationError):
        bench.fit_varactor(FREQUENCY[:-1], admittance, transfer)
    # a transfer that leads, which no gate network gives
    with pytest.raises(bench.SimulationError):
        bench.fit_varactor(FREQUENCY, admittance, np.conj(transfer))


class FakeRuns(bench.Runs):
    def __init__(self):
        self.workers, self.cpu, self.tunings = 1, {}, {}


def varactor_runs(gain_lo, gain_hi, base=4.0e9):
    """Runs' results for two groups with their own gate networks and Kvco shares."""
    networks = {"lo": (0.0, 0.4e-12, 6.4e-12, 15e3), "hi": (0.0, 1.2e-12, 6.4e-12, 4e3)}
    responses = {group: bench.varactor_response(values, FREQUENCY) for group, values in networks.items()}
    ac = {"frequency": FREQUENCY, "admittance": sum(response[0] for response in responses.values()) + 2j * np.pi * FREQUENCY * 0.3e-12,
          "lo": responses["lo"][1], "hi": responses["hi"][1]}
    return {"vctrl_ac": ac, "varactor_lo": base - gain_lo * bench.VARACTOR_DELTA, "varactor_hi": base - gain_hi * bench.VARACTOR_DELTA}


def test_varactor_shares_follow_each_group_gain():
    runs = FakeRuns()
    poles = {}
    for gains in ((100e6, 30e6), (30e6, 100e6)):
        network, found, capacitance = runs.varactor_network(varactor_runs(*gains), 4.0e9, sum(gains))
        assert (found["lo"], found["hi"]) == pytest.approx(gains, rel=1e-6)
        assert capacitance == pytest.approx(1.9e-12, rel=0.05)
        poles[gains] = 1 / (2 * np.pi * network["r_varactor_bias"] * (network["c_coupling"] + network["c_varactor"]))
    # the lo group's gate network is the slower one
    assert poles[(100e6, 30e6)] < 0.9 * poles[(30e6, 100e6)]


def test_varactor_gains_that_miss_kvco_fail():
    runs = FakeRuns()
    with pytest.raises(bench.SimulationError):
        runs.varactor_network(varactor_runs(100e6, 30e6), 4.0e9, 2 * 130e6)
    with pytest.raises(bench.SimulationError):
        runs.varactor_network(varactor_runs(150e6, -20e6), 4.0e9, 130e6)


def test_shifted_tap_moves_only_that_group(tmp_path):
    resistors = [f"xrg_{node}_{group} vb_{group} vg_{node}_{group} vss res l=18" for node in bench.TANK for group in ("lo", "hi")]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt other a b", "xrg_x vb_lo b vss res", ".ends", ".subckt qvco_core ip in",
                                  *resistors, ".ends qvco_core", ""]))
    runs = FakeRuns()
    runs.corner = type("Corner", (), {"netlist": netlist, "folder": tmp_path})()
    text = runs.shifted_tap("lo").read_text()
    assert text.count("xrg_ip_lo vb_lo_shift ") == 1 and text.count(" vb_lo_shift ") == 5
    assert "xrg_x vb_lo b" in text and "xrg_ip_hi vb_hi vg_ip_hi" in text
    assert f"v_vb_lo_shift vb_lo_shift vb_lo dc {bench.VARACTOR_DELTA}" in text
    netlist.write_text("\n".join([".subckt qvco_core ip in", *resistors[:3], ".ends", ""]))
    with pytest.raises(bench.SimulationError):
        runs.shifted_tap("lo")


def extracted_core(skip=None, extra=()):
    """An extracted-style qvco_core: renumbered devices, ends either way round, parasitic caps on the tap."""
    lines = [".SUBCKT qvco_core ip in qp qn vdd vss"]
    number = 0
    for node in bench.TANK:
        for group in ("lo", "hi"):
            if (node, group) == skip:
                continue
            ends = [f"vb_{group}", f"vg_{node}_{group}"]
            if node in ("in", "qn"):
                ends.reverse()
            lines += [f"X{number} {ends[0]} {ends[1]} vss sky130_fd_pr__res_high_po_0p35", "+ l=18"]
            lines += [f"C{number} vb_{group} vg_{node}_{group} 0.4f", f"X{number + 100} {node} vg_{node}_{group} sky130_fd_pr__cap_mim_m3_1 w=28 l=28"]
            number += 1
    lines += ["X300 vb_hi vb_lo vss sky130_fd_pr__res_high_po_0p35 l=24", *extra, ".ends", ""]
    return "\n".join(lines)


def test_shifted_tap_finds_the_resistors_of_an_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_core())
    runs = FakeRuns()
    runs.corner = type("Corner", (), {"netlist": netlist, "folder": tmp_path})()
    text = runs.shifted_tap("lo").read_text()
    assert "X0 vb_lo_shift vg_ip_lo vss sky130_fd_pr__res_high_po_0p35 l=18" in text
    assert "X2 vg_in_lo vb_lo_shift vss sky130_fd_pr__res_high_po_0p35 l=18" in text
    assert text.count("vb_lo_shift") == 4 + 2
    # parasitic caps, the coupling caps, the ladder and the other group stay where they were
    assert "C0 vb_lo vg_ip_lo 0.4f" in text and "X300 vb_hi vb_lo vss" in text and "X1 vb_hi_shift" not in text
    assert "X1 vb_hi vg_ip_hi" in text
    assert runs.shifted_tap("hi").read_text().count("vb_hi_shift") == 4 + 2


def test_shifted_tap_refuses_a_missing_or_doubled_gate_resistor(tmp_path):
    netlist = tmp_path / "cells.spice"
    runs = FakeRuns()
    runs.corner = type("Corner", (), {"netlist": netlist, "folder": tmp_path})()
    netlist.write_text(extracted_core(skip=("qp", "lo")))
    with pytest.raises(bench.SimulationError, match="vg_qp_lo"):
        runs.shifted_tap("lo")
    netlist.write_text(extracted_core(extra=["X301 vb_lo vg_ip_lo vss sky130_fd_pr__res_high_po_0p35 l=18"]))
    with pytest.raises(bench.SimulationError):
        runs.shifted_tap("lo")
    netlist.write_text(extracted_core().replace(".SUBCKT qvco_core", ".SUBCKT qvco_other"))
    with pytest.raises(bench.SimulationError):
        runs.shifted_tap("lo")


def test_is_resistor_reads_the_model_not_the_body_net():
    assert bench.is_resistor("X4 a b vss sky130_fd_pr__res_high_po_0p35 l=18".split())
    assert bench.is_resistor("r1 a b 10k".split())
    assert not bench.is_resistor("X5 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15".split())
    assert not bench.is_resistor("X6 a b sky130_fd_pr__cap_mim_m3_1 w=28 l=28".split())
    assert not bench.is_resistor("C7 a b 0.4f".split())
    assert not bench.is_resistor("X8 res_a res_b vss sky130_fd_pr__pfet_01v8 w=1".split())


def test_pump_currents_at_the_lock_point():
    volts = np.linspace(0.35, 1.45, 23)
    found = {"pump_up": {"v-sweep": volts, "current": 190e-6 + 2e-6 * volts}}
    pump = bench.Runs.pump_currents(found, 0.9)
    assert pump["lock"] == pytest.approx(191.8e-6, rel=1e-9)
    found["pump_up"]["current"] = -found["pump_up"]["current"]
    with pytest.raises(bench.SimulationError):
        bench.Runs.pump_currents(found, 0.9)


def test_kicks_cover_one_cycle_and_settle_before_the_stop():
    runs = FakeRuns()
    period = 1 / bench.F_TARGET
    for node in bench.KICKED:
        times = runs.kick_times(node)
        assert times.size == bench.KICKS_PER_TANK and times[0] >= bench.SETTLE
        phases = np.sort(((times - times[0]) % period) / period)
        assert np.diff(phases) == pytest.approx(np.full(times.size - 1, 1 / times.size), rel=1e-6)
    # qp's kicks follow ip's, and the run ends two cycles after the last one has settled
    assert runs.kick_times("qp")[0] > runs.kick_times("ip")[-1] + bench.KICK_GAP / 2
    assert runs.kick_stop() - runs.kick_times("qp")[-1] > bench.KICK_GAP + 2 * period


def sensed_runs(netlist, folder):
    runs = bench.Runs.__new__(bench.Runs)
    runs.corner = type("Corner", (), {"netlist": netlist, "folder": folder})()
    return runs


def test_the_sensed_pump_splits_the_dummy_at_both_switches(tmp_path):
    text = sensed_runs(ROOT / "spice" / "charge_pump.spice", tmp_path).sensed_pump().read_text()
    pump = text[text.index(".subckt charge_pump up"):]
    pump = pump[:pump.index(".ends")]
    assert "\nxsud dummy_up up sp vdd " in pump
    assert "\nxsdd dummy_dn dnb sn vss " in pump
    assert "\nxsu out upb sp vdd " in pump
    assert "v_sense_up dummy_up dummy 0\nv_sense_dn dummy dummy_dn 0\n" in pump
    assert "h_sense_up sense_up vss v_sense_up 1" in pump
    assert text.count("dummy_up") == 2 and text.count("dummy_dn") == 2


def test_the_sensed_pump_fails_without_a_dummy_switch(tmp_path):
    text = (ROOT / "spice" / "charge_pump.spice").read_text().replace("xsdd dummy", "xother dummy")
    (tmp_path / "pump.spice").write_text(text)
    with pytest.raises(SimulationError, match="xsdd"):
        sensed_runs(tmp_path / "pump.spice", tmp_path).sensed_pump()
