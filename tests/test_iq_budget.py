import math

import numpy as np
import pytest

from vigiq import iq_budget
from vigiq.measure import MeasureError
from vigiq.spice import SimulationError

CELL = """* test cells
.subckt buffer inp inn outp outn vdd vss
xin_ap outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
xin_an outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4
xload_p vdd outp vss sky130_fd_pr__res_high_po_5p73 l=4.05
.ends buffer
.subckt core ip in vss
X1 nm_ip gn_in ip vss sky130_fd_pr__nfet_01v8_lvt w=215 l=0.15 nf=20
X2 vss vg vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35
X3 vss vg vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35
.ends core
"""

CONSTANTS = {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
             "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3,
             "sw_mm_sky130_fd_pr__res_high_po": 2.06e-2, "sw_mm_sky130_fd_pr__res_generic_po_head": 6.3e-2,
             "sw_mm_cmim": 4.7e-3}


def test_rotation_moves_each_shift_one_pair_a_quarter_turn():
    rotated = iq_budget.expanded([1.0, -1.0, 0.0, 0.0], (0, 1, 2, 3))
    assert [list(shift) for shift in rotated] == [[1, -1, 0, 0], [0, 1, -1, 0], [0, 0, 1, -1], [-1, 0, 0, 1]]
    back = iq_budget.expanded([1.0, -1.0, 0.0, 0.0], (0, -1))
    assert [list(shift) for shift in back] == [[1, -1, 0, 0], [-1, 0, 0, 1]]
    with pytest.raises(MeasureError):
        iq_budget.expanded([1.0, 2.0, 3.0], (0,))


def test_pair_sigmas_sum_independent_devices_in_quadrature():
    four = iq_budget.pair_sigmas([([1.0, -1.0, 0.0, 0.0], 2.0, 1, (0, 1, 2, 3))])
    assert four == pytest.approx([math.sqrt(8)] * 4)
    three_copies = iq_budget.pair_sigmas([([1.0, -1.0, 0.0, 0.0], 2.0, 3, (0, 1, 2, 3))])
    assert three_copies == pytest.approx([math.sqrt(24)] * 4)
    two = iq_budget.pair_sigmas([([1.0, -1.0, 0.0, 0.0], 2.0, 1, (0, -1))])
    assert two == pytest.approx([math.sqrt(8), 2.0, 0.0, 2.0])
    # a second, unequal source adds in quadrature, in either order
    rows = [([1.0, -1.0, 0.0, 0.0], 2.0, 1, (0,)), ([0.0, 0.0, 3.0, 0.0], 1.0, 1, (0,))]
    assert iq_budget.pair_sigmas(rows) == pytest.approx([2.0, 2.0, 3.0, 0.0])
    assert iq_budget.pair_sigmas(rows[::-1]) == pytest.approx([2.0, 2.0, 3.0, 0.0])


def test_gate_shift_reroutes_only_the_probed_device():
    lines = iq_budget.subckt_lines(CELL, "buffer")
    edited, device, count = iq_budget.shifted_cell(lines, ("name", "xin_an"), "vth", "buffer_probe")
    assert count == 1
    assert device.startswith("xin_an")
    assert edited[0].split()[:2] == [".subckt", "buffer_probe"]
    assert "xin_an outp gate_probe src vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4" in edited
    assert f"v_probe gate_probe inn dc {-iq_budget.VTH_SHIFT}" in edited
    assert any(line.startswith("xin_ap outn inp src") for line in edited)


def test_resistor_shift_adds_a_series_resistor():
    lines = iq_budget.subckt_lines(CELL, "buffer")
    edited, _, _ = iq_budget.shifted_cell(lines, ("name", "xload_p"), "res", "buffer_probe")
    assert "xload_p end_probe outp vss sky130_fd_pr__res_high_po_5p73 l=4.05" in edited
    assert "r_probe end_probe vdd {probe_ohms}" in edited


def test_devices_found_by_nets_in_either_order_and_counted():
    lines = iq_budget.subckt_lines(CELL, "core")
    pattern = ("nets", frozenset(("ip", "nm_ip")), "gn_in", "nfet_01v8_lvt")
    assert iq_budget.find_device(lines, pattern)[0].startswith("X1")
    varactor = ("nets", frozenset(("vss",)), "vg", "pfet_01v8")
    assert iq_budget.find_device(lines, varactor, copies=2)[0].startswith("X2")
    assert iq_budget.find_device(lines, varactor, copies=0)[1] == 2
    load = ("resistor", frozenset(("vdd", "outp")))
    assert iq_budget.find_device(iq_budget.subckt_lines(CELL, "buffer"), load, copies=0) == (
        "xload_p vdd outp vss sky130_fd_pr__res_high_po_5p73 l=4.05", 1)
    with pytest.raises(SimulationError):
        iq_budget.find_device(lines, varactor, copies=3)
    with pytest.raises(SimulationError):
        iq_budget.find_device(lines, ("name", "xnone"))
    with pytest.raises(SimulationError):
        iq_budget.subckt_lines(CELL, "missing")


def test_sigmas_from_the_matching_constants():
    line = "xin_ap outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4"
    assert iq_budget.mos_sigma(line, CONSTANTS) == pytest.approx(5.456e-3 / math.sqrt(3.6))
    wider = "xin_ap outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=8"
    assert iq_budget.mos_sigma(wider, CONSTANTS) == pytest.approx(iq_budget.mos_sigma(line, CONSTANTS) / 2)
    with pytest.raises(SimulationError):
        iq_budget.mos_sigma("x1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1", CONSTANTS)
    with pytest.raises(SimulationError):
        iq_budget.vth_sigma("nfet_03v3_nvt", 1, 1, CONSTANTS)

    # nfet_01v8 at 3/0.5 um: 1.12 x 1.0467 x 1.0363 above the plain 2.740 mV
    nfet = "xref x y vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1"
    assert iq_budget.mos_sigma(nfet, CONSTANTS) == pytest.approx(3.3289e-3, rel=1e-4)
    assert iq_budget.mos_sigma(nfet, CONSTANTS) / (3.356e-3 / math.sqrt(1.5)) == pytest.approx(1.2149, rel=1e-4)
    swapped = "xref x y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 nf=1"
    assert iq_budget.mos_sigma(swapped, CONSTANTS) == pytest.approx(2.740e-3 * 1.5280, rel=1e-3)
    assert iq_budget.nfet_factor(2, 0.5) == pytest.approx(1.12 * 1.0875 * 1.055)

    # the lvt select device and a pfet varactor take the plain constant, whatever nf
    select = "xsel_a src_a sel_a tail vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 nf=12"
    assert iq_budget.mos_sigma(select, CONSTANTS) == pytest.approx(1.5371e-3, rel=1e-4)
    varactor = "xmvar vss vg vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1"
    assert iq_budget.mos_sigma(varactor, CONSTANTS) == pytest.approx(3.1302e-3, rel=1e-4)

    # 60 ohm of head and 60 ohm/um of body over 4.05 + 0.247 um at 5.73 um wide
    sigma, ohms = iq_budget.resistor_sigma("xr a b vss sky130_fd_pr__res_high_po_5p73 l=4.05", CONSTANTS, 60.0, 60.0)
    body = 60.0 * 4.297
    assert ohms == pytest.approx(body + 60.0)
    expected = math.hypot(body * 2.06e-2 / math.sqrt(5.73 * 4.297), 60.0 * 6.3e-2 / math.sqrt(5.73 + 0.1558))
    assert sigma == pytest.approx(expected)
    assert iq_budget.mim_sigma(6.8, 6.8, 100e-15, CONSTANTS) == pytest.approx(100e-15 * 4.7e-3 / 6.8)


def test_kit_constants_come_from_the_included_model_file(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_mm_cmim = 4.700e-03 ; MIM\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {models}\n.temp 27\n")
    found = iq_budget.kit_constants(header)
    assert found["sw_mm_vth0_sky130_fd_pr__nfet_01v8"] == pytest.approx(3.356e-3)
    assert found["sw_mm_cmim"] == pytest.approx(4.7e-3)
    header.write_text(".temp 27\n")
    with pytest.raises(SimulationError):
        iq_budget.kit_constants(header)


def test_every_probe_names_a_known_kind_and_steps():
    for probe in iq_budget.PROBES:
        assert probe.kind in ("vth", "res", "cap", "tank")
        assert probe.steps and all(step in (-1, 0, 1, 2, 3) for step in probe.steps)
        assert np.isfinite(probe.copies) and probe.copies >= 0
