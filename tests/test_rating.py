from pathlib import Path

import numpy as np
import pytest

from vigiq.measure import MeasureError
from vigiq.rating import flatten, stresses, subcircuits

CELLS = Path(__file__).parent / "cases" / "rating" / "cells.spice"
TOP = ["xtop in out en vdd 0 pair"]


def devices():
    return flatten(TOP, subcircuits(CELLS))


# flattening

def test_kit_devices_get_hierarchical_nodes():
    found = {device.path: device for device in devices()}
    assert sorted(found) == ["xtop.xleft.xc", "xtop.xleft.xm", "xtop.xleft.xr",
                             "xtop.xright.xc", "xtop.xright.xm", "xtop.xright.xr"]
    assert found["xtop.xleft.xm"].terminals == ("in", "en", "xtop.inner", "0")
    assert found["xtop.xright.xr"].terminals == ("xtop.inner", "xtop.xright.mid", "0")
    assert found["xtop.xright.xc"].model == "sky130_fd_pr__cap_mim_m3_1"


def test_unknown_subcircuit_fails():
    with pytest.raises(MeasureError, match="no file defines"):
        flatten(["xtop in out en vdd 0 missing"], subcircuits(CELLS))


def test_port_count_must_match():
    with pytest.raises(MeasureError, match="ports"):
        flatten(["xtop in out en vdd pair"], subcircuits(CELLS))


# stresses

def waves(time, **overrides):
    nodes = {node for device in devices() for node in device.terminals if node != "0"}
    found = {node: np.full_like(time, 0.5) for node in nodes}
    found.update(overrides)
    return found


def test_largest_pair_and_time_are_found():
    time = np.linspace(0, 1e-6, 11)
    spike = np.full_like(time, 0.5)
    spike[4] = -0.3
    found = stresses(devices(), waves(time, en=np.full_like(time, 1.8), **{"xtop.inner": spike}), time)
    assert found[0].device.path in ("xtop.xleft.xm", "xtop.xright.xm")
    assert found[0].voltage == pytest.approx(2.1)
    assert set(found[0].pair) == {"en", "xtop.inner"}
    assert found[0].time == pytest.approx(0.4e-6)
    assert [stress.voltage for stress in found] == sorted((stress.voltage for stress in found), reverse=True)


def test_ground_node_reads_zero():
    time = np.linspace(0, 1e-6, 5)
    found = stresses(devices(), waves(time, **{"xtop.xleft.mid": np.full_like(time, 1.2)}), time)
    capacitor = next(stress for stress in found if stress.device.path == "xtop.xleft.xc")
    assert capacitor.voltage == pytest.approx(1.2)


def test_missing_node_fails():
    time = np.linspace(0, 1e-6, 5)
    partial = waves(time)
    del partial["xtop.inner"]
    with pytest.raises(MeasureError, match="not saved"):
        stresses(devices(), partial, time)
