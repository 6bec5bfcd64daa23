from pathlib import Path

import numpy as np
import pytest

from vigiq import stress
from vigiq.measure import MeasureError
from vigiq.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "stress"


def library():
    return stress.subcircuits((CASES / "cells.spice").read_text())


# netlist parsing

def test_continuations_and_comments_are_dropped():
    lines = stress.logical_lines("* title\nXm1 d g s b\n+ sky130_fd_pr__nfet_01v8 w=1 $ the reason\n\nR1 a b 1k\n")
    assert lines == ["xm1 d g s b sky130_fd_pr__nfet_01v8 w=1", "r1 a b 1k"]


def test_subcircuits_keep_ports_and_lines():
    found = library()
    assert set(found) == {"inverter", "buffer", "core"}
    ports, lines = found["buffer"]
    assert ports == ["a", "y", "vdd", "vss"]
    assert len(lines) == 3


def test_unclosed_subcircuit_fails():
    with pytest.raises(SimulationError):
        stress.subcircuits(".subckt open a b\nxm1 a b a b sky130_fd_pr__nfet_01v8 w=1\n")


def test_flatten_names_nodes_as_ngspice():
    devices = stress.flatten(["xbuf in out vdd 0 buffer", "xcap out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"], library())
    paths = {device.path: device for device in devices}
    assert set(paths) == {"xbuf.xfirst.xmp", "xbuf.xfirst.xmn", "xbuf.xsecond.xmp", "xbuf.xsecond.xmn",
                          "xbuf.xmkeep"}
    first = paths["xbuf.xfirst.xmn"]
    assert first.nodes == ("xbuf.mid", "in", "0", "0")
    assert first.model == "sky130_fd_pr__nfet_01v8"
    assert paths["xbuf.xsecond.xmp"].nodes == ("out", "xbuf.mid", "vdd", "vdd")
    assert paths["xbuf.xmkeep"].model == "sky130_fd_pr__pfet_01v8_lvt"


def test_flatten_rejects_an_unknown_cell():
    with pytest.raises(SimulationError):
        stress.flatten(["xbuf in out vdd 0 missing_cell"], library())


def test_flatten_rejects_a_wrong_port_count():
    with pytest.raises(SimulationError):
        stress.flatten(["xbuf in out vdd buffer"], library())


def test_extracted_devices_take_schematic_names():
    _, extracted = library()["core"]
    schematic = ["xmp_ext_ip pe_ip gp_qn prail vdd sky130_fd_pr__pfet_01v8 w=67.5",
                 "xmhead_ip prail enb vdd vdd sky130_fd_pr__pfet_01v8 w=120",
                 "xmhead_in prail enb vdd vdd sky130_fd_pr__pfet_01v8 w=120"]
    names = stress.schematic_names(extracted, schematic)
    # drain and source swapped by the extraction
    assert names["x7"] == ["xmp_ext_ip"]
    assert names["x0"] == ["xmhead_ip", "xmhead_in"]
    assert "x3" not in names
    assert stress.label("xosc.xcore.x0", {"xosc.xcore.x0": names["x0"]}) == "xosc.xcore.x0 (xmhead_ip and 1 more)"
    assert stress.label("xosc.xcore.xmp_ext_ip", {"xosc.xcore.xmp_ext_ip": ["xmp_ext_ip"]}) == "xosc.xcore.xmp_ext_ip"
    # a schematic core matches its own parallel devices
    heads = {"xosc.xcore.xmhead_in": ["xmhead_ip", "xmhead_in"]}
    assert stress.label("xosc.xcore.xmhead_in", heads) == "xosc.xcore.xmhead_in"
    assert stress.group("xosc.xcore.xmhead_in", heads) == "xosc.xcore.xmhead_in"


def test_groups_drop_the_index():
    aliases = {"xosc.xcore.x79": ["xmvar_qp_lo_0", "xmvar_qp_lo_1"]}
    assert stress.group("xosc.xcore.x79", aliases) == "xosc.xcore.xmvar_qp_lo"
    assert stress.group("xbias.xmgp_snka", aliases) == "xbias.xmgp_snka"
    assert stress.group("xload_3", {}) == "xload"


def test_ladder_taps_as_fractions():
    lines = stress.logical_lines((CASES / "ladder.spice").read_text())
    assert stress.tap_fraction(lines, "tap_low") == pytest.approx(1 / 4)
    assert stress.tap_fraction(lines, "tap_high") == pytest.approx(3 / 4)
    with pytest.raises(SimulationError):
        stress.tap_fraction(lines, "nowhere")


# terminal voltages

def test_largest_pair_and_its_sample():
    voltages = [[0.0, 1.8, 0.0],
                [1.8, 0.0, 0.5],
                [0.0, 0.0, 0.0],
                [0.0, -0.3, 0.0]]
    volts, pair, sample = stress.terminal_peak(voltages)
    assert volts == pytest.approx(2.1)
    assert pair == (0, 3)
    assert stress.pair_name(pair) == "drain-bulk"
    assert sample == 1


def test_pair_peak_takes_either_sign():
    voltages = [[0.0, 0.0], [0.0, -2.0], [0.0, 0.0], [0.0, 0.0]]
    volts, pair, sample = stress.terminal_peak(voltages)
    assert volts == pytest.approx(2.0)
    assert stress.pair_name(pair) == "drain-gate"
    assert sample == 1


def test_pair_peak_rejects_bad_waveforms():
    with pytest.raises(MeasureError):
        stress.terminal_peak([[0.0], [1.0], [0.0]])
    with pytest.raises(MeasureError):
        stress.terminal_peak([[0.0], [np.nan], [0.0], [0.0]])


def test_source_gate_takes_the_higher_diffusion():
    drain = [1.8, 0.2, 1.0]
    gate = [0.0, 0.1, -0.2]
    source = [0.5, 1.9, 1.0]
    volts, sample = stress.source_gate_peak([drain, gate, source, [1.8, 1.8, 1.8]])
    assert volts == pytest.approx(1.8)
    assert sample in (0, 1)
    volts, sample = stress.source_gate_peak([[0.0, 0.0], [0.0, -1.0], [1.0, 1.0], [0.0, 0.0]])
    assert volts == pytest.approx(2.0)
    assert sample == 1


def test_swing_drift_of_a_growing_tank():
    time = np.linspace(0, 20e-9, 20001)
    envelope = 1 - np.exp(-time / 4e-9)
    tank = envelope * np.sin(2 * np.pi * 4e9 * time)
    last, drift = stress.swing_drift(time, tank, 20e-9)
    assert last == pytest.approx(2 * envelope[-1], rel=0.01)
    assert 0 < drift < 0.5
    steady = np.sin(2 * np.pi * 4e9 * time)
    assert stress.swing_drift(time, steady, 20e-9)[1] == pytest.approx(0, abs=1e-3)


def test_ranked_keeps_each_device_worst_case():
    first = dict(case=stress.Case("one", "first"), peaks={"a": (1.0, (0, 1), 1e-9), "b": (2.0, (1, 2), 2e-9)})
    second = dict(case=stress.Case("two", "second"), peaks={"a": (2.5, (0, 3), 3e-9), "b": (1.5, (1, 2), 4e-9)})
    rows = stress.ranked([first, second], str.upper)
    assert rows == [(2.5, "A", (0, 3), "two", 3e-9), (2.0, "B", (1, 2), "one", 2e-9)]


# rawfile

def write_raw(path, names, table):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_rawfile_reads_back(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(xosc.xcore.gp_ip)", "vdd"], [[0.0, 1.0, 1.8], [1e-9, 1.2, 1.8]])
    waves = stress.read_raw(path)
    assert set(waves) == {"time", "xosc.xcore.gp_ip", "vdd"}
    assert waves["xosc.xcore.gp_ip"].tolist() == [1.0, 1.2]


def test_short_rawfile_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "vdd"], [[0.0, 1.8], [1e-9, 1.8]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(SimulationError):
        stress.read_raw(path)


def test_longer_case_keeps_the_plain_late_span():
    plain = stress.Case("band0_low", "steady swing", 0, "low")
    longer = stress.replace(plain, longer=stress.LONGER_STEADY)
    assert longer.run_name == "band0_low_longer"
    assert longer.disable_edge - plain.disable_edge == pytest.approx(stress.STEADY)
    assert plain.stop - plain.late_from == pytest.approx(longer.stop - longer.late_from)
    assert plain.stop - plain.late_from == pytest.approx(10.65e-9)


def test_bias_cases_keep_their_own_length():
    case = stress.Case("bias_rise", "en_bias rising")
    assert case.stop == stress.BIAS_STOP
    assert case.late_from == pytest.approx((1 - stress.LATE_SHARE) * stress.BIAS_STOP)


def test_both_enables_fall_in_one_case():
    falling = [case for case in stress.CASES if case.bias_falls]
    assert [case.name for case in falling] == ["fall_together"]
    assert falling[0].threshold
