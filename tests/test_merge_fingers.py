import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

HEADER = [".subckt core a b c vss"]
FOOTER = ["Cw0 a vss 1.5e-15", ".ends core"]


def fields(line):
    parts = line.split()
    return parts[:6], dict(item.split("=") for item in parts[6:])


def test_fingers_with_swapped_ends_become_one_device():
    lines = HEADER + [
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15",
        "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=30 as=4 ps=40 w=5 l=0.15",
    ] + FOOTER
    out = merge_fingers.merge(lines)
    devices = [line for line in out if line.startswith("X")]
    assert len(devices) == 1
    nets, parameters = fields(devices[0])
    assert nets[1:5] == ["a", "g", "b", "vss"]
    assert float(parameters["w"]) == 10 and parameters["nf"] == "2"
    # area on a: 1 (drain of X0) + 4 (source of X1); on b: 2 + 3
    assert float(parameters["ad"]) == 5 and float(parameters["as"]) == 5
    assert float(parameters["pd"]) == 50 and float(parameters["ps"]) == 50
    assert out[-2:] == FOOTER and out[0] == HEADER[0]


def test_unequal_areas_stay_on_their_nets():
    lines = HEADER + [
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=7 ps=70 w=5 l=0.15",
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=7 ps=70 w=5 l=0.15",
    ] + FOOTER
    _, parameters = fields([line for line in merge_fingers.merge(lines) if line.startswith("X")][0])
    assert float(parameters["ad"]) == 2 and float(parameters["as"]) == 14


@pytest.mark.parametrize("other", [
    "X1 a h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15",
    "X1 a g c vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15",
    "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.5",
    "X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=1 ps=10 w=5 l=0.15",
    "X1 a g b vdd sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15",
])
def test_devices_that_differ_stay_apart(other):
    lines = HEADER + ["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15", other] + FOOTER
    devices = [line for line in merge_fingers.merge(lines) if line.startswith("X")]
    assert len(devices) == 2


def test_varactor_fingers_stay_apart_with_their_own_junction():
    lines = HEADER + [
        "X0 vss g vss c sky130_fd_pr__pfet_01v8 ad=1 pd=10 as=534 ps=5.4k w=10 l=0.35",
        "X1 vss g vss c sky130_fd_pr__pfet_01v8 ad=2 pd=20 as=2 ps=20 w=10 l=0.35",
        "X2 a g2 b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15",
        "X3 a g2 b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=1 ps=10 w=5 l=0.15",
    ] + FOOTER
    out = merge_fingers.merge(lines)
    devices = [line for line in out if line.startswith("X")]
    assert len(devices) == 3
    nets, parameters = fields(devices[0])
    assert nets == ["X0", "vss", "g", "vss", "c", "sky130_fd_pr__pfet_01v8"]
    assert float(parameters["ad"]) == 1 and float(parameters["as"]) == 1 and float(parameters["ps"]) == 10
    _, parameters = fields(devices[1])
    assert float(parameters["as"]) == 2 and float(parameters["w"]) == 10


def test_scale_suffixes_are_read():
    lines = HEADER + ["X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=4.5k w=5 l=0.15"] + FOOTER
    _, parameters = fields([line for line in merge_fingers.merge(lines) if line.startswith("X")][0])
    assert float(parameters["ps"]) == 4500


def test_capacitors_and_resistors_are_copied():
    lines = HEADER + [
        "X2 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
        "X3 a b vss sky130_fd_pr__res_high_po_0p35 l=9",
    ] + FOOTER
    assert merge_fingers.merge(lines) == lines


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 w=5 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15 nf=2",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=2x w=5 l=0.15",
])
def test_a_line_that_cannot_be_read_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(HEADER + [line] + FOOTER)


def test_a_file_with_no_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    assert merge_fingers.main(["merge", str(source), str(tmp_path / "out.spice")]) == 1
