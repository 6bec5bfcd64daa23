import math

import pytest

from vigiq import pump_budget
from vigiq.spice import SimulationError

CONSTANTS = {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3, "sw_mm_vth0_sky130_fd_pr__pfet_01v8": 5.856e-3,
             "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt": 5.456e-3}

NETLIST = """
.subckt charge_pump up upb dn dnb out ibias trim0 trim1 trim2 trim3 trim4 en vdd vss
xref vn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xat_0 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xat_1 ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
xsu out upb sp vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15
xenb en enb vdd vss charge_pump_inv
xub_0 sp sn vp gpb vn gnb vdd vss charge_pump_unit
xu1_0 sp sn vp gp1 vn gn1 vdd vss charge_pump_unit
xc1_0 sp sn vp gpc1 vn gnc1 vdd vss charge_pump_unit wp=7.05 wn=2.82
xmt_in1 mf1 dummy mtail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
.ends charge_pump
"""


def test_legs_follow_the_code():
    assert pump_budget.leg_on("xub_3", 0)
    assert not pump_budget.leg_on("xcb_3", 15)
    assert pump_budget.leg_on("xcb_3", 16)
    assert pump_budget.leg_on("xu2_1", 4) and not pump_budget.leg_on("xu2_1", 3)
    assert pump_budget.leg_on("xc0_0", 17) and not pump_budget.leg_on("xc0_0", 1)
    with pytest.raises(SimulationError):
        pump_budget.leg_side("xat_0")


def test_groups_by_role():
    groups = {group.name: group for group in pump_budget.device_groups(NETLIST, CONSTANTS)}
    assert "xsu" not in groups
    assert "xenb" not in groups
    assert len(groups["xat"].paths) == 2
    # the shared sigma: the nfet_01v8 with its geometry factor, the lvt plain
    assert groups["xat"].sigma == pytest.approx(3.356e-3 * 1.2850, rel=1e-4)
    assert groups["xmt_in1"].sigma == pytest.approx(5.456e-3 / 4)
    assert groups["base units.xpm"].paths == [("xub_0", "xpm"), ("xu1_0", "xpm")]
    assert groups["companion units.xnm"].sigma > groups["base units.xnm"].sigma
    assert pump_budget.active(groups["base units.xpm"], 0) == [("xub_0", "xpm")]
    assert pump_budget.active(groups["companion units.xpm"], 18) == [("xc1_0", "xpm")]
    assert pump_budget.active(groups["xat"], 0) == groups["xat"].paths


def test_shares_add_in_rms():
    groups = [pump_budget.Group("a", [("xa",)], "nfet_01v8", 2e-3), pump_budget.Group("b", [("xb_0",), ("xb_1",)], "nfet_01v8", 2e-3)]
    nominal = {"up": 100e-6, "dn": 100e-6, "dummy": 0.9, "sink": 25e-6, "match": 0.65}
    runs = {"nominal": nominal,
            "0": {**nominal, "up": 101e-6, "dummy": 0.9 + 1e-3},
            "1": {**nominal, "dn": 102e-6, "sink": 27e-6}}
    base, table, total = pump_budget.shares(runs, groups, ("xcp", 0, "middle", 0.9))
    # one device shifted by its own sigma gives the whole change
    assert table["a"]["mismatch"] == pytest.approx(abs(float(pump_budget.mismatch_pct(101e-6, 100e-6))))
    assert table["a"]["dummy"] == pytest.approx(1.0)
    # two devices shifted together count for one in root two
    assert table["b"]["sink"] == pytest.approx(2.0 / math.sqrt(2))
    assert total["mismatch"] == pytest.approx(math.hypot(table["a"]["mismatch"], table["b"]["mismatch"]))
    assert base["dummy"] == pytest.approx(0.0)


def test_reader_needs_every_run():
    log = "budget_run nominal\n" + "\n".join(f"{probe} = 1e-6" for probe in pump_budget.probes("xcp").values()) + "\n"
    found = pump_budget.read_runs(log, "xcp", [])
    assert found["nominal"]["up"] == pytest.approx(1e-6)
    with pytest.raises(SimulationError):
        pump_budget.read_runs(log, "xcp", ["0"])


MERGED = """
.subckt charge_pump up upb dn dnb out ibias trim0 trim1 trim2 trim3 trim4 en vdd vss
xat ntail vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=8 m=8 $ 39 uA of tail
xub sp sn vp gpb vn gnb vdd vss charge_pump_unit n=17
xu3 sp sn vp gp3 vn gn3 vdd vss charge_pump_unit n=8
xc3 sp sn vp gpc3 vn gnc3 vdd vss charge_pump_unit wp=7.05 wn=2.82 n=8
.ends charge_pump
"""


def test_parallel_devices_count_as_many():
    groups = {group.name: group for group in pump_budget.device_groups(MERGED, CONSTANTS)}
    assert groups["xat"].paths == [("xat",)]
    assert groups["xat"].count(groups["xat"].paths) == 8
    units = groups["base units.xpm"]
    assert units.count(pump_budget.active(units, 0)) == 17
    assert units.count(pump_budget.active(units, 8)) == 25
    assert pump_budget.active(groups["companion units.xpm"], 8) == []
    assert pump_budget.leg_on("xu3", 8) and not pump_budget.leg_on("xu3", 7)


def test_parallel_shares_match_separate_devices():
    # eight devices written as one: shifting it moves all eight, as shifting the eight did
    nominal = {"up": 100e-6, "dn": 100e-6, "dummy": 0.9, "sink": 25e-6, "match": 0.65}
    runs = {"nominal": nominal, "0": {**nominal, "sink": 27e-6}}
    separate = [pump_budget.Group("b", [(f"xb_{k}",) for k in range(8)], "nfet_01v8", 2e-3)]
    merged = [pump_budget.Group("b", [("xb",)], "nfet_01v8", 2e-3, [8])]
    _, table_separate, _ = pump_budget.shares(runs, separate, ("xcp", 0, "middle", 0.9))
    _, table_merged, _ = pump_budget.shares(runs, merged, ("xcp", 0, "middle", 0.9))
    assert table_merged["b"]["sink"] == pytest.approx(table_separate["b"]["sink"])


def test_parallel_counts_must_agree():
    with pytest.raises(SimulationError):
        pump_budget.device_groups(MERGED.replace("mult=8 m=8", "mult=4 m=8"), CONSTANTS)
    with pytest.raises(SimulationError):
        pump_budget.device_groups(MERGED.replace("n=17", "n=1.5"), CONSTANTS)
